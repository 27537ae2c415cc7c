* sqc: squarer and copy cell, four unit pairs at Iq
* OUT sinks (I1 + I5)/2 through cascoded unit sinks; CPY returns +Iin/4.
.subckt sqc IN OUT CPY VDDL VSS VCN
* squarer
XN1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XN2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XN3 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XN4 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XP1 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XP2 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XP3 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XP4 IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
* output chain, I1 side
XO1A S1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XO1B S1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XC1A OUT VCN S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XC1B OUT VCN S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
* output chain, I5 side through the turn
XO5A TURN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XO5B TURN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XTA TURN TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XTB TURN TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XTOA S5 TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XTOB S5 TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XC5A OUT VCN S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XC5B OUT VCN S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
* copy, I1/4 sourced into CPY
XK1 UP IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XU UP UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XUO CPY UP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
* copy, I5/4 sunk from CPY
XK5 DOWN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
XV DOWN DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
XVO CPY DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
.ends
