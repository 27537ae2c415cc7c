* sq: one unit pair at Iq/4 with a one-unit output chain, for sq_sum and the
* cancellation replica. OUT sinks I1 + I5.
.subckt sq IN OUT VDDL VSS VCN
* squarer
XN IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XP IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
* output chain, I1 side
XO1 S1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XC1 OUT VCN S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
* output chain, I5 side through the turn
XO5 TURN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XT TURN TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XTO S5 TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XC5 OUT VCN S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
* dummies at the row ends: drain on the end region, gate and source on the rail
XDN IN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XD1 S1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDT TURN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XD5 S5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XDP IN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDO TURN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
.ends
