* sqc: input squarer of four unit pairs, two matched copies of Iin/4 and a
* one-unit squarer (sq) on the first copy. OUT sinks that squarer's chain
* current; CPY returns the second copy, +Iin/4, to the sum squarer.
.subckt sqc IN OUT CPY VDDL VSS VCN
* input squarer
XN1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XN2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XN3 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XN4 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XP1 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XP2 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XP3 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XP4 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
* copies of I1/4, sourced
XK1 UP IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XU UP UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XUA SQ UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XUB CPY UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
* copies of I5/4, sunk
XK5 DOWN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XV DOWN DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XVA SQ DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XVB CPY DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
* dummies at the strip ends next to a drain: gate and source on the rail
XDK UP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDV DOWN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDVA SQ VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDVB CPY VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDK5 DOWN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDU UP VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDUA SQ VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDUB CPY VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
* squarer on the first copy
XSQ SQ OUT VDDL VSS VCN sq
.ends
