# pill_uplink First Cut

pill_uplink is the 915 MHz on-off-keyed carrier of the insertable smart
pill. A three-stage ring drives the on-chip loop directly: a NAND of `en`
and the loop return `fb`, an inverter whose pull-up is starved by a
p-channel tail, and an output inverter on `tx`. A 6-bit binary IDAC sinks
(B + code) unit currents from the tail diode, and the tail mirrors that
current into stage 2 with the ratio K. This note gives the hand-chosen
design point of the first cut and what the sign-off run measured on it.

## 1. Design Point

The design point is held in the design point file of the project and is
summarised below. Widths and lengths are in um; every device of the ring
other than the tail and its diode has L = 0.15 um.

| Item | Device | Size |
|---|---|---|
| NAND pull-downs, each | nfet_01v8_lvt | W 8 |
| NAND pull-ups, each | pfet_01v8 | W 10 |
| Stage 2 pull-down | nfet_01v8_lvt | W 6 |
| Stage 2 switch | pfet_01v8 | W 16 |
| Tail | pfet_01v8_lvt | W 60, L 1 |
| Tail diode | pfet_01v8_lvt | W 20, L 1, so K = 3 |
| Stage 3 | nfet_01v8_lvt, pfet_01v8 | W 12, W 24 |
| IDAC unit | nfet_01v8_lvt | W 0.5, L 12, 0.57 uA |
| Reference diode | 8 strings of 4 units in series | iref = 2 LSB = 1.14 uA |
| Base current | B = 24 units | always on |

The stage sizes were chosen from schematic ring runs with the loop model
at ss_cold, tt and ff_hot and with an estimate of the wiring of each node.
These runs were made by hand and are not kept in the project. The stage-3
size is a balance, because a larger output stage drives the loop faster
but loads stage 2 and draws more current at tt. In those runs 12/24 um
was nearly as fast at ss_cold as 16/32 um and cheaper at tt, and 20/40 um
was slower than both. The NAND and the stage-2 switch were then widened
for speed at ss_cold.

The IDAC unit is long because the full-scale current of 87 units must
match to about 0.3 % with the reference diode counted. A unit at 0.57 uA
and L = 12 um runs at about 0.3 V of overdrive, so its mismatch follows
mostly from its area. The reference diode is made of 32 units in series
strings, which gives it an area comparable with the units while iref stays
at 2 LSB. Series strings keep the diode cells identical to the unit cells,
because a single wider diode would sit in another width bin of the model.

## 2. Layout

The ring is drawn in one row of 45.0 x 12.6 um, NAND, stage 2, stage 3 and
the tail mirror from west to east. The IDAC is an array of 30 rows of 4
unit cells at a row pitch of 0.77 um, so that the gates of a column form
one poly plate, with a dummy row above and below, a dummy device at each
side and a closed p+ guard ring on vss. Each group of units is placed in
row pairs symmetric about the centre of the array. The top cell stacks the
ring above the IDAC, joins the tail diode to the IDAC output with a short
metal3 wire, and carries the supply straps and every port.

## 3. Sign-Off Results

The table below holds the figures of the whole sign-off run that CI made
on commit ef81afb (`make test` on 2 cores, ngspice's default solver). Every
figure is measured on the netlist that Magic extracted with resistance and
capacitance, with the loop model attached. The run of commit dbb8e00 with
KLU gave the same figures within 0.2 %.

| Row | Figure | tt | ss_cold | ff_hot | sf | fs | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | f at code 0 (MHz) | 670.0 | 538.4 | 853.8 | 659.1 | 661.4 | at most 915 | met |
| 1 | f at code 63 (MHz) | 1185.3 | 861.7 | 1578.5 | 1093.8 | 1206.5 | at least 915 | missed at ss_cold |
| 5 | area of pill_uplink (um2) | | | | | | at most 3000 | 2420.7, met |

Under mismatch, in the run of commit dbb8e00, 20 fixed-seed samples gave
899.7 MHz for the mean plus 3 sigma of f(0) at ff_hot, which meets row 1,
and 842.2 MHz for the mean less 3 sigma of f(63) at ss_cold, which misses
it together with the typical part.

The same bench on the schematic (`signoff sim signoff/pill_uplink.toml tune
--schematic`, with KLU) gives 1102.2 MHz at code 63 at ss_cold and
998.9 MHz at code 0 at ff_hot. The wiring of the drawn ring therefore costs about 22 %
of the frequency at code 63 at ss_cold and about 15 % at code 0 at ff_hot.
At code 63 at ss_cold the tail sets only a small part of the period, so
more IDAC current cannot recover the loss there, and a wider range of
codes would make the trim step at ff_hot too coarse. The unstarved path of
the ring must become faster after extraction, which costs supply current
at tt. Row 2 is not measured yet, so this trade is left open, with row 1
at ss_cold in the open list.
