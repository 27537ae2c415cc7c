mult4q squarer scaling study, plan against fix

* MODELS
* models.lib holds the corner's .lib line. study/study.tcl writes it into the run
* folder, because ngspice does not expand PDK_ROOT in a .lib path.
.include models.lib

* SQUARERS
* The half-width squarer has half the unit fingers of the full one (one
* instance against two), as a layout with unit fingers would draw it.
* Wp/Wn = 2.6 nulls the odd part of S at tt.
* L = 2 um lies on the kit's bin edge between the 1-2 um and 2-4 um models.
* Keep W and L literal. Passed through .param, the same values landed in the
* 1-2 um bin instead, which moved Iq and the odd part at ss and ff.

vrail vddl 0 2.4

ifull 0 feed_full 0
vi_full feed_full in_full 0
xn_full_a in_full in_full sn_full 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xn_full_b in_full in_full sn_full 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
vn_full sn_full 0 0
xp_full_a in_full in_full sp_full vddl sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=2
xp_full_b in_full in_full sp_full vddl sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=2
vp_full vddl sp_full 0

ihalf 0 feed_half 0
vi_half feed_half in_half 0
xn_half in_half in_half sn_half 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
vn_half sn_half 0 0
xp_half in_half in_half sp_half vddl sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=2
vp_half vddl sp_half 0

.control
set num_threads=1

* VDDL FOR IQ = 7.5 UA
dc vrail 1.8 3.0 1m
meas dc vddl when i(vn_full)=7.5u
set vddl_volts = "$&vddl"
alter vrail dc = $vddl_volts
op
let iq_full = i(vn_full)
let iq_half = i(vn_half)
if abs(iq_full - 7.5u) < 5n
  echo vddl_v = $vddl_volts
else
  echo scaling.sp: quiescent current not found
  quit 1
end
set iq_full_amps = "$&iq_full"
set iq_half_amps = "$&iq_half"

* SQUARER SWEEPS
* S is taken at the sources, as the output mirrors copy it. The kit model's
* PMOS body current, tens of nA in some bins, bypasses these ammeters, so
* In - Ip is not exactly the input current.
dc ifull -20u 20u 0.25u
let sum = i(vn_full) + i(vp_full)
let difference = i(vn_full) - i(vp_full)
let input = i(vi_full)
set full_plot = $curplot

dc ihalf -10u 10u 0.25u
let sum = i(vn_half) + i(vp_half)
let difference = i(vn_half) - i(vp_half)
let input = i(vi_half)
set half_plot = $curplot

* SQUARER LAWS
* Arguments are in uA and must be multiples of 0.25 uA, the sweep step.
setplot new
let sum_full = {$full_plot}.sum
let difference_full = {$full_plot}.difference
let sum_half = {$half_plot}.sum
let difference_half = {$half_plot}.difference
let input_full = {$full_plot}.input
let input_half = {$half_plot}.input

define s_full(x) sum_full[4*(x + 20)]
define s_half(x) sum_half[4*(x + 10)]
define d_full(x) difference_full[4*(x + 20)]
define d_half(x) difference_half[4*(x + 10)]

* index mapping
let expected_full = (vector(161) - 80)*0.25u
let expected_half = (vector(81) - 40)*0.25u
if length(difference_full) = 161 & length(difference_half) = 81 & vecmax(abs(input_full - expected_full)) < 1p & vecmax(abs(input_half - expected_half)) < 1p
else
  echo scaling.sp: squarer sweep does not match its index
  quit 1
end

* odd parts and hand check
let iq = $iq_full_amps
let iq_full_ua = 1e6*iq
let iq_half_ua = 1e6*$iq_half_amps
let odd_full = 1e9*(s_full(10) - s_full(-10))/2
let odd_full_20 = 1e9*(s_full(20) - s_full(-20))/2
let odd_half = 1e9*(s_half(10) - s_half(-10))/2
let simulated = 1e6*s_full(10)
let square_law = 1e6*(2*iq + (10u)^2/(8*iq))
echo iq_full_ua = $&iq_full_ua
echo iq_half_ua = $&iq_half_ua
echo odd_full_10u_na = $&odd_full
echo odd_full_20u_na = $&odd_full_20
echo odd_half_10u_na = $&odd_half
echo s_full_10u_ua = $&simulated
echo s_full_10u_square_law_ua = $&square_law

