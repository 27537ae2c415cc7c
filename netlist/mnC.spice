* mnC: nfet_g5v0d10v5 mirror 2:1:3, diode on IN, one dummy at each end
.subckt mnC IN OUT1 OUT2 S B
XIN1 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XIN2 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XO1 OUT1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XO2A OUT2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XO2B OUT2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XO2C OUT2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
* dummies: drain on the end region, gate and outer region on S
XDL OUT1 S S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
XDR OUT2 S S B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.8
.ends
