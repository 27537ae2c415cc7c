failed measure
V1 a 0 1
R1 a 0 1k
.control
dc V1 0 1 0.1
meas dc x when v(a)=5
echo x = $&x
.endc
.end
