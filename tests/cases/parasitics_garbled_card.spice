* parasitics_garbled_card.spice    an inductor, which the reader does not know, written here
.subckt top vss fb
Rw0 fb fb__a 12.5
L0 fb__a vss 1n
.ends top
