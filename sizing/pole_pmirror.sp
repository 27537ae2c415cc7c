copy mirror pole: one-unit PMOS diode with its two outputs, fed by one NMOS unit
.include models.lib
.include bias.inc

vdl vddl 0 {vddl}
XK1 up feed 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.3145 as=0.3145 pd=2.44 ps=2.44
vfeed feed 0 {vnode}
iin up 0 dc 0 ac 1
XU up up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14
XUA first up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14
XUB second up vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5 ad=0.814 as=0.814 pd=5.14 ps=5.14
vfirst first 0 {vnode}
vsecond second 0 {vnode}

.control
set num_threads=1
ac dec 50 1e4 1e10
let gain = abs(i(vfirst))
meas ac low find gain at=1e4
let relative = gain/low
meas ac pole when relative=0.70711 fall=1
echo pole_hz = $&pole
quit 0
.endc
.end
