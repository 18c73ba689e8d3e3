* ci_budget: one PRBS-length transient of the extracted top with the loop
* ============================================================================
* ci_budget.sp    timing run of the extracted top, 3.85 us
* ============================================================================
* netlist: extracted
* figures: idd_ua
*
* Run by `make budget` through the study runner on one core. en toggles at
* 33 Mb/s with 100 ps edges for 127 bits, so the ring keys on and off as
* it will in the prbs bench; only tx, en and the supply current are saved.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param bit=30.303n

Xdut  vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb pill_uplink
Xloop tx fb vss loop

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Iref  vdd   iref {iref}
Ven   en    0 pulse(0 {vdd} {2n + bit} 100p 100p {bit - 100p} {2 * bit})
* code 22: the trimmed code at tt on commit a1970f3 and one above it (21)
* on the redrawn ring (design note, section 4); held so that runs compare
Vc0   code0 0 0
Vc1   code1 0 {vdd}
Vc2   code2 0 {vdd}
Vc3   code3 0 0
Vc4   code4 0 {vdd}
Vc5   code5 0 0

.control
save v(tx) v(en) i(vdd)
tran 100p 3.85u
meas tran idd avg i(vdd) from=0.5u to=3.85u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
