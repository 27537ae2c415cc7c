squarer law of the sq cell against 2 Iq + i^2 / (8 Iq)
.include models.lib
.include bias.inc
.include sq.spice

vdl vddl 0 {vddl}
vcn vcn 0 {vcn}
iin 0 node 0
xsq node out vddl 0 vcn sq
vout out 0 {vout}

.control
set num_threads=1
dc iin -7u 7u 0.25u

* The chain has one unit per side, so it sinks I1 + I5.
let square = -i(vout)
let input = (vector(57) - 28)*0.25u
if length(square) ne 57
  echo squarer.sp: sweep length does not match
  quit 1
end
meas dc zero find square at=0
let iq = zero/2
let law = 2*iq + input^2/(8*iq)
let error = 100*abs(square - law)/(2*iq)
let inside = abs(input) lt 5.001u
let error_used = vecmax(error*inside)
let error_range = vecmax(error)
let iq_ua = 1e6*iq
echo iq_ua = $&iq_ua
echo error_used_pct = $&error_used
echo error_range_pct = $&error_range
quit 0
.endc
.end
