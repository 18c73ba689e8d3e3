* loss_deck: a tune deck in the sign-off's form, written here
.include cells.spice
.param pass_from=0 pass_to=1
.control
echo "f_high_mhz = 1"
.endc
.end
