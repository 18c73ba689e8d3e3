* speed_island.spice    a terminal on a vss piece apart from the port, written here
.subckt cell vdd vss
R1 vss vss__a 1
R2 vss__b vss__c 2
X1 vdd vdd vss__a vss__c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
