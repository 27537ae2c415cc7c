* Model of the receiver's reference that feeds IBIAS: a cascoded PMOS mirror
* on VDD. Its diode branches run from VDDR so that their current stays out of
* the block's supply figure; both supplies carry the same ripple in the psr
* bench. About 28 to 30 nA of 1 MHz ripple reaches a held IBIAS pin per volt
* of supply, at every corner (Supply rejection in doc/mult4q.md).
.subckt receiver_ibias VDD VDDR OUT current=10u
iref a 0 {current}
icascode c 0 {current/4}
xbias c c VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
xd1 d a VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xd2 a c d VDDR sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
xo1 e a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xo2 OUT c e VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.8 as=2.8 pd=16.7 ps=16.7
.ends
