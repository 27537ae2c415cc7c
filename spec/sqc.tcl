# ROWS
# Each input diode shares its row with the copy that it drives, and each copy
# diode with its two outputs, which the diffusion break gives a unit each.
# The copies sit one over the other so that their outputs meet in a short
# vertical run, and the input rows are flipped so that UP and DOWN leave them
# at the end next to the copies' diodes.
instance nin   {pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 2.5 -ratio {4 1} -dummies 1} -row 0 -col 0 -flip x
instance ncopy {pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 2.5 -ratio {1 1 1} -dummies 1} -row 0 -col 1
instance pin   {pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {4 1} -dummies 1} -row 1 -col 0 -flip x
instance pcopy {pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1} -row 1 -col 1
instance sq    sq -row 2 -col 1

# NETS
net IN   -class quiet nin.IN pin.IN
net UP   nin.OUT1 pcopy.IN
net DOWN pin.OUT1 ncopy.IN
net SQ   -class quiet pcopy.OUT1 ncopy.OUT1 sq.IN
net CPY  -class quiet pcopy.OUT2 ncopy.OUT2
net OUT  -class quiet sq.OUT
net VCN  sq.VCN
net VSS  nin.S nin.B ncopy.S ncopy.B sq.VSS
net VDDL pin.S pin.B pcopy.S pcopy.B sq.VDDL

# PINS
pin IN   -side bottom
pin OUT  -side top
pin CPY  -side bottom
pin VDDL -side top
pin VSS  -side bottom
pin VCN  -side bottom
