* tune_slow: 350 MHz gives fewer than 31 rising crossings in the run
Vtx tx 0 pulse(0 {vdd} 0.25n 20p 20p 1.39n 2.857143n)
