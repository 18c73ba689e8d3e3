* parasitics_no_subckt.spice    wiring without its subcircuit card, written here
Rw0 fb fb__a 12.5
.ends top
