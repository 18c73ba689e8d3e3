* idac_sigma: IDAC full-scale current and one unit, one mismatched part
* ============================================================================
* idac_sigma.sp    full-scale and unit current of one part, 200 parts
* ============================================================================
* netlist: schematic
* figures: i_full_ua full_lsb i_unit_ua
* samples: 200
*
* The IDAC at code 63 drives 0.6 V, and one more unit beside it takes the
* same gate. Each part is its own run, as the sign-off runs a sample: the
* runner writes the kit's mismatch section and seed K for part K, and
* gives the mean and sample sigma of each figure over the parts. full_lsb
* is the full scale in nominal LSBs of the design point, so its sigma is
* the spread in LSB.

.include header.spice
.include cells.spice
.include design.inc

.csparam lsb_amps={lsb}

* ----------------------------------------------------------------------------
* IDAC and a lone unit
* ----------------------------------------------------------------------------
Xidac vdd 0 iref code code code code code code iout pill_idac
Xidac_unit one iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Vout  iout 0 0.6
Vone  one  0 0.6
Vdd   vdd  0 {vdd}
Vcode code 0 {vdd}
Iref  vdd  iref {iref}

.control
op
let i_full_ua = -i(vout) * 1e6
let full_lsb = -i(vout) / lsb_amps
let i_unit_ua = -i(vone) * 1e6
echo "i_full_ua = $&i_full_ua"
echo "full_lsb = $&full_lsb"
echo "i_unit_ua = $&i_unit_ua"
.endc

.end
