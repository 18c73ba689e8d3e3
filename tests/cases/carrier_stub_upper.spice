* carrier_stub_upper.spice    tx of a ring at 807 MHz + 10 MHz a code, written here
* After en rises the carrier starts 40 MHz high and settles with 2 ns.
.param base=807e6 excess=40e6 settle=2n
.param fc={base + 10e6 * (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)}
Btx 0 tx I = ({vdd} / 2 * (1 + tanh(3 * sin(2 * pi * ({fc} * time + (time > {ton} ? {excess} * {settle} * (1 - exp(-(time - {ton}) / {settle})) : 0)))))) / 1k
Rtx tx 0 1k
Ctx tx 0 1f
Rload vdd 0 10k
Rref iref 0 1k
