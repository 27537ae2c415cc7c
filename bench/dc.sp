mult4q dc grid, untrimmed
* IBIAS comes from a model of the receiver's reference, a cascoded PMOS mirror
* on VDD. Its output branch, the current into IBIAS, counts in the supply
* current, and its diode branch runs from a supply of its own.

.subckt receiver_ibias VDD VDDR OUT
iref b 0 {ibias}
xd1 a a VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xd2 b b a VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xo1 c a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.4 as=1.4 pd=8.7 ps=8.7
xo2 OUT b c VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.4 as=1.4 pd=8.7 ps=8.7
.ends

.param ibias=10u
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xref vdd vddr ibias receiver_ibias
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
