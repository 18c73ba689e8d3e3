* size_supply: mean supply current of the extracted top at one code
* ============================================================================
* size_supply.sp    supply current over 20 periods at the code CODE
* ============================================================================
* netlist: extracted
* figures: f_mhz idd_ua
*
* The test sets CODE to the code that the model puts nearest 915 MHz at tt.
* iref is fed from vdd, so the vdd source carries it.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param code=CODE
.include BENCHES/tune_circuit.inc

.control
save v(tx) i(vdd)
tran 100p 40n
meas tran t_first when v(tx)=0.6 rise=10
meas tran t_last  when v(tx)=0.6 rise=30
meas tran current avg i(vdd) from=t_first to=t_last
let f_mhz = 20 / (t_last - t_first) / 1e6
let idd_ua = -current * 1e6
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
.endc

.end
