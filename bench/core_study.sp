mult4q core study with ideal VDDL, VCN and outmirror

* MODELS AND CELLS
* bench/study.tcl writes both files into the run folder: ngspice does not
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
save all @iix[dc] @iiy[dc]
dc iix -10u 10u 5u iiy -10u 10u 5u
let ix = @iix[dc]
let iy = @iiy[dc]

* The chain outputs sink current, so their holding sources report it as
* negative. The outmirror turns the sq_sum and cancel current around into OUT.
let iout = i(vox) + i(voy) - i(vos) - i(voc)
let vddl_current = -i(vdl)
print iy iout vddl_current > grid.txt

* index mapping
let expected_ix = (vector(25) % 5 - 2)*5u
let expected_iy = (floor(vector(25)/5) - 2)*5u
if length(iout) = 25 & vecmax(abs(ix - expected_ix)) < 1p & vecmax(abs(iy - expected_iy)) < 1p
else
  echo core_study.sp: grid does not match its index
  quit 1
end

* gain and full scale
let change = iout - iout[12]
let product = ix*iy
let gain = mean(product*change)/mean(product*product)
let gain_sign = gain/abs(gain)
let full_scale = abs(gain)*(10u)^2

* feedthrough
define max2(a, b) (a + b + abs(a - b))/2
let feed = max2(max2(abs(change[10]), abs(change[14])), max2(abs(change[2]), abs(change[22])))
let feedthrough = 100*feed/full_scale

* linearity
let sweep = (vector(5) - 2)*5u
let worst = 0
foreach held -10 -5 5 10
  let along_x = vector(5)
  let along_y = vector(5)
  let j = 0
  while j < 5
    let along_x[j] = change[5*($held/5 + 2) + j]
    let along_y[j] = change[5*j + $held/5 + 2]
    let j = j + 1
  end
  let worst = max2(worst, vecmax(abs(along_x - mean(along_x) - mean(sweep*along_x)/mean(sweep*sweep)*sweep)))
  let worst = max2(worst, vecmax(abs(along_y - mean(along_y) - mean(sweep*along_y)/mean(sweep*sweep)*sweep)))
end
let linearity = 100*worst/full_scale

* FIGURES
let fs_ua = 1e6*full_scale
let vddl_current_ua = 1e6*vecmax(vddl_current)
echo gain_sign = $&gain_sign
echo fs_ua = $&fs_ua
echo feedthrough_pct = $&feedthrough
echo linearity_pct = $&linearity
echo vddl_current_ua = $&vddl_current_ua

quit 0
.endc

.end
