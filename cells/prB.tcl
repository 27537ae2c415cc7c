package require powcells
pow::pair -dev pfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 2 -name prB
