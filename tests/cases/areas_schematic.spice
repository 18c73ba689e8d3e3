* areas_schematic.spice    three fingers and a shorted dummy, written here
.subckt cell vdd vss a y
Xn_0 vss a y vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=2.01 as=0.495 pd=7.34 ps=3.33
Xn_1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.495 as=2.01 pd=3.33 ps=7.34
Xp_0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.99 as=1.74 pd=6.33 ps=12.58
Xdummy vss a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0 pd=1.58 ps=0
.ends cell
