mult4q dc grid, untrimmed
* IBIAS comes from the model of the receiver's reference in
* bench/receiver_ibias.spice. Its output branch, the current into IBIAS,
* counts in the supply current.

.param ibias=10u
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xref vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix 0
iiy 0 iy 0
xdut vdd 0 ibias ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

.control
set num_threads=1
op
let vddl_v = v(xdut.vddl)
let vcn_v = v(xdut.vcn)
let vbo_v = v(xdut.vbo)
let ibias_v = v(ibias)
echo vddl_v = $&vddl_v
echo vcn_v = $&vcn_v
echo vbo_v = $&vbo_v
echo ibias_v = $&ibias_v

* grid
dc iix -10u 10u 5u iiy -10u 10u 5u
let iout = i(vhold)
let idd = -i(vdd)
wrdata grid.txt iout idd
quit 0
.endc
.end
