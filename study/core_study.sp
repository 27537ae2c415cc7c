mult4q core study with ideal VDDL, VCN and outmirror

* MODELS AND CELLS
* study/study.tcl writes both files into the run folder: ngspice does not
* expand PDK_ROOT in a .lib path, and cells.spice holds the repository's netlists.
.include models.lib
.include cells.spice

* IDEAL SUPPLIES
vdl vddl 0 2.3
vcn vcn 0 1.95

* unit replica
xrn rin rin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1.8
xrp rin rin rs vddl sky130_fd_pr__pfet_g5v0d10v5 w=2.68 l=1.8
vrep vddl rs 0

* CORE
iix 0 x 0
iiy 0 y 0
xsx x ox sum vddl 0 vcn sqc
xsy y oy sum vddl 0 vcn sqc
xsum sum osum vddl 0 vcn sq
xcan can ocan vddl 0 vcn sq

* OUT and the outmirror input
vox ox 0 1.65
voy oy 0 1.65
vos osum 0 2.0
voc ocan 0 2.0

.control
set num_threads=1

* VDDL FOR IQ_U = 1.75 UA
dc vdl 1.8 3.0 1m
meas dc vddl when i(vrep)=1.75u
set vddl_volts = "$&vddl"
alter vdl dc = $vddl_volts
op
let replica = i(vrep)
if abs(replica - 1.75u) < 5n
  echo vddl_v = $vddl_volts
else
  echo core_study.sp: unit replica current not found
  quit 1
end

* GRID
* The figures come from bench/dc_figures.tcl, as for the dc bench.
dc iix -10u 10u 5u iiy -10u 10u 5u

* The chain outputs sink current, so their holding sources report it as
* negative. The outmirror turns the sq_sum and cancel current around into OUT.
let iout = i(vox) + i(voy) - i(vos) - i(voc)
let vddl_current = -i(vdl)
wrdata grid.txt iout vddl_current
quit 0
.endc

.end
