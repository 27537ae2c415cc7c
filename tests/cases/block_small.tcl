# A pfet mirror over an nfet mirror, each output on its own net, with a
# quiet and a noisy net that share the channel between the rows.
instance low {pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 1 -ratio {1 1 1} -dummies 1} -row 0 -col 0
instance high {pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 1 -ratio {1 1} -dummies 1} -row 1 -col 0

net A -class quiet low.OUT1 high.IN
net B -class noisy low.OUT2 high.OUT1
net G low.IN
net VSS low.S low.B
net VDDL high.S high.B

pin A -side top
pin G -side bottom
pin VSS -side bottom
pin VDDL -side top
