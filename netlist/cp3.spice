* cp3: pfet_g5v0d10v5 mirror 1:1:1, diode on IN, OUT2 in a strip of its own behind a diffusion break, one dummy at each end of each strip
.subckt cp3 IN OUT1 OUT2 S B
XIN IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XO1 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XO2 OUT2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
* dummies: drain on the end region, gate and outer region on S; the left
* dummy of the OUT2 strip sits between two S regions
XDL1 IN S S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDR1 OUT1 S S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDL2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XDR2 OUT2 S S B sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
.ends
