* parasitics_garbled_width.spice    a device whose width is no number, written here
.subckt top vss fb tx
X0 tx fb vss vss sky130_fd_pr__nfet_01v8 w=wide l=0.15
.ends top
