* loss_garbled_device.spice    a finger without its source perimeter, written here
.subckt top vdd vss fb tx
X0 tx__a_10_20t1 fb__label2xt0 vss__label1xt3 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=2.01 w=3 l=0.15
Rw0 fb fb__label2xt0 12.5
.ends top
