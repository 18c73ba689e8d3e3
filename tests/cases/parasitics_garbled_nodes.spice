* parasitics_garbled_nodes.spice    a capacitor with one node, written here
.subckt top vss fb
Rw0 fb fb__a 12.5
Cw0 fb__a 1.2e-15
.ends top
