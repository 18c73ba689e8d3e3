* sigma_fixed.spice    an IDAC and a unit without any spread, written here
Ifull iout 0 40u
Ione  one  0 0.5u
