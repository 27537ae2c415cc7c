package require powcells
pow::ring -around sqA_2x2 -type ptap -dnw yes -shield vss
