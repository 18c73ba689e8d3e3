* areas_extracted.spice    the same cell as Magic writes it, written here
.subckt cell vdd vss a y
X0 y__a_10_20t1 a__label2xt0 vss__label1xt3 vss__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=2.0100 ps=7.34 w=3 l=0.15
X1 vss__label1xt1 a__label2xt1 y vss__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=2.01 pd=7.34 as=0.495 ps=3.33 w=3 l=0.15
X2 vdd__label0xt1 a y__a_10_20t2 vdd__label0xt0 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.99 ps=6.33 w=6 l=0.15
X3 vss a vss vss sky130_fd_pr__nfet_01v8_lvt ad=7.0673 pd=49.32 as=0 ps=0 w=24.37 l=0.5
Rw0 y y__a_10_20t1 12.5
Cw0 y vss 1.2e-15
.ends cell
