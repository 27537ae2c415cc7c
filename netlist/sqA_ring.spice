* sqA_ring: sqA in deep n-well, its p-well body tied by the p-tap ring
.subckt sqA_ring DA DB GA GB S RING COLLAR
X0 DA DB GA GB S RING sqA
.ends
