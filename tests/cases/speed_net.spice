* speed_net.spice    four small networks of resistors, written here
.subckt cell vdd vss en tail sub
R1 vss vss__a 1
R2 vss__a vss__t1 2
R3 vss__a vss__t2 3
R4 vdd vdd__a 1
R5 vdd__a vdd__t1 2
R6 vdd__a vdd__t2 3
R7 en en__t 5
R8 tail tail__a 1
R9 tail tail__b 2
R10 tail__a tail__t 2
R11 tail__b tail__t 1
R12 tail__a tail__b 1
X1 vss__t1 vdd__t2 en tail__t sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vss__t2 vdd__t1 en__t sub sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
