* parasitics_no_ends.spice    a netlist cut short before .ends, written here
.subckt top vss fb
Rw0 fb fb__a 12.5
Cw0 fb__a vss 1.2e-15
