* loss_deck_inline: a tune deck without its cells include, written here
.param pass_from=0 pass_to=1
.control
echo "f_high_mhz = 1"
.endc
.end
