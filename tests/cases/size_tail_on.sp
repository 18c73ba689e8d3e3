* size_tail_on: the ring with its tail gate on vss, no IDAC
* ============================================================================
* size_tail_on.sp    frequency of the schematic ring with the tail fully on
* ============================================================================
* netlist: schematic
* figures: f_tail_on_mhz

.include header.spice
.include cells.spice
.include loop.inc

Xring vdd vss en fb tx pbias pill_ring
Xloop tx fb vss loop
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vbias pbias 0 0
Ven   en    0 pwl(0 0 2n 0 2.1n {vdd})

.control
save v(tx)
tran 100p 30n
meas tran t_first when v(tx)=0.6 rise=12
meas tran t_last  when v(tx)=0.6 rise=22
let f_tail_on_mhz = 10 / (t_last - t_first) / 1e6
echo "f_tail_on_mhz = $&f_tail_on_mhz"
.endc

.end
