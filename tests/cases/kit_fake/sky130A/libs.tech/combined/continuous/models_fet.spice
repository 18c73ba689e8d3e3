* kit case: devices with and without their model bins

.subckt  sky130_fd_pr__nfet_good  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_good  d g s b good_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_good

.model good_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 7E-7
+ wmax = 1E-4 version = 4.5
* a comment inside the bin
+ toxe = 4.148E-9

.model good_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 4.2E-7
+ wmax = 7E-7 version = 4.5

.subckt  sky130_fd_pr__pfet_good  d g s b  mult=1
Msky130_fd_pr__pfet_good  d g s b pgood_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_good

.model pgood_model.0 pmos
+ level = 54 lmin = 3.5E-7 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-4

.model pgood_model.1 pmos
+ level = 54 lmin = 5E-7 lmax = 1E-5 wmin = 5.5E-7
+ wmax = 1E-6

.subckt  sky130_fd_pr__nfet_nomodel  d g s b  mult=1
Rsky130_fd_pr__nfet_nomodel  d s 1k
.ends sky130_fd_pr__nfet_nomodel

.subckt  sky130_fd_pr__nfet_nobins  d g s b  mult=1
Msky130_fd_pr__nfet_nobins  d g s b missing_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_nobins

.subckt  sky130_fd_pr__nfet_short  d g s b  mult=1
Msky130_fd_pr__nfet_short  d g s b short_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_short

.model short_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-4

.model short_model.1 nmos
+ level = 54 lmax = 2E-5 wmin = 4.2E-7
+ wmax = 1E-4 lmin_missing = 1
