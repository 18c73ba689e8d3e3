* speed_alone.spice    a vss terminal without any resistor, written here
.subckt cell vdd vss
R1 vss vss__a 1
X1 vdd vdd vss__a vss__d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
