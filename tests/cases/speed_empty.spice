* speed_empty.spice    devices and no resistor, written here
.subckt cell vdd vss a
X1 a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
