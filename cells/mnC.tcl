package require powcells
pow::mirror -dev nfet_g5v0d10v5 -w 3 -l 0.8 -ratio {2 1 3} -dummies 1 -name mnC
