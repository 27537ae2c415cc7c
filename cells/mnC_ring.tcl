package require powcells
pow::ring -around mnC -type ptap -dnw yes -shield vss
