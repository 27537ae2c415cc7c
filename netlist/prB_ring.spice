* prB_ring: prB in an n-tap ring whose n-well joins the cell's own, so the ring ties the body
.subckt prB_ring DA DB GA GB S RING
X0 DA DB GA GB S RING prB
.ends
