mult4q start-up from a VDD ramp with IBIAS present
* IBIAS comes from the model of the receiver's reference in
* bench/receiver_ibias.spice, whose supplies ramp with VDD.

* The operating point and the grid take the dc value, the transient the ramp
* from 0 V at t = 0.
.param ibias=10u
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddr vddr 0 dc {vdd} pwl(0 0 10u {vdd})
xref vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix 10u
iiy 0 iy 10u
xdut vdd 0 ibias ix iy out mult4q

* LOAD
* OUT is held from t = 0, so before VDD rises it lifts VDDL to about 0.83 V
* through the core and draws some 70 uA from vhold.
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

.control
set num_threads=1

* final values at Ix = Iy = 10 uA
op
let vddl_final = v(xdut.vddl)
let out_final = i(vhold)
print vddl_final out_final > final.txt

* grid for FS
dc iix -10u 10u 5u iiy -10u 10u 5u
let iout = i(vhold)
let idd = -i(vdd)
wrdata grid.txt iout idd

* ramp
alter iix dc = 10u
alter iiy dc = 10u
tran 10n 50u 0 10n
wrdata startup.txt v(xdut.vddl) i(vhold)
quit 0
.endc
.end
