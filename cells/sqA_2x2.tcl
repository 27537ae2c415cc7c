package require powcells
pow::array -cell sqA -rows 2 -cols 2 -centroid yes
