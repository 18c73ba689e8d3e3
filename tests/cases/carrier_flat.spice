* carrier_flat.spice    a ring that never starts, written here
Vtx tx 0 0
Rref iref 0 1k
