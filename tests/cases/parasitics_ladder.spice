* parasitics_ladder.spice    series and parallel wiring, written here
.subckt ladder vdd vss in out
X1 out in__g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 out__d2 in__g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 out__d3 in__g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Rw0 in in__m 100
Rw1 in__m in__g1 200
Rw2 in__m in__g2 200
Rw3 in__m in__g3 1k
Rw4 out out__d2 50
Rw5 out out__d3 50
Cw0 in__m out__d2 2f
Cw1 in__g1 vss 1.5e-15
Cw2 in__g1 in__g2 5f
Cw3 out vdd 0.25f
.ends ladder
