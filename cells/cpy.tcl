package require powcells
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name cpy
