* speed_count.spice    nets of 3, 2, 1 and 1 resistors, written here
.subckt cell vdd vss out mid
R1 vss vss__a 1
R2 vss__a vss__b 2.5
R3 vss__b vss__c 1k
R4 vdd vdd__a 2.5meg
R5 vdd__a vdd__b 10
R6 out__x out 4m
R7 mid mid__a 5
X1 out__x vdd__b vss__c vss__a sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 out__x vss 1f
.ends cell
