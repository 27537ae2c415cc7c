magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 200 200 400 1400
rect 600 200 800 400
<< viali >>
rect 200 1400 400 1600
rect 600 400 800 600
<< metal1 >>
rect 400 1400 2000 1600
rect 600 600 800 800
<< via1 >>
rect 2000 1400 2200 1600
rect 600 800 800 1000
<< metal2 >>
rect 0 0 100 1800
rect 800 0 1000 1000
rect 2000 0 2200 1400
<< via2 >>
rect 0 1800 100 2000
rect 800 1000 1000 1200
rect 1800 300 2000 500
<< metal3 >>
rect 600 300 1800 500
rect 1000 1000 1800 1200
rect 100 1800 2400 2000
<< labels >>
rlabel metal2 2000 0 2200 100 0 OUT
port 1 nsew
rlabel metal2 800 0 1000 100 0 CPY
port 2 nsew
rlabel metal2 0 0 100 100 0 IN
port 3 nsew
<< end >>
