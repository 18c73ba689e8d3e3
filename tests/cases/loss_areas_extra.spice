* loss_areas_extra.spice    the inverter top with an unknown finger, written here
.subckt top vdd vss fb tx
X0 xinv_mid__a_5_5t1 fb__label2xt0 vss__label1xt3 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=2.01 ps=7.34 w=3 l=0.15
X1 tx__a_10_20t1 fb__label2xt1 xinv_mid__a_5_5t2 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X2 vdd__label0xt1 fb__label2xt2 tx__a_10_20t2 vdd__label0xt0 sky130_fd_pr__pfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X3 tx__a_10_20t3 fb__label2xt3 vdd__label0xt2 vdd__label0xt0 sky130_fd_pr__pfet_01v8 ad=0.99 pd=6.33 as=1.74 ps=12.58 w=6 l=0.15
X4 vss__label1xt4 fb__label2xt4 vss__label1xt5 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=7.0673 pd=49.32 as=0 ps=0 w=24.37 l=0.5
X5 vss__label1xt6 fb__label2xt5 tx__a_10_20t4 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 tx__a_10_20t5 fb__label2xt6 vss__label1xt7 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
Rw0 tx tx__a_10_20t1 8.2
Cw0 tx vss 1.1e-15
.ends top
