package require powcells
pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name sqA
