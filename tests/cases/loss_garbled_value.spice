* loss_garbled_value.spice    a resistor without a number, written here
.subckt top vdd vss fb tx
Rw0 fb fb__label2xt0 12.5
Rw1 fb__label2xt0 fb__label2xt1 ohms
Cw0 fb__label2xt0 vss 1.2e-15
.ends top
