magic
tech sky130A
magscale 1 2
timestamp 0
use ring_nest_mid  mid
timestamp 0
transform -1 0 10000 0 1 -2000
box 900 -600 5100 4000
<< end >>
