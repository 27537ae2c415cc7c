magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -1000 -1000 3400 3000
<< nwell >>
rect -1100 2800 3500 3100
rect -1100 -800 -800 2800
rect 3200 -800 3500 2800
rect -1100 -1100 3500 -800
<< mvpsubdiff >>
rect -600 2550 3000 2600
rect -600 -550 -550 2550
rect 2950 -550 3000 2550
rect -600 -600 3000 -550
<< mvpsubdiffcont >>
rect -550 2500 2950 2550
rect -550 -500 -500 2500
rect 2900 -500 2950 2500
rect -550 -550 2950 -500
<< locali >>
rect -600 2550 3000 2600
rect -600 -550 -550 2550
rect 2950 -550 3000 2550
rect -600 -600 3000 -550
<< viali >>
rect -550 2500 2950 2550
rect -550 -500 -500 2500
rect 2900 -500 2950 2500
rect -550 -550 2950 -500
<< metal1 >>
rect -600 2550 3000 2600
rect -600 -550 -550 2550
rect 2950 -550 3000 2550
rect -600 -600 3000 -550
<< via1 >>
rect -550 100 -500 500
rect 2900 100 2950 500
<< metal2 >>
rect -600 0 -500 100
rect -600 100 -550 500
rect -600 500 -500 800
rect -600 1200 -500 2000
rect 2900 0 3000 100
rect 2950 100 3000 500
rect 2900 500 3000 800
rect 2900 1200 3000 2000
<< via2 >>
rect -600 800 -500 1200
rect 2900 800 3000 1200
<< metal3 >>
rect -600 0 -500 800
rect -600 1200 -500 1500
rect -600 1900 -500 2000
rect 2900 0 3000 800
rect 2900 1200 3000 1500
rect 2900 1900 3000 2000
<< via3 >>
rect -600 1500 -500 1900
rect 2900 1500 3000 1900
<< metal4 >>
rect -600 0 3000 1500
rect -500 1500 2900 1900
rect -600 1900 3000 2000
use ring_m4_core  core
timestamp 0
transform 1 0 0 0 1 0
box 0 0 2400 2000
<< properties >>
string pow_sensitive core {OUT CPY}
<< end >>
