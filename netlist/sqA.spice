* sqA: matched nfet_g5v0d10v5 pair, ABBA, one dummy at each end
.subckt sqA DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XB1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
* dummies: drain on the end region, gate and outer region on S
XDL DA S S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XDR DA S S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends
