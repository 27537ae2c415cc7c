squarer node pole: one unit pair with the gates of its output chain
.include models.lib
.include bias.inc

vdl vddl 0 {vddl}
iin 0 node dc 0 ac 1
XN node node 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.3145 as=0.3145 pd=2.44 ps=2.44
XP node node vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14

* CHAIN GATES
XO1 sink node 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.3145 as=0.3145 pd=2.44 ps=2.44
vsink sink 0 {vnode}
XO5 turn node vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14
vturn turn 0 {vnode}

* COPY OUTPUTS ON THE NODE
* Their gates sit at the zero-input bias, so the two carry equal and opposite currents.
XUA node copygate vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14
XVA node copygate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.3145 as=0.3145 pd=2.44 ps=2.44
vcopygate copygate 0 {vnode}

.control
set num_threads=1
ac dec 50 1e4 1e10
let gain = abs(i(vsink))
meas ac low find gain at=1e4
let relative = gain/low
meas ac pole when relative=0.70711 fall=1
echo pole_hz = $&pole
quit 0
.endc
.end
