mult4q small-signal bandwidth from IX and IY
* VDDL, VCN and VBO come from the bench until the rail and bias exist. A unit
* pair replica forced to Iq_u = 0.175 IBIAS sets VDDL, and VBO puts the
* outmirror input drain at the OUT level with both inputs at zero.

vdd vdd 0 {vdd}
vddl vddl 0 2.3
vcn vcn 0 1.75
vbo vbo 0 0.45
iix 0 ix dc 0 ac 0
iiy 0 iy dc 0 ac 0
xdut vdd 0 vddl vcn vbo ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* VDDL REPLICA
.param ibias=10u
ireplica 0 rail {0.175*ibias}
xreplican rin rin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
xreplicap rin rin rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5

.control
set num_threads=1

* bias search
op
let rail_v = v(rail)
alter vddl dc = $&rail_v
dc vbo 0 1.4 2m
meas dc vbo_v when v(xdut.drain)=1.65 cross=1
alter vbo dc = $&vbo_v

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
