* speed_garbled.spice    a resistor value that is no number, written here
.subckt cell vdd vss
R1 vss vss__a 1
R2 vss__a vss__b 1.5q
X1 vss__a vss__b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
