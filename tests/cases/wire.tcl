# A lone metal3 wire over field, 100 um by 10 um, on net W, drawn and
# extracted into wire.spice in the folder that Magic runs in, with the
# settings of signoff extract.
drc off
load wire
box values 0um 0um 100um 10um
paint metal3
box values 0um 4um 1um 6um
label W c metal3
save wire

extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o wire.spice
quit -noprompt
