* mult4q with quantized ideal trims, for the calibration study. The top deck
* that study/calibrate.tcl writes includes this after the kit header and the
* cells, and sets ibias and the trim steps as parameters.

* BIAS, AS THE DC BENCH TAKES IT
* The kit devices stand in the dc bench's order, so that a seed draws the
* same sample in both.
.param vddl_v=2.3 vbo_v=0.45
vdd vdd 0 {vdd}
vddl vddl 0 {vddl_v}
vcn vcn 0 1.75
vbo vbo 0 {vbo_v}

* INPUTS
* Each input passes a zero-volt source that the odd and even trims copy.
iix 0 ixs 0
vsx ixs ix 0
iiy 0 iys 0
vsy iys iy 0
xdut vdd 0 vddl vcn vbo ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* VDDL REPLICA
ireplica 0 rail {0.175*ibias}
xreplican rin rin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
xreplicap rin rin rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5

* TRIM LEVELS
.param offset_level=0 odd_x_level=0 odd_y_level=0 even_x_level=0 even_y_level=0

* offset: a positive level sinks from MIRROR, so the outmirror sources more
ioffsetm xdut.mirror 0 {max(offset_level, 0) * offset_step * 0.175 * ibias}
ioffseto out 0 {max(-offset_level, 0) * offset_step * 0.175 * ibias}

* odd: a copy of Iin/4 into OUT, or into MIRROR for a negative level
foddxo 0 out vsx {max(odd_x_level, 0) * odd_step / 4}
foddxm 0 xdut.mirror vsx {max(-odd_x_level, 0) * odd_step / 4}
foddyo 0 out vsy {max(odd_y_level, 0) * odd_step / 4}
foddym 0 xdut.mirror vsy {max(-odd_y_level, 0) * odd_step / 4}

* even: a copy of Iin/4 taken from copy A of the input, so that its own
* squarer sees less of the input for a positive level and more for a negative
* one; the sum node and FS are left alone
fevenx 0 xdut.xsqx.sq vsx {-even_x_level * even_step / 4}
feveny 0 xdut.xsqy.sq vsy {-even_y_level * even_step / 4}
