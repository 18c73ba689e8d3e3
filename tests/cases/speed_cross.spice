* speed_cross.spice    a resistor from vss to vdd, written here
.subckt cell vdd vss
R1 vss vss__a 1
R2 vss__a vdd__a 2
X1 vss__a vdd__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
