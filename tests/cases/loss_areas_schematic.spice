* loss_areas_schematic.spice    an inverter in a top, written here
.subckt inv vdd vss a y
Xn_0 y a mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
Xn_1 mid a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.495 as=2.01 pd=3.33 ps=7.34
Xp_0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.99 as=1.74 pd=6.33 ps=12.58
Xp_1 vdd a y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.99 as=0.99 pd=6.33 ps=6.33
Xdummy_0 vss a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=2.01 as=0 pd=7.34 ps=0
.ends inv

.subckt top vdd vss fb tx
xinv vdd vss fb tx inv
Xload tx fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends top