* OUTPUT SCALINGS
* A gain difference g between the NMOS and PMOS sides of a squarer's output
* mirrors adds g*(In - Ip) to its S: gs acts on sq_sum, gx on sqc_x. The gains
* are arguments because a define binds the vectors it names when it is read.
let r = 0.5
define plan(x, y, gs, gx) r*(s_full(x + y) + gs*d_full(x + y)) - r/2*(s_half(x) + gx*d_half(x)) - r/2*s_half(y)
define fix(x, y, gs, gx) 2*r*(s_half((x + y)/2) + gs*d_half((x + y)/2)) - r*(s_full(x) + gx*d_full(x)) - r*s_full(y)
define max2(a, b) (a + b + abs(a - b))/2
define spread(first, second, third, fourth, center) max2(max2(abs(first - center), abs(second - center)), max2(abs(third - center), abs(fourth - center)))

foreach scheme plan fix
  let zero = {$scheme}(0, 0, 0, 0)

* gain and full scale
  let numerator = 0
  let denominator = 0
  foreach x -10 -5 0 5 10
    foreach y -10 -5 0 5 10
      let product = $x * $y
      let numerator = numerator + product*({$scheme}($x, $y, 0, 0) - zero)
      let denominator = denominator + product^2
    end
  end
  let full_scale = abs(numerator/denominator)*100

* feedthrough
  let feed = spread({$scheme}(10, 0, 0, 0), {$scheme}(-10, 0, 0, 0), {$scheme}(0, 10, 0, 0), {$scheme}(0, -10, 0, 0), zero)
  let feedthrough = 100*feed/full_scale

* linearity
* Iout is symmetric in Ix and Iy, so only the Ix sweeps are run.
  let sweep = (vector(41) - 20)/2
  let worst = 0
  foreach y -10 -5 5 10
    let output = vector(41)
    let j = 0
    while j < 41
      let output[j] = {$scheme}(sweep[j], $y, 0, 0)
      let j = j + 1
    end
    let slope = mean(sweep*output)/mean(sweep*sweep)
    let worst = max2(worst, vecmax(abs(output - mean(output) - slope*sweep)))
  end
  let linearity = 100*worst/full_scale

* mirror gain difference
* g = +-0.01 makes the two sides differ by 2%. The worse sign is kept.
  let feed_sum = 0
  let feed_x = 0
  foreach g 0.01 -0.01
    let zero_sum = {$scheme}(0, 0, $g, 0)
    let feed_sum = max2(feed_sum, spread({$scheme}(10, 0, $g, 0), {$scheme}(-10, 0, $g, 0), {$scheme}(0, 10, $g, 0), {$scheme}(0, -10, $g, 0), zero_sum))
    let zero_x = {$scheme}(0, 0, 0, $g)
    let feed_x = max2(feed_x, spread({$scheme}(10, 0, 0, $g), {$scheme}(-10, 0, 0, $g), {$scheme}(0, 10, 0, $g), {$scheme}(0, -10, 0, $g), zero_x))
  end
  let mirror_sum = 100*feed_sum/full_scale
  let mirror_x = 100*feed_x/full_scale

  let full_scale_ua = 1e6*full_scale
  echo {$scheme}_fs_ua = $&full_scale_ua
  echo {$scheme}_feedthrough_pct = $&feedthrough
  echo {$scheme}_linearity_pct = $&linearity
  echo {$scheme}_mirror_sum_feedthrough_pct = $&mirror_sum
  echo {$scheme}_mirror_x_feedthrough_pct = $&mirror_x
end

quit 0
.endc

.end
