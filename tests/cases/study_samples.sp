* study_samples: full scale of three mismatched IDAC parts, written here
* netlist: schematic
* figures: i_full_ua
* samples: 3

.include header.spice
.include cells.spice
.include design.inc

Xidac vdd 0 iref code code code code code code iout pill_idac
Vout  iout 0 0.6
Vdd   vdd  0 {vdd}
Vcode code 0 {vdd}
Iref  vdd  iref {iref}

.control
op
let i_full_ua = -i(vout) * 1e6
echo "i_full_ua = $&i_full_ua"
.endc

.end
