* prB: matched pfet_g5v0d10v5 pair, ABAB with two fingers per letter, two dummies at each end
.subckt prB DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XB1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XA3 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XA4 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XB3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XB4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* dummies: the row ends on sources, so all four sit on S
XDL1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XDL2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XDR1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XDR2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends
