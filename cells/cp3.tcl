package require powcells
pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1 -name cp3
