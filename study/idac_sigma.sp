* idac_sigma: IDAC full-scale current and one unit under mismatch
* ============================================================================
* idac_sigma.sp    full-scale and unit current spread, 200 samples
* ============================================================================
* netlist: schematic
* figures: samples i_full_ua sigma_full_ua sigma_full_lsb i_unit_ua sigma_unit_pct
*
* The IDAC at code 63 drives 0.6 V, and one more unit beside it takes the
* same gate. The kit's mismatch switch is set after the corner header, and
* mc_source draws a new part for every sample with the seed fixed. The
* sample 0 is the first draw, not the nominal part. sigma_full_lsb divides
* by the nominal LSB of the design point.

.include header.spice
.include cells.spice
.include design.inc

.param mc_mm_switch=1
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
set sampleseed = 7
let samples = 200
let full = vector(samples)
let unit = vector(samples)
let n = 0
while n < samples
  op
  let full[n] = -i(vout) * 1e6
  let unit[n] = -i(vone) * 1e6
  let n = n + 1
  mc_source
end

let i_full_ua = mean(full)
let sigma_full_ua = sqrt(mean((full - i_full_ua)^2) * samples / (samples - 1))
let sigma_full_lsb = sigma_full_ua / (lsb_amps * 1e6)
let i_unit_ua = mean(unit)
let sigma_unit_pct = 100 * sqrt(mean((unit - i_unit_ua)^2) * samples / (samples - 1)) / i_unit_ua
echo "samples = $&samples"
echo "i_full_ua = $&i_full_ua"
echo "sigma_full_ua = $&sigma_full_ua"
echo "sigma_full_lsb = $&sigma_full_lsb"
echo "i_unit_ua = $&i_unit_ua"
echo "sigma_unit_pct = $&sigma_unit_pct"
.endc

.end
