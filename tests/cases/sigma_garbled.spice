* sigma_garbled.spice    an IDAC source that ngspice cannot read, written here
Ifull iout 0 {forty microamps}
Ione  one  0 0.5u
