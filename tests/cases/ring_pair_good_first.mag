magic
tech sky130A
magscale 1 2
timestamp 0
use ring_m4  good
timestamp 0
transform 1 0 0 0 1 0
box -1100 -1100 3500 3100
use ring_m4_bare  bad
timestamp 0
transform 1 0 6000 0 1 0
box -1100 -1100 3500 3100
<< end >>
