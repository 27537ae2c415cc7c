# The Ix squarer in its own tub: the ring takes VSS and the collar VDDL, and
# the plate over OUT and CPY is tied to the ring.
instance core sqc -row 0 -col 0

net IN   -class quiet core.IN
net OUT  -class quiet core.OUT
net CPY  -class quiet core.CPY
net VDDL core.VDDL
net VSS  core.VSS
net VCN  core.VCN

pin IN   -side bottom
pin OUT  -side top
pin CPY  -side bottom
pin VDDL -side top
pin VSS  -side bottom
pin VCN  -side bottom

ring -tap VSS -collar VDDL -shield {OUT CPY} -sensitive core
