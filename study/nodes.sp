mult4q small-signal bandwidth with capacitance added on one kind of net
* The sweeps of bench/ac.sp on the whole block. Each kind of net takes its
* capacitance to VSS from one parameter, in farads.

.param ibias=10u
.param c_sum=0 c_up_down=0 c_turn=0 c_squarer=0 c_mirror=0 c_chain=0 c_input=0
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xref vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix dc 0 ac 0
iiy 0 iy dc 0 ac 0
xdut vdd 0 ibias ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* ADDED CAPACITANCE
* Names inside an extracted sqc are flat (xsq_turn), and study/nodes.tcl
* renames them for that run. A capacitor on a misspelt name loads a new node
* of its own without a word, so the control section prints the voltage of
* every loaded net for the figure script to check.

* sum node, once for each copy-B output
csum_x xdut.xcore.sum 0 {c_sum}
csum_y xdut.xcore.sum 0 {c_sum}

* copy diodes
cup_x xdut.xcore.xsqx.up 0 {c_up_down}
cdown_x xdut.xcore.xsqx.down 0 {c_up_down}
cup_y xdut.xcore.xsqy.up 0 {c_up_down}
cdown_y xdut.xcore.xsqy.down 0 {c_up_down}

* turn diodes
cturn_x xdut.xcore.xsqx.xsq.turn 0 {c_turn}
cturn_y xdut.xcore.xsqy.xsq.turn 0 {c_turn}
cturn_sum xdut.xcore.xsum.turn 0 {c_turn}
cturn_cancel xdut.xcore.xcan.turn 0 {c_turn}

* squarer node of each sq; that of sq_sum is the sum node
csquarer_x xdut.xcore.xsqx.sq 0 {c_squarer}
csquarer_y xdut.xcore.xsqy.sq 0 {c_squarer}
csquarer_sum xdut.xcore.sum 0 {c_squarer}
csquarer_cancel xdut.xcore.cancel 0 {c_squarer}

cmirror xdut.xcore.mirror 0 {c_mirror}

* chain sources
cs1_x xdut.xcore.xsqx.xsq.s1 0 {c_chain}
cs5_x xdut.xcore.xsqx.xsq.s5 0 {c_chain}
cs1_y xdut.xcore.xsqy.xsq.s1 0 {c_chain}
cs5_y xdut.xcore.xsqy.xsq.s5 0 {c_chain}
cs1_sum xdut.xcore.xsum.s1 0 {c_chain}
cs5_sum xdut.xcore.xsum.s5 0 {c_chain}
cs1_cancel xdut.xcore.xcan.s1 0 {c_chain}
cs5_cancel xdut.xcore.xcan.s5 0 {c_chain}

cinput_x ix 0 {c_input}
cinput_y iy 0 {c_input}

* TRIM TAPS
* Half a unit each, two on each copy diode and four on each input node. The
* odd pairs feed MIRROR and the even pairs the input's own squarer node.
* With taps = 1 the gates hang on their nets; with 0 they sit behind 1 TOhm,
* which at these frequencies takes them off. At level zero the ladders send
* every tap current to a dump, so the drains are held at the voltage of the
* node they feed by a follower that takes their current, and the sources at
* VDDL by another, since the rail's source grows by what the trims draw.
* tap_drains = 1 puts the drains on the nodes themselves, where what the
* pairs leave at zero input flows in; the zero-volt sources measure it.
.param taps=0 tap_drains=0
.csparam taps={taps}
.csparam tap_drains={tap_drains}
rgate_up_x xdut.xcore.xsqx.up gate_up_x {1e-3 + (1 - taps) * 1e12}
rgate_down_x xdut.xcore.xsqx.down gate_down_x {1e-3 + (1 - taps) * 1e12}
rgate_ix ix gate_ix {1e-3 + (1 - taps) * 1e12}
rgate_up_y xdut.xcore.xsqy.up gate_up_y {1e-3 + (1 - taps) * 1e12}
rgate_down_y xdut.xcore.xsqy.down gate_down_y {1e-3 + (1 - taps) * 1e12}
rgate_iy iy gate_iy {1e-3 + (1 - taps) * 1e12}

bfeed_vddl tap_vddl 0 v=v(xdut.vddl)
bfeed_mirror feed_mirror 0 v=v(xdut.xcore.mirror)
bfeed_sq_x feed_sq_x 0 v=v(xdut.xcore.xsqx.sq)
bfeed_sq_y feed_sq_y 0 v=v(xdut.xcore.xsqy.sq)
rfeed_mirror feed_mirror drain_mirror {1e-3 + tap_drains * 1e12}
rfeed_sq_x feed_sq_x drain_sq_x {1e-3 + tap_drains * 1e12}
rfeed_sq_y feed_sq_y drain_sq_y {1e-3 + tap_drains * 1e12}
rdrain_mirror drain_mirror taps_mirror {1e-3 + (1 - tap_drains) * 1e12}
rdrain_sq_x drain_sq_x taps_sq_x {1e-3 + (1 - tap_drains) * 1e12}
rdrain_sq_y drain_sq_y taps_sq_y {1e-3 + (1 - tap_drains) * 1e12}
vtaps_mirror taps_mirror xdut.xcore.mirror 0
vtaps_sq_x taps_sq_x xdut.xcore.xsqx.sq 0
vtaps_sq_y taps_sq_y xdut.xcore.xsqy.sq 0

