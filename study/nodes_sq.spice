* sq of netlist/sq.spice with the junctions of its rows as spec/sq.tcl
* places them, for the node study. Each finger has a region 0.37 um long on
* either side. A region between two fingers counts half on each, and a region
* at a row end whole on its one finger: the dummies' sources, and the
* cascodes' sources on S1 and S5.
.subckt sq IN OUT VDDL VSS VCN
* squarer
XN IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XP IN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
* output chain, I1 side
XO1 S1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XC1 OUT VCN S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.37 pd=2.37 as=0.74 ps=4.74
* output chain, I5 side through the turn
XO5 TURN IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.407 ps=2.57
XT TURN TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XTO S5 TURN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.15725 ps=1.22
XC5 OUT VCN S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.37 pd=2.37 as=0.74 ps=4.74
* dummies at the row ends: drain on the end region, gate and source on the rail
XDN IN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XD1 S1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDT TURN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XD5 S5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22 as=0.3145 ps=2.44
XDP IN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
XDO TURN VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.407 pd=2.57 as=0.814 ps=5.14
.ends
