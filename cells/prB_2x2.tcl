package require powcells
pow::array -cell prB -rows 2 -cols 2 -centroid yes
