* tune_stuck_high: a ring that stops with tx high
Vtx tx 0 pwl(0 0 1n 0 1.05n {vdd})
