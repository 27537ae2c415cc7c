* mnC_ring: mnC in deep n-well, its p-well body tied by the p-tap ring
.subckt mnC_ring IN OUT1 OUT2 S RING COLLAR
X0 IN OUT1 OUT2 S RING mnC
.ends
