* parasitics_garbled_value.spice    a resistor without a number, written here
.subckt top vss fb
Rw0 fb fb__a 12.5
Rw1 fb__a fb__b ohms
.ends top
