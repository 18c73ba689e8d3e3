* parasitics_continued.spice    continued cards, upper case and scales, written here
.SUBCKT Cont VSS
+ NET

* a comment between cards
X1 NET__D NET__G VSS VSS
* a comment inside a card
+ sky130_fd_pr__nfet_01v8 W = 1 L=0.15 ; the width is spaced
RW0 NET NET__D 1.5K
RW1 NET NET__G 2MEG $ mega, not milli
RW2 NET__D NET__G 500m
CW0 NET__D VSS 1.5F
CW1 NET__G VSS
+ 250e-3f
.ENDS
.END
