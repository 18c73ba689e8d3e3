* sigma_stub.spice    an IDAC and a unit whose currents are drawn anew each sample, written here
* The full scale is 40 uA with a spread of 0.4 uA, and the unit 0.5 uA
* with a spread of 2 %, both gaussian, drawn by agauss at every mc_source.
.param full_draw = agauss(40u, 0.4u, 1)
.param unit_draw = agauss(0.5u, 0.01u, 1)
Ifull iout 0 {full_draw}
Ione  one  0 {unit_draw}
