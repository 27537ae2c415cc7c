* sqA_2x2_ring: the sqA array in deep n-well under a metal3 shield, its p-well body tied by the p-tap ring
.subckt sqA_2x2_ring DA DB GA GB S RING COLLAR
X0 DA DB GA GB S RING sqA_2x2
.ends
