* carrier_high.spice    tx at 928.5 MHz at every code, just above the band, written here
.param base=928.5e6 excess=0 settle=2n
.param fc={base}
Btx 0 tx I = ({vdd} / 2 * (1 + tanh(3 * sin(2 * pi * {fc} * time)))) / 1k
Rtx tx 0 1k
Ctx tx 0 1f
Rload vdd 0 10k
Rref iref 0 1k
