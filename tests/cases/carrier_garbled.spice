* carrier_garbled.spice    a tx source that ngspice cannot read, written here
Btx tx 0 V = {vdd} / 2 * (1 + sin(
