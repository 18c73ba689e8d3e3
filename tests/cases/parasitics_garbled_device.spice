* parasitics_garbled_device.spice    a device with three terminals, written here
.subckt top vss fb tx
X0 tx fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
