* sigma_stub.spice    an IDAC and a unit of fixed currents, written here
Ifull iout 0 40u
Ione  one  0 0.5u
