* parasitics_ring.spice    the ring nets in miniature, written here
.subckt ring vdd vss en bias tx fb
* stage 1, NAND of en and fb
X0 xring_n1__a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xring_n1__a fb__g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 xring_n1__b fb__g xring_nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xring_nand en xring_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* stages 2 and 3
X4 xring_n2__a xring_n1__g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 xring_n2__a xring_n1__g xring_tail__s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 tx__a xring_n2__g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 tx__a xring_n2__g xring_tail__s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* tail
X8 xring_tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 xring_n1__a xring_n1 100
Rw1 xring_n1__b xring_n1 100
Rw2 xring_n1 xring_n1__g 300
Rw3 xring_n2__a xring_n2__g 250
Rw4 tx__a tx 75
Rw5 fb fb__g 40
Rw6 xring_tail xring_tail__s 20
Cw0 xring_n1 vss 1f
Cw1 xring_n1__g xring_n2__a 0.5f
Cw2 tx__a vss 2f
Cw3 fb vss 0.75f
Cw4 xring_tail vss 3f
Cw5 xring_tail xring_tail__s 1f
.ends ring
