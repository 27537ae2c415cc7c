package require powcells
pow::ring -around cpy -type ptap -dnw yes -shield vss
