* loss_extracted.spice    a small extracted top, written here
.subckt top vdd vss fb tx
X0 tx__a_10_20t1 fb__label2xt0 vss__label1xt3 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=2.01 ps=7.34 w=3 l=0.15
X1 vdd__label0xt1 fb__label2xt1 tx__a_10_20t2 vdd__label0xt0 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.99 ps=6.33 w=6 l=0.15
X2 vss__label1xt1 fbx vss__label1xt0 vss__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=7.0673 pd=49.32 as=0 ps=0 w=24.37 l=0.5
Rw0 fb fb__label2xt0 12.5
Rw1 fb__label2xt0 fb__label2xt1 30.1
Rw2 fbx fbx__a_4_4n1 7.25
Rw3 tx tx__a_10_20t1 8.2
Rw4 tx__a_10_20t1 tx__a_10_20t2 11.6
Rw5 fb__label2xt1 tx__a_10_20t2 5
Rw6 vss vss__label1xt3 0.4
Cw0 fb__label2xt0 vss 1.2e-15
Cw1 tx fb__label2xt1 3.4e-16
Cw2 fbx__a_4_4n1 vss 2e-16
Cw3 tx__a_10_20t1 vss__label1xt1 5e-16
Cw4 vdd__label0xt1 fb 8.1e-17
.ends top
