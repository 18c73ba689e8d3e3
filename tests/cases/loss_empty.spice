* loss_empty.spice    a top without elements, written here
.subckt top vdd vss fb tx
.ends top
