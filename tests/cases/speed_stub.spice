* speed_stub.spice    tx at 750 MHz up to 8 ns and at 500 MHz after, written here
* tx is 0.6 V (1 - cos(2 pi p)) with the phase p = 500 MHz t + 250 MHz min(t, 8 ns).
.subckt pill_uplink vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb
Btx  tx   vss V = 0.6 * (1 - cos(2 * pi * (500e6 * time + 250e6 * min(time, 8n))))
Rref iref vss 1k
.ends pill_uplink
