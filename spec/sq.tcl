# ROWS
# The chain sinks share the bottom row with their diodes. The cascodes share
# OUT as their common region, so they take no dummies, which would sit on OUT.
instance input   {pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 2.5 -ratio {1 1} -dummies 1} -row 0 -col 0
instance turn    {pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 2.5 -ratio {1 1} -dummies 1} -row 0 -col 1
instance cascode {pow::pair -dev nfet_g5v0d10v5 -w 2 -l 1 -nf 1 -pattern AB -dummies 0} -row 0 -col 2
instance pinput  {pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1} -dummies 1} -row 1 -col 0

# NETS
net IN   -class quiet input.IN pinput.IN
net TURN -class quiet turn.IN pinput.OUT1
net OUT  -class quiet cascode.S
net S1   input.OUT1 cascode.DA
net S5   turn.OUT1 cascode.DB
net VCN  cascode.GA cascode.GB
net VSS  input.S input.B turn.S turn.B cascode.B
net VDDL pinput.S pinput.B

# PINS
pin IN   -side bottom
pin OUT  -side top
pin VDDL -side top
pin VSS  -side bottom
pin VCN  -side bottom
