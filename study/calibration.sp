* The core of mult4q with quantized trims, for the calibration study. The top
* deck that study/calibrate.tcl writes includes this after the kit header and
* the cells, and sets ibias and the trim steps as parameters.

* IDEAL BIAS
* VDDL, VCN and VBO are ideal here, VDDL set by the unit replica below. The kit
* devices stand in the order of the dc bench before the rail existed, core,
* replica, taps, so that a seed draws the same core sample as the study's
* earlier runs.
.param vddl_v=2.3 vbo_v=0.45
vddl vddl 0 {vddl_v}
vcn vcn 0 1.75
vbo vbo 0 {vbo_v}

* INPUTS
iix 0 ix 0
iiy 0 iy 0
xdut vddl 0 vcn vbo ix iy out core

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

* TAPS
* Taps of half the unit's width with the kit's mismatch, so the trims take
* twice their difference. On each input a pfet on UP and an nfet on DOWN copy
* I1/8 and I5/8 (+Iin/8), and a pfet and an nfet on the input node copy I5/8
* and I1/8 (-Iin/8); the odd and the even word each have both pairs.
* Each pair is held at the voltage of the node its word feeds and sinks into
* an ideal source there, and the trims copy the pair's difference scaled by
* the level, so a trim carries its taps' error at zero input.
bfeedo feedo 0 v=v(xdut.mirror)
bfeedex feedex 0 v=v(xdut.xsqx.sq)
bfeedey feedey 0 v=v(xdut.xsqy.sq)

xtoxp toxp xdut.xsqx.up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtoxn toxn xdut.xsqx.down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xtoxip toxip ix vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtoxin toxin ix 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xtexp texp xdut.xsqx.up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtexn texn xdut.xsqx.down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xtexip texip ix vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtexin texin ix 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xtoyp toyp xdut.xsqy.up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtoyn toyn xdut.xsqy.down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xtoyip toyip iy vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xtoyin toyin iy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xteyp teyp xdut.xsqy.up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xteyn teyn xdut.xsqy.down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5
xteyip teyip iy vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5
xteyin teyin iy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5

vtoxp toxp feedo 0
vtoxn feedo toxn 0
vtoxip toxip feedo 0
vtoxin feedo toxin 0
vtexp texp feedex 0
vtexn feedex texn 0
vtexip texip feedex 0
vtexin feedex texin 0
vtoyp toyp feedo 0
vtoyn feedo toyn 0
vtoyip toyip feedo 0
vtoyin feedo toyin 0
vteyp teyp feedey 0
vteyn feedey teyn 0
vteyip teyip feedey 0
vteyin feedey teyin 0

* odd: both signs into MIRROR, which sits near the copy diodes' voltage;
* -Iin/4 from the input node for a positive level, +Iin/4 from UP and DOWN
* for a negative one
foddxip 0 xdut.mirror vtoxip {max(odd_x_level, 0) * 2 * odd_step}
foddxin xdut.mirror 0 vtoxin {max(odd_x_level, 0) * 2 * odd_step}
foddxp 0 xdut.mirror vtoxp {max(-odd_x_level, 0) * 2 * odd_step}
foddxn xdut.mirror 0 vtoxn {max(-odd_x_level, 0) * 2 * odd_step}
foddyip 0 xdut.mirror vtoyip {max(odd_y_level, 0) * 2 * odd_step}
foddyin xdut.mirror 0 vtoyin {max(odd_y_level, 0) * 2 * odd_step}
foddyp 0 xdut.mirror vtoyp {max(-odd_y_level, 0) * 2 * odd_step}
foddyn xdut.mirror 0 vtoyn {max(-odd_y_level, 0) * 2 * odd_step}

* even: into the node of the input's own squarer, +Iin/4 from UP and DOWN
* for a negative level (copy A grows), -Iin/4 from the input node for a
* positive one (copy A shrinks); the sum node and FS are left alone
fevenxp 0 xdut.xsqx.sq vtexp {max(-even_x_level, 0) * 2 * even_step}
fevenxn xdut.xsqx.sq 0 vtexn {max(-even_x_level, 0) * 2 * even_step}
fevenxip 0 xdut.xsqx.sq vtexip {max(even_x_level, 0) * 2 * even_step}
fevenxin xdut.xsqx.sq 0 vtexin {max(even_x_level, 0) * 2 * even_step}
fevenyp 0 xdut.xsqy.sq vteyp {max(-even_y_level, 0) * 2 * even_step}
fevenyn xdut.xsqy.sq 0 vteyn {max(-even_y_level, 0) * 2 * even_step}
fevenyip 0 xdut.xsqy.sq vteyip {max(even_y_level, 0) * 2 * even_step}
fevenyin xdut.xsqy.sq 0 vteyin {max(even_y_level, 0) * 2 * even_step}
