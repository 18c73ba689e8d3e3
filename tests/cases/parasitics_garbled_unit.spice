* parasitics_garbled_unit.spice    a capacitor with a unit after its scale, written here
.subckt top vss fb
Cw0 fb vss 1.2fF
.ends top
