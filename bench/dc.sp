mult4q dc grid, untrimmed
* VDDL, VCN and VBO come from the bench until the rail and bias exist: a unit
* pair replica at Iq_u sets VDDL, and VBO is set so that the outmirror input
* drain sits at the OUT level with both inputs at zero.

vdd vdd 0 {vdd}
vddl vddl 0 2.3
vcn vcn 0 1.8
vbo vbo 0 0.45
iix 0 ix 0
iiy 0 iy 0
xdut vdd 0 vddl vcn vbo ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* VDDL REPLICA
vreplica rail 0 2.3
xreplican rin rin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
xreplicap rin rin rsource rail sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
vsense rail rsource 0

.control
set num_threads=1

* bias search
dc vreplica 1.8 3.0 1m
meas dc rail_v when i(vsense)=1.75u
alter vddl dc = $&rail_v
alter vreplica dc = $&rail_v
echo vddl_v = $&rail_v
dc vbo 0 1.4 2m
meas dc vbo_v when v(xdut.drain)=1.65 cross=1
alter vbo dc = $&vbo_v
echo vbo_v = $&vbo_v

* grid
dc iix -10u 10u 5u iiy -10u 10u 5u
let iout = i(vhold)
let idd = -i(vdd) - i(vddl)
wrdata grid.txt iout idd
quit 0
.endc
.end
