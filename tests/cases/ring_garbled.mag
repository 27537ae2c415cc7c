magic
tech sky130A
magscale 1 2
timestamp 1798096344
<< metal1 >>
rect 0 0 120 120
rect 200 0 320 120
<< metal2 >>
rect 0 0 120
<< properties >>
string pow_sensitive cpy_0 {OUT1}
<< end >>
