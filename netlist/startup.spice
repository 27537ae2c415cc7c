* Start-up: while N carries no current, SU rises and pulls the follower output
* Y low, so the shunt stays off and the source charges VDDL. XSU1 is a weak
* copy of the rail source's diode, about 10 nA.
.subckt startup VDD VSS OSRC N Y
XSU1 SU OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.147 as=0.147 pd=1.54 ps=1.54
XSU2 SU N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XSU3 Y SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=1
.ends
