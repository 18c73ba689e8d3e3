* idac_plateau: IDAC full-scale current at 1.05 V against its plateau
* ============================================================================
* idac_plateau.sp    full-scale IDAC current at the tail diode, 1.05 V
* ============================================================================
* netlist: schematic
* figures: pbias_v i_full_ua plateau_ua loss_pct drop_14_pct
*
* The ring stands with en low and the IDAC at code 63 sinks its full scale
* from the tail diode. The plateau is the straight line through the
* current of two copies of the IDAC whose iout is held at 0.6 V and 0.9 V,
* where every unit is saturated, and loss_pct compares the current at the
* diode's voltage with that line. drop_14_pct compares it with the same
* block at 1.4 V, which includes the units' output conductance.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param vlow=1.05
.param vhigh=1.4

* ----------------------------------------------------------------------------
* Block at 1.05 V and its plateau copies
* ----------------------------------------------------------------------------
Xring vlow 0 0 fb tx pbias pill_ring
Xloop tx fb 0 loop
Vm    pbias iout 0
Xidac  vlow 0 iref  code code code code code code iout pill_idac
Xflat  vlow 0 ireff  code code code code code code flat06 pill_idac
Xflat2 vlow 0 ireff2 code code code code code code flat09 pill_idac
V06   flat06 0 0.6
V09   flat09 0 0.9
Vlow  vlow 0 {vlow}
Vcode code 0 {vlow}
Iref  vlow iref {iref}
Ireff vlow ireff {iref}
Ireff2 vlow ireff2 {iref}

* ----------------------------------------------------------------------------
* Block at 1.4 V
* ----------------------------------------------------------------------------
Xring2 vhigh 0 0 fb2 tx2 pbias2 pill_ring
Xloop2 tx2 fb2 0 loop
Vm2   pbias2 iout2 0
Xidac2 vhigh 0 iref2 codeh codeh codeh codeh codeh codeh iout2 pill_idac
Vhigh vhigh 0 {vhigh}
Vcodeh codeh 0 {vhigh}
Iref2 vhigh iref2 {iref}

.control
op
let pbias_v = v(pbias)
let i_full_ua = i(vm) * 1e6
let i06 = -i(v06) * 1e6
let i09 = -i(v09) * 1e6
let plateau_ua = i06 + (i09 - i06) * (pbias_v - 0.6) / 0.3
let loss_pct = 100 * (i_full_ua / plateau_ua - 1)
let drop_14_pct = 100 * (i(vm) / i(vm2) - 1)
echo "pbias_v = $&pbias_v"
echo "i_full_ua = $&i_full_ua"
echo "plateau_ua = $&plateau_ua"
echo "loss_pct = $&loss_pct"
echo "drop_14_pct = $&drop_14_pct"
.endc

.end
