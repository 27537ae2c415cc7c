* sqc_ring: sqc in its own tub, the ring on VSS and the collar on VDDL
.subckt sqc_ring IN OUT CPY VDDL VSS VCN
X0 IN OUT CPY VDDL VSS VCN sqc
.ends
