odd term of sqc and of the sum squarer with every NMOS 10% wider
.include models.lib
.include cells.spice

vdl vddl 0 {vddl}
vcn vcn 0 {vcn}
iix 0 x 0
xsqc x xout sum vddl 0 vcn sqc
xsum sum sumout vddl 0 vcn sq
vxout xout 0 1.65
vsumout sumout 0 2.0

* reference: sq fed by an ideal Ix/4, to show that the skew makes an odd term
iref 0 ref 0
xref ref refout vddl 0 vcn sq
vrefout refout 0 2.0

.control
set num_threads=1
alter iix dc = 10u
alter iref dc = 2.5u
op
let xout_plus = -i(vxout)
let sum_plus = -i(vsumout)
let ref_plus = -i(vrefout)
echo xout_plus = $&xout_plus
echo sum_plus = $&sum_plus
echo ref_plus = $&ref_plus
alter iix dc = -10u
alter iref dc = -2.5u
op
let xout_minus = -i(vxout)
let sum_minus = -i(vsumout)
let ref_minus = -i(vrefout)
echo xout_minus = $&xout_minus
echo sum_minus = $&sum_minus
echo ref_minus = $&ref_minus
quit 0
.endc
.end
