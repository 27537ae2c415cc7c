magic
tech sky130A
magscale 1 2
timestamp 0
use ring_m4  blk
timestamp 0
transform 0 -1 4000 1 0 500
box -1100 -1100 3500 3100
<< end >>
