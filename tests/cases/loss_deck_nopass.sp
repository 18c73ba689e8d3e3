* loss_deck_nopass: a tune deck without its pass line, written here
.include cells.spice
.control
echo "f_high_mhz = 1"
.endc
.end
