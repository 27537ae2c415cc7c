package require powcells
pow::ring -around sqA -type ptap -dnw yes -shield vss
