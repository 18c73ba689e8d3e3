* stripes: IDAC unit current against the stripe width of diode and base
* ============================================================================
* stripes.sp    mirror ratio of wider IDAC stripes, same gate area
* ============================================================================
* netlist: schematic
* figures: unit_ua unit_wide_diode_ua base_units_ua base_stripe_ua diode_shift_pct base_shift_pct
*
* The reference diode is drawn as 8 strings of 4 units of 0.5 um by 12 um.
* The same gate area as 2 strings of 4 stripes of 2 um gives the diode
* that fewer stripes would draw. A unit beside each diode holds 0.6 V on its
* drain. Four base units in parallel are set against one 2 um stripe of
* the same area, at the gate of the drawn diode. The shifts are those of
* the unit current and of the base current, in percent.

.include header.spice
.include cells.spice
.include design.inc

.csparam iref_amps={iref}

* ----------------------------------------------------------------------------
* Diode strings
* ----------------------------------------------------------------------------
.subckt string top vss width=0.5
X1 top top a   vss sky130_fd_pr__nfet_01v8_lvt w={width} l=12
X2 a   top b   vss sky130_fd_pr__nfet_01v8_lvt w={width} l=12
X3 b   top c   vss sky130_fd_pr__nfet_01v8_lvt w={width} l=12
X4 c   top vss vss sky130_fd_pr__nfet_01v8_lvt w={width} l=12
.ends string

* Drawn diode, 8 strings of 0.5 um
Iref  0 gate {iref}
Xs1   gate 0 string width=0.5
Xs2   gate 0 string width=0.5
Xs3   gate 0 string width=0.5
Xs4   gate 0 string width=0.5
Xs5   gate 0 string width=0.5
Xs6   gate 0 string width=0.5
Xs7   gate 0 string width=0.5
Xs8   gate 0 string width=0.5

* Same area in 2 strings of 2 um
Iwide 0 wide {iref}
Xw1   wide 0 string width=2
Xw2   wide 0 string width=2

* ----------------------------------------------------------------------------
* Units and base
* ----------------------------------------------------------------------------
Vunit  unit  0 0.6
Xunit  unit  gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Vwunit wunit 0 0.6
Xwunit wunit wide 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Vbase  base  0 0.6
Xb1    base  gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Xb2    base  gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Xb3    base  gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Xb4    base  gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12
Vbs    bs    0 0.6
Xbs    bs    gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=12

.control
op
let unit = -i(vunit) * 1e6
let wide = -i(vwunit) * 1e6
let units = -i(vbase) * 1e6
let stripe = -i(vbs) * 1e6
let dshift = (wide / unit - 1) * 100
let bshift = (stripe / units - 1) * 100
echo "unit_ua = $&unit"
echo "unit_wide_diode_ua = $&wide"
echo "base_units_ua = $&units"
echo "base_stripe_ua = $&stripe"
echo "diode_shift_pct = $&dshift"
echo "base_shift_pct = $&bshift"
.endc

.end
