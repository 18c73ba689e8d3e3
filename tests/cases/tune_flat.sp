* tune_flat: a ring that never starts, tx held low
Vtx tx 0 0
