* cpy: pfet_g5v0d10v5 mirror 1:1:2, diode on IN, one dummy at each end
.subckt cpy IN OUT1 OUT2 S B
XIN IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
XO1 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
XO2A OUT2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
XO2B OUT2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
* dummies: drain on the end region, gate and outer region on S
XDL IN S S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
XDR OUT1 S S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1
.ends
