mult4q rail: loop gain, VDDL error and droop
* IBIAS comes from the model of the receiver's reference in
* bench/receiver_ibias.spice.

* The cells of mult4q with the follower output Y and the shunt gate YG apart,
* so that the loop can be opened between them.
.subckt mult4q_open VDD VSS IBIAS IX IY OUT Y YG
XIBM IBIAS OREF OSRC OCAS VSS ibm
XRAIL VDD VDDL VSS OSRC OCAS OREF N Y YG VCN rail
XSTART VDD VSS OSRC N Y startup
XBIAS VDDL VSS OREF VCN VBO vbias
XCORE VDDL VSS VCN VBO IX IY OUT core
* junctions of the VDDL deep n-well tub, about 1500 um2, to p-well and substrate, until extraction
CTUB VDDL VSS 0.3p
.ends

.param ibias=10u
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xref vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix 0
iiy 0 iy 0
xdut vdd 0 ibias ix iy out y yg mult4q_open

* LOOP BREAK
lbreak y yg 1e12
cbreak yg inject 1
vinject inject 0 dc 0 ac 1

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* REFERENCE RAIL
* a unit pair at exactly Iq_u, diode-connected back to back
iunit 0 rail {0.175*ibias}
xpair_n pair pair 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
xpair_p pair pair rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5

.control
set num_threads=1

* loop gain
alter iix dc = 10u
alter iiy dc = 10u
ac dec 50 1k 10g
let loop = -v(y)/v(yg)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_plus_plus.txt loop_real loop_imag

alter iix dc = -10u
ac dec 50 1k 10g
let loop = -v(y)/v(yg)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_minus_plus.txt loop_real loop_imag

alter iiy dc = -10u
ac dec 50 1k 10g
let loop = -v(y)/v(yg)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_minus_minus.txt loop_real loop_imag

* rail over the grid
dc iix -10u 10u 5u iiy -10u 10u 5u
let vddl = v(xdut.vddl)
let reference = v(rail)
wrdata rail_grid.txt vddl reference
quit 0
.endc
.end
