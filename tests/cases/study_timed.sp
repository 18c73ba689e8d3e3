* study_timed: operating point of the schematic top, written here
* netlist: schematic
* figures: idd_ua

.include header.spice
.include cells.spice
.include design.inc

Xdut  vdd 0 0 0 0 0 0 0 0 iref tx tx pill_uplink
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref}

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
