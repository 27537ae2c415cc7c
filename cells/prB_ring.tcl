package require powcells
pow::ring -around prB -type ntap -dnw no -shield none
