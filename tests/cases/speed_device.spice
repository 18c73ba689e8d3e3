* speed_device.spice    a device with three terminals, written here
.subckt cell vdd vss
R1 vss vss__a 1
X1 vss__a vdd sky130_fd_pr__nfet_01v8
.ends cell
