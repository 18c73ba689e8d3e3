* ============================================================================
* loop.inc    lumped model of the on-chip transmit loop
* ============================================================================
* The 1.2 mm single loop of the reference paper, as its section II.A
* (Fig. 3a) states it: an inductor L1 with a series resistor Rs and a
* parallel capacitor Cp, 4.3 nH with Q = 19 at 915 MHz. Cp lies across the
* loop terminals, in parallel with L1 and Rs.

.subckt loop a b vss
L1  a  mid 4.3n
Rs  mid b  1.30
Cp  a  b   118f
.ends loop
