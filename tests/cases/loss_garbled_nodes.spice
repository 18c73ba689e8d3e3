* loss_garbled_nodes.spice    a capacitor with one node, written here
.subckt top vdd vss fb tx
Rw0 fb fb__label2xt0 12.5
Cw0 fb__label2xt0 1.2e-15
.ends top
