* speed_noport.spice    a vss net without its own node, written here
.subckt cell vdd vss
R1 vss__a vss__b 1
X1 vdd vdd vss__b vss__a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
