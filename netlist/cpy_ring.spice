* cpy_ring: cpy in deep n-well, its n-well body on the collar, p-tap ring and shield on RING
.subckt cpy_ring IN OUT1 OUT2 S RING COLLAR
X0 IN OUT1 OUT2 S COLLAR cpy
.ends
