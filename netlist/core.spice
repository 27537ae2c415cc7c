* mult4q core: sqc_x, sqc_y, sq_sum, cancel and the outmirror.
.subckt core VDDL VSS VCN VBO IX IY OUT
XSQX IX OUT SUM VDDL VSS VCN sqc
XSQY IY OUT SUM VDDL VSS VCN sqc
XSUM SUM MIRROR VDDL VSS VCN sq
* cancellation replica: an sq with no input
XCAN CANCEL MIRROR VDDL VSS VCN sq
* outmirror: input under a cascode that holds its drain at the OUT level
XMI1 DRAIN MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMI2 DRAIN MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMI3 DRAIN MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMI4 DRAIN MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMC1 MIRROR VBO DRAIN VDDL sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.5
XMC2 MIRROR VBO DRAIN VDDL sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.5
XMC3 MIRROR VBO DRAIN VDDL sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.5
XMC4 MIRROR VBO DRAIN VDDL sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.5
XMO1 OUT MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMO2 OUT MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMO3 OUT MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XMO4 OUT MIRROR VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
.ends