xtap_odd_up_x drain_mirror gate_up_x tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_odd_down_x drain_mirror gate_down_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_odd_inp_x drain_mirror gate_ix tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_odd_inn_x drain_mirror gate_ix 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_even_up_x drain_sq_x gate_up_x tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_even_down_x drain_sq_x gate_down_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_even_inp_x drain_sq_x gate_ix tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_even_inn_x drain_sq_x gate_ix 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_odd_up_y drain_mirror gate_up_y tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_odd_down_y drain_mirror gate_down_y 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_odd_inp_y drain_mirror gate_iy tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_odd_inn_y drain_mirror gate_iy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_even_up_y drain_sq_y gate_up_y tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_even_down_y drain_sq_y gate_down_y 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795
xtap_even_inp_y drain_sq_y gate_iy tap_vddl tap_vddl sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=2.5 ad=0.407 pd=2.94 as=0.2035 ps=1.47
xtap_even_inn_y drain_sq_y gate_iy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=2.5 ad=0.15725 pd=1.59 as=0.07863 ps=0.795

.control
set num_threads=1

* settings and loaded nets at zero input
op
echo taps_on = $&taps
echo tap_drains_on = $&tap_drains
let added = 1e15 * @csum_x[capacitance]
echo added_sum_ff = $&added
let added = 1e15 * @cup_x[capacitance]
echo added_up_down_ff = $&added
let added = 1e15 * @cturn_x[capacitance]
echo added_turn_ff = $&added
let added = 1e15 * @csquarer_x[capacitance]
echo added_squarer_ff = $&added
let added = 1e15 * @cmirror[capacitance]
echo added_mirror_ff = $&added
let added = 1e15 * @cs1_x[capacitance]
echo added_chain_ff = $&added
let added = 1e15 * @cinput_x[capacitance]
echo added_input_ff = $&added
let tapped = 1e9 * i(vtaps_mirror)
echo taps_mirror_na = $&tapped
let tapped = 1e9 * i(vtaps_sq_x)
echo taps_sq_x_na = $&tapped
let tapped = 1e9 * i(vtaps_sq_y)
echo taps_sq_y_na = $&tapped
let node = v(xdut.xcore.sum)
echo node_sum_v = $&node
let node = v(xdut.xcore.cancel)
echo node_cancel_v = $&node
let node = v(xdut.xcore.mirror)
echo node_mirror_v = $&node
let node = v(ix)
echo node_ix_v = $&node
let node = v(iy)
echo node_iy_v = $&node
let node = v(xdut.xcore.xsqx.up)
echo node_up_x_v = $&node
let node = v(xdut.xcore.xsqx.down)
echo node_down_x_v = $&node
let node = v(xdut.xcore.xsqx.sq)
echo node_sq_x_v = $&node
let node = v(xdut.xcore.xsqx.xsq.turn)
echo node_turn_x_v = $&node
let node = v(xdut.xcore.xsqx.xsq.s1)
echo node_s1_x_v = $&node
let node = v(xdut.xcore.xsqx.xsq.s5)
echo node_s5_x_v = $&node
let node = v(xdut.xcore.xsqy.up)
echo node_up_y_v = $&node
let node = v(xdut.xcore.xsqy.down)
echo node_down_y_v = $&node
let node = v(xdut.xcore.xsqy.sq)
echo node_sq_y_v = $&node
let node = v(xdut.xcore.xsqy.xsq.turn)
echo node_turn_y_v = $&node
let node = v(xdut.xcore.xsqy.xsq.s1)
echo node_s1_y_v = $&node
let node = v(xdut.xcore.xsqy.xsq.s5)
echo node_s5_y_v = $&node
let node = v(xdut.xcore.xsum.turn)
echo node_turn_sum_v = $&node
let node = v(xdut.xcore.xsum.s1)
echo node_s1_sum_v = $&node
let node = v(xdut.xcore.xsum.s5)
echo node_s5_sum_v = $&node
let node = v(xdut.xcore.xcan.turn)
echo node_turn_cancel_v = $&node
let node = v(xdut.xcore.xcan.s1)
echo node_s1_cancel_v = $&node
let node = v(xdut.xcore.xcan.s5)
echo node_s5_cancel_v = $&node

* one sweep per input and sign of the other input
foreach level 10u -10u
  alter iiy dc = $level
  alter iiy ac = 0
  alter iix dc = 0
  alter iix ac = 1
  ac dec 40 1e4 1e10
  let gain = abs(i(vhold))
  meas ac low find gain at=1e4
  let relative = gain/low
  meas ac corner when relative=0.70711 fall=1
  echo bandwidth_ix_at_{$level} = $&corner
end
foreach level 10u -10u
  alter iix dc = $level
  alter iix ac = 0
  alter iiy dc = 0
  alter iiy ac = 1
  ac dec 40 1e4 1e10
  let gain = abs(i(vhold))
  meas ac low find gain at=1e4
  let relative = gain/low
  meas ac corner when relative=0.70711 fall=1
  echo bandwidth_iy_at_{$level} = $&corner
end
quit 0
.endc
.end
