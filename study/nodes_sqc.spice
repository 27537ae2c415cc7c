* sqc of netlist/sqc.spice with the junctions of its rows as spec/sqc.tcl
* places them, for the node study. Each finger has a region 0.37 um long on
* either side. A region between two fingers counts half on each, and a region
* at a strip end whole on its one finger, which is a dummy's source.
.subckt sqc IN OUT CPY VDDL VSS VCN
* input squarer
XN1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XN2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XN3 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XN4 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XP1 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XP2 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XP3 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XP4 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
* copies of I1/4, sourced
XK1 UP IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XU UP UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XUA SQ UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XUB CPY UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
* copies of I5/4, sunk
XK5 DOWN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XV DOWN DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XVA SQ DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XVB CPY DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
* dummies at the strip ends next to a drain: gate and source on the rail
XDK UP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDV DOWN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDVA SQ VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDVB CPY VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDK5 DOWN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
XDU UP VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
XDUA SQ VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
XDUB CPY VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
* squarer on the first copy
XSQ SQ OUT VDDL VSS VCN sq
.ends
