* parasitics_bridge.spice    unbalanced bridge and a wiring island, written here
.subckt bridge vss br fl
X1 vss br__b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vss fl__b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 br br__c 100
Rw1 br br__d 200
Rw2 br__c br__b 200
Rw3 br__d br__b 100
Rw4 br__c br__d 100
Rw5 fl fl__a 10
Rw6 fl__b fl__c 10
.ends bridge
