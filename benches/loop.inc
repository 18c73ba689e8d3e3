* ============================================================================
* loop.inc    lumped model of the on-chip transmit loop
* ============================================================================
* The 1.2 mm single loop of the reference paper (section II.A): 4.3 nH with
* Q = 19 at 915 MHz. The paper's Cp across the terminals is split into two
* halves to ground, because the ring drives both ends together and the loop
* capacitance is charged every cycle in that connection.

.subckt loop a b vss
L1  a  mid 4.3n
Rs  mid b  1.30
Cpa a  vss 59f
Cpb b  vss 59f
.ends loop
