# pill_uplink Design Note

pill_uplink is the 915 MHz on-off-keyed carrier of the insertable smart
pill. A three-stage ring drives the on-chip loop directly: a NAND of `en`
and the loop return `fb`, an inverter whose pull-up is starved by a
p-channel tail, and an output inverter on `tx`. A 6-bit binary IDAC sinks
(B + code) unit currents from the tail diode, and the tail mirrors that
current into stage 2 with the ratio K. A MOS reservoir on the tail drain
gives stage 2 the charge of its rising edge, and a steering device keeps
the tail current flowing while `en` is low. This note gives the
hand-chosen design point, whose ring was redrawn to lose less of its
frequency to the extracted wiring and whose currents set the tuning range
under the stated loop model, the studies that chose it and what the
sign-off run measured on it.

## 1. Design Point

The design point is held in `sizes/pill_uplink.tcl` and is summarised in
the table below. Widths are the total of all fingers and, like lengths,
are in um. `netlist/netlist.tcl` writes every finger as its own instance
with the junction areas and perimeters that the layout draws, and
`tests/areas.test` holds them to the extracted netlist.

| Item | Device | W | L | Fingers |
|---|---|---|---|---|
| NAND pull-downs, each | nfet_01v8_lvt | 8 | 0.15 | 4 |
| NAND pull-ups, each | pfet_01v8 | 10 | 0.15 | 4 |
| Stage 2 pull-down | nfet_01v8_lvt | 6 | 0.15 | 4 |
| Stage 2 switch | pfet_01v8 | 16 | 0.15 | 4 |
| Tail | pfet_01v8_lvt | 176 | 0.5 | 22 |
| Tail diode | pfet_01v8_lvt | 80 | 0.5 | 10 |
| Stage 3 pull-down | nfet_01v8_lvt | 12 | 0.15 | 8 |
| Stage 3 pull-up | pfet_01v8 | 24 | 0.15 | 8 |
| Steer, tail drain to vss, gate `en` | pfet_01v8 | 3.5 | 0.15 | 1 |
| Reservoir, gate on vss, source and drain on the tail drain | pfet_01v8 | 32 | 3 | 8 |
| IDAC unit | nfet_01v8_lvt | 0.5 | 12 | 1 |

The currents and ratios of the design point are listed below.

| Item | Value |
|---|---|
| Mirror ratio K, tail to tail diode | 2.2 |
| LSB current | 0.46 uA |
| Base current B, always on | 24 units |
| Full scale at code 63 | 87 units, 40.0 uA |
| Reference current iref | 0.92 uA, 2 LSB |
| Reference diode | 8 strings of 4 units in series |

Every figure of this note is for iref at exactly 0.92 uA, the ideal
source of every bench. iref scales the tail current at every code, so an
error in it moves the whole tuning range. The iref error that row 1
allows is not characterised.

The switching stages keep the widths of the second cut. The ring redraw
(section 8) changed only their finger counts, so that each stage has as
many nfet as pfet fingers and its poly runs straight through both rows.

The tail and its diode are wide and at L = 0.5 um so that the tail's
Vdsat stays small at the current of code 63. On the first cut the tail
(W 60, L 1) left stage 2 too little of the supply at ss_cold, and the
stage-2 switch rather than the IDAC set the current at code 63. The
reservoir keeps the tail drain close to vdd through the rising edge of
stage 2, because the edge draws its charge from the reservoir and the tail
only has to refill it over the period. B and K set the tuning range
under the loop model below. A base of 24 units keeps the step at the
trimmed code at ff_hot below 26 MHz, and the 22-finger tail puts f(0) at
ff_hot below 915 MHz with its mismatch spread while f(63) at ss_cold
stays above 915 MHz with its own. The IDAC and iref are unchanged, so
row 4 keeps its unit current.

The steering device conducts while `en` is low and takes the tail current
to vss, so pbias and the IDAC stay at their operating point between bits.
It costs the tail current during the off bits and one small device. A
decoupling capacitor on pbias, the other way to hold it at key-on, was not
drawn or simulated.

Every bench loads tx and fb with the coil of the reference paper
(section II.A, Fig. 3a) as the specification states it, in
`benches/loop.inc`. Its elements are listed below.

| Element | Value | Placement |
|---|---|---|
| L1 | 4.3 nH | from tx to fb, in series with Rs |
| Rs | 1.30 ohm | Q = 19 at 915 MHz |
| Cp | 118 fF | across the loop terminals, tx to fb |

The plan's split of Cp into two halves to vss is not used. Below the
loop's self-resonance fb follows tx, so Cp carries only the charge of the
voltage across the loop.

## 2. Headroom at 1.05 V and at Code 63

Two study decks in `study/` measure the headroom of the design point
outside CI, and `make study` runs them with the other studies. Every
study run starts ngspice from `benches/spiceinit`, in the kit's
compatibility mode as the sign-off does, at the sign-off's corners with
their resistor and capacitor corners. The figures of sections 2 to 4 come
from the study run of commit 6c2e85d on the extraction of its sign-off
run, except where a section names an older run.

`study/tail_edge.sp` runs the extracted ring and IDAC at code 63 and
compares the tail's source-drain voltage through every rising edge of
stage 2 with the Vdsat of a replica finger on the same pbias. The ring
runs slightly faster here than on the extracted top, because the deck
leaves out the wiring of the top cell. The figures are listed below.

| Corner | pbias (V) | Vdsat (V) | Vsd over the edges (V) | Least margin (V) | f (MHz) |
|---|---|---|---|---|---|
| ss_cold | 0.588 | 0.087 | 0.133 to 0.160 | +0.047 | 1043.2 |
| tt | 0.724 | 0.105 | 0.203 to 0.234 | +0.099 | 1376.5 |
| ff_hot | 0.883 | 0.131 | 0.292 to 0.332 | +0.162 | 1897.4 |

The tail stays saturated through every edge at 1.2 V, with 47 mV to
spare at ss_cold. The tail drain settles where the charge that stage 2
draws in a period balances the tail current, so its level is set by the
ring and not by the tail. At the code 63 current of K = 2.2 the ring
draws the tail's whole current with its stage-2 supply above Vdsat. At
1.05 V the sizer's model still puts the tail short of its knee at
ss_cold and code 63, and that item stays open in `signoff/pending`
(brelo:size:saturation).

The second cut, with a 30-finger tail at K = 3, entered triode by 23 mV
at ss_cold (study run of commit c56ce5f). Three changes of the ring were
tried against that point before the tail current came down, each on a
scratch copy of commit 7d1bb57 with `sizes/pill_uplink.tcl` edited as
listed, laid out, extracted by `signoff extract` and measured on the same
machine on the same day, with the loop's Cp then split into halves to
vss. The margin is that of `study/tail_edge.sp` at ss_cold, f(63) and
f(0) are those of `signoff sim` of the tune_high bench at ss_cold and of
the tune_low bench at ff_hot on the nominal part, and the supply current
is that of `study/carrier.sp` at tt, at the code nearest 915 MHz. The
copies are not committed. The results are listed below.

| Attempt | Change | Least margin (mV) | f(63), ss_cold (MHz) | f(0), ff_hot (MHz) | Supply, tt (uA) |
|---|---|---|---|---|---|
| Design point | none | -22.7 | 939.7 | 819.4 | 300.8 |
| 1a | stage-2 switch 24 um in 6 fingers | -13.5 | 925.0 | 775.2 | 310.8 |
| 1b | stage-2 switch 24 um in 4 fingers | -14.0 | 926.0 | 780.9 | 310.4 |
| 2a | NAND pull-ups 14 um, pull-downs 12 um | -21.1 | 948.4 | 816.4 | 317.2 |
| 2b | 2a with pull-ups 18 um, and 1b | -9.8 | 944.4 | 783.9 | 335.1 |
| 3a | 2b with LSB 0.44 uA and iref 0.88 uA | +0.3 | 926.0 | 753.0 | not run |
| 3b | 2b with LSB 0.42 uA and iref 0.84 uA | +7.6 | 911.7 | 727.7 | not run |

A wider switch lowers the tail drain but loads the output of stage 2 with
its own drain, so code 63 slows below the 934.5 MHz that row 1 needed
with the second cut's mismatch spread (sigma 6.50 MHz). A stronger NAND
speeds the ring at the
same tail drain, and with the wider switch it gains 13 mV of margin, but
its larger gates on fb and its larger drains on stage 1's output raise the
supply current at tt above the 330 uA of row 2. With 20 mismatched parts,
attempt 2b gave 929.7 to 961.7 MHz at ss_cold (sigma 8.65 MHz) and 753.7 to
813.1 MHz at ff_hot (sigma 16.4 MHz). A lower tail current buys the
margin directly but gives up the reach of code 63 by about 1.9 MHz a
millivolt, which the split loop could not spare and the stated loop
can.

The reservoir was also tested as a probe, without a layout. Its fingers
in the extracted ring of attempt 2b were written two, three and four times
over, and `study/tail_edge.sp` at ss_cold then gave a least margin of
+1.6, +5.7 and +7.1 mV. The ripple shrinks, and the mean moves by 6 mV
only. The island under the mirror holds nine reservoir fingers of the
present height at most. A ninth finger on the design point gave
-20.7 mV, a tenth breaks the ring's LVS, and a taller finger stops the
layout script. A larger reservoir needs a taller ring row.

`study/idac_plateau.sp` runs the schematic at 1.05 V with en low and the
IDAC at code 63 sinking its full scale from the tail diode. It compares
that current with the plateau line through two copies of the IDAC held at
0.6 V and 0.9 V, and with the same block at 1.4 V. The figures are listed
below.

| Corner | pbias (V) | Full scale (uA) | Against the plateau | Against 1.4 V |
|---|---|---|---|---|
| tt | 0.576 | 40.41 | -0.01 % | -2.6 % |
| ss_cold | 0.442 | 38.71 | -0.25 % | -5.5 % |
| ff_hot | 0.734 | 41.63 | +0.02 % | -1.7 % |
| sf | 0.437 | 40.78 | -0.25 % | -2.1 % |
| fs | 0.718 | 39.34 | +0.06 % | -4.8 % |

The full scale stays within 1 % of its plateau at every corner. The drop
against 1.4 V is the units' output conductance over 0.8 V or more of drain
voltage, and is not lost headroom.

## 3. IDAC Matching

The unit is unchanged from the first cut at 0.5 x 12 um, 6 um2 a unit.
`study/idac_sigma.sp` runs 200 mismatched parts of the schematic IDAC at
tt, each in its own run as the sign-off runs a sample, with the kit's
mismatch models and seeds 1 to 200. The IDAC at code 63 drives 0.6 V, and
one more unit stands beside it on the same gate. The figures of the
study run of commit 6c2e85d are listed below.

| Figure | Value |
|---|---|
| Parts | 200 |
| Mean full scale | 41.09 uA, 40.70 to 41.49 uA |
| Sigma of the full scale | 0.127 uA, 0.276 LSB of 0.46 uA |
| Mean of one unit | 0.475 uA |
| Sigma of one unit, the diode's error included | 0.0062 uA, 1.30 % |

Scaled by Pelgrom's law, a unit of its own sigma s and a diode of 32
units give a full scale whose sigma is s (87 + 87^2 / 32)^0.5 unit
currents, 87^0.5 s from the units and 87 s / 32^0.5 from the common diode
error. The lone unit carries s (1 + 1/32)^0.5, so its 1.30 % leaves
s = 1.28 %, and the full scale should spread by 0.231 of a unit current.
The run gives 0.127 / 0.475 = 0.268 of its mean unit current, 16 % above
the hand figure. In the nominal LSB of 0.46 uA the spread is 0.276 LSB,
under the limit of row 4 (0.3333 LSB) but over the sizing target of
0.26 LSB, which was set to leave room for the spread of a 40-sample
estimate. The base of 24 units, which the trim step needs (section 1),
adds four units to the full scale. The idac bench of row 4 is not built
yet, so the row is open.

## 4. Carrier at Key-On and Supply Current

`study/carrier.sp` runs the extracted top with the loop at the code
nearest 915 MHz, found by bisection over the codes. It then keys the
carrier on after 20 ns with `en` low and measures the mean supply current
over the last 20 periods, iref counted. The band time runs from `en` at
vdd/2 to the start of the first period after which every period lies
within 902 to 928 MHz. The step is the frequency of the trimmed code less
that of the code below it. The carrier moves with temperature and
supply at a fixed code, so the code must be trimmed at the temperature
and supply of use. After power-up the IDAC's bias is charged by iref
alone, and `en` must stay low until the bias has settled. That settling
time is not characterised. The study run of commit 6c2e85d, on the
extraction of its sign-off run, gave the figures below.

| Corner | Code | f at the trim (MHz) | Step to the code below (MHz) | f settled after key-on (MHz) | First period (MHz) | Band time (ns) | Supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 919.1 | 10.1 | 926.9 | 1014.6 | 3.99 | 160.5 |
| ss_cold | 48 | 918.4 | 10.1 | 911.4 | 1005.9 | 4.06 | 177.3 |
| ff_hot | 4 | 922.8 | 22.6 | 921.4 | 951.3 | 3.14 | 149.8 |
| sf | 30 | 919.5 | 10.4 | 923.7 | 1028.4 | 3.96 | 157.2 |
| fs | 19 | 914.6 | 11.1 | 921.8 | 977.2 | 3.06 | 159.9 |

The step is largest at ff_hot, where the trimmed code is low and one LSB
is the largest share of the tail current, and stays 3.4 MHz under the
26 MHz of row T. The ook bench will judge the step and the band time as
rows later, and the step stands in `signoff/pending` with these figures
until then. The first period after key-on runs fast, and the carrier
enters the band within about 4 ns at every corner.

The supply current at tt, 160.5 uA at 926.9 MHz, stands beside row 1 as
the probe of what row 2 (at most 330 uA) pays. The loop's Cp across its
terminals draws almost no current, so the figure also lies under the
210 uA of the stretch row. The supply bench of row 2 is not built yet.

## 5. Layout

The ring is drawn in one row of 48.0 x 16.6 um: NAND, stage 2, stage 3
and the tail mirror from west to east, with the reservoir and the steering
device in an n-well island under the mirror. The three stages are painted
by `layout/pill_ring.tcl` rather than placed from the kit's generator,
which puts a poly contact on every finger at alternate ends. Each stage
has as many nfet as pfet fingers, and its poly runs straight from the
nfet row through a shared gate row into the pfet row. A stage's fingers
are joined by a poly bar in the gate row with a contact over each finger,
driven at the stage's west end. Drains cross the gate row on metal1 and
meet on a band at the foot of the pfet row. Sources carry two contact
strips under one strip of metal1 and leave for the rails, and the
stage-2 switch's sources for the tail strap. The NAND is drawn as two
units of gates en fb fb en, with each series node a bare diffusion, the
fb gates joined in the gate row and the en gates under the nfet row. The
pins of tx and fb are on metal3 over stage 3 and over the NAND, where
the loop lands.

The IDAC is an array of 32 rows of 4 unit cells, a dummy row at the top
and bottom included, so that the gates of a column form one poly plate,
with a dummy device at each side and a closed p+ guard ring on vss. The
groups of units are placed in row pairs spread evenly about the centre of
the array (`layout/idac_plan.tcl`). The IDAC measures 53.5 x 32.2 um. The
top cell stacks the ring above the IDAC, joins the tail diode to the IDAC
output with a short metal3 wire, and carries the supply straps and every
port.

## 6. Sign-Off Results

The table below holds the figures of the whole sign-off run of commit
6c2e85d on a clean clone. Every figure is measured on the netlist that
Magic extracted with resistance and capacitance, with the loop model of
section 1 attached. The extraction is one of the two netlists that
`signoff extract` writes of a layout (section 7.4).

| Row | Figure | tt | ss_cold | ff_hot | sf | fs | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | f at code 0 (MHz) | 539.4 | 389.8 | 841.0 | 497.7 | 597.2 | at most 915 | met |
| 1 | f at code 63 (MHz) | 1371.3 | 1032.1 | 1878.7 | 1277.3 | 1481.9 | at least 915 | met |
| 6 | worst model error (%) | +2.57 | +6.25 | -1.48 | +2.48 | +1.79 | within 10 | met |
| 5 | area of pill_uplink (um2) | | | | | | at most 3000 | 2632.6, met |

Row 1 under mismatch is judged on 20 fixed-seed samples at its binding
corner each, as listed below.

| Row | Corner and code | Mean (MHz) | Sigma (MHz) | Judged figure (MHz) | Limit | Status |
|---|---|---|---|---|---|---|
| tune_high_mismatch | ss_cold, code 63 | 1033.4 | 23.92 | 961.6, mean less 3 sigma | at least 915 | met |
| tune_low_mismatch | ff_hot, code 0 | 837.8 | 17.92 | 891.6, mean plus 3 sigma | at most 915 | met |

The margins are 46.6 MHz above and 23.4 MHz below 915 MHz. Both faults
of the tail width are caught, tail_width_tune by tune_high at 638.8 MHz
(ss_cold) and tail_width_model by model_error at +82.2 % (ss_cold).

At 1.05 V (the stretch rows of the low-battery target) code 0 stays below
915 MHz at every corner, at most 729.2 MHz at ff_hot. Code 63 reaches only
626.7 MHz at ss_cold and 894.2 MHz at sf, and meets 915 MHz at tt, ff_hot
and fs. lowbat_tune_high is a stretch row and is printed as missed.

## 7. Cost of the Extracted Top

The extracted top is what every sign-off bench simulates, so its cost per
simulated nanosecond sets the length of CI. The extraction of the second
cut (commit 7042305) held 212 devices and 4174 resistors. vss alone had
2318 resistors, 699 of them above 1 Mohm, vdd had 904, pbias 311 and iref
167. The redrawn ring's extraction in the sign-off run of commit c56ce5f
holds 222 devices and 5355 resistors. The sections below were measured
on the second cut.

### 7.1 Cause

Magic extracts each net as a network with a node on every layer at every
contact cut. It also takes the substrate as one conductor whose contacts,
every substrate cut of a tap and the body of every n-channel device, are
chained in order of x, so the body of an IDAC switch near the bottom edge
is joined to a tap cut of the ring's vss rail 30 um above it. The
continuous contact rows of the IDAC guard ring, of the two ring rails and
under the vss bridge therefore tie the vss metal to that chain at several
hundred points; Magic writes 6656 resistors for vss. The sign-off tool
then reduces each net to the device terminals. Where a reduced node sat
among rungs of that kind, its elimination links distant terminals to each
other, which gives the dense vss network and its resistors of up to
about 1e13 ohm. The n-well and vdd behave alike.

### 7.2 Redraw Attempts

The redraws below were tried on scratch copies of layout/pill_idac.tcl and
layout/pill_ring.tcl, extracted with `signoff extract`, and are not
committed. The counts are those of pill_uplink.

| Variant | vss | vdd | All nets |
|---|---|---|---|
| This commit | 2318 | 904 | 4174 |
| IDAC vss straps as a tree, dummy columns contacted at their middle | 1900 | 904 | 3756 |
| Tap cuts in groups of two every 10 um, guard ring and both rails | 1253 | 390 | 2595 |
| Both of the above | 952 | 390 | 2294 |
| Rail tap cuts and rail vias in groups every 3 um | 2163 | 682 | 3797 |
| vss bridge cut to a 2 um neck at the middle | 3482 | 904 | 5338 |

The count does not fall steadily with the number of cuts or joints: the
reduction keeps or drops nodes by how densely they link terminals, so a
narrower bridge or sparser cuts in one place often gave more resistors.
Only tap cuts grouped 6 um apart or more lowered it in every variant
tried. The third and fourth variants raise real resistance: the body
terminals of vss sit on average 496 ohm from the port instead of 272 ohm,
those of vdd 208 ohm instead of 86 ohm, and the shorted dummies' own source
and drain 98 ohm instead of 5 ohm. The current-carrying terminals moved by less than
1.5 ohm of about 200 ohm. The redraw was therefore not taken, since the
guard ring and the rails are drawn to tie the substrate and the well.

The runs below were made by `tclsh study/speed.tcl` on the frozen tune
transient at ss_cold and code 63 (study/speed.sp). Each pair ran at the
same time on two cores, in three rounds that swapped the cores, and the
table gives the mean ngspice CPU time. The first pair is the `make speed`
run of commit fec5d48, made on cores 0 and 1 while nothing else simulated
and under the sign-off's start-up. The other two pairs come from scratch
copies that are not committed. They ran earlier, without the kit's
compatibility mode, as three studies at once with up to eight ngspice runs
on an 8-core machine, and were not run again. The factor time of one
netlist moved by a factor of 2 between runs with the same time points, so
only the means are compared, and only within a pair.

| Pair | Before (s) | After (s) | Ratio |
|---|---|---|---|
| Commit 66802c0 against this commit (`make speed`, commit fec5d48) | 22.60 | 23.20 | 0.97 |
| Commit 66802c0 against commit a1970f3 (`make speed`, commit a1970f3) | 29.62 | 30.59 | 0.97 |
| Each commit's own code 63 tune transient, 66802c0 against a1970f3 (`make speed`, commit a1970f3) | 29.28 | 7.13 | 4.10 |
| This commit against the redraw with both changes above | 104.16 | 79.25 | 1.31 |
| This commit against a probe with vss, vdd, iref and the IDAC's inner nets each merged into one node | 109.30 | 45.85 | 2.38 |

On quiet cores this commit runs the frozen transient 3 % slower than
commit 66802c0, with 3792 accepted time points against 3979. The `make
speed` run of commit a1970f3 was made on cores 0 and 1 while nothing else
simulated, and gave the same ratio on the frozen transient, with all its
times longer than in the run of commit fec5d48. Its last pair times what
the sign-off runs: the code 63 pass of commit 66802c0's own tune bench at
ss_cold, 70 ns with 3757 accepted time points at 861.658 MHz, against the
tune_high bench of commit a1970f3, whose short window (section 7.4) ends
the run after 864 time points at 939.912 MHz. That is 4.10 times less
CPU, all of it from the window. The earlier
run of the same pair, in an earlier session and under load, gave 98.25 s
against 106.40 s, a ratio of 1.08 the other way, so the difference of the
two netlists is smaller than what load moves. The probe is no design. It
also merges the ring's own supply, whose resistance the design keeps, and
runs the ring at 977.5 MHz instead of 941.4 MHz. Even so it was only 2.4
times faster than this commit in its own pair. The devices and the ring's
own nets set the rest. A redraw of the static nets alone cannot make the
tune transient 3 times faster than on commit 66802c0.

The CI-time repair tried again on the IDAC, where most of the vss
terminals lie. A probe on the extracted top of commit 7042305 merged only
the vss nodes of the IDAC's part into the port, and kept the ring's vss as
drawn. The IDAC's vss alone then costs half of the run, as the pair below
shows, while f at code 63 moves by 0.06 %, since the ring's own supply is
untouched. The redraws below then tried to make the IDAC's vss extract as
few segments without raising the resistance of any terminal that carries
current. They ran on scratch copies of layout/pill_idac.tcl of commit
7042305, extracted with `signoff extract`, and are not committed. The
resistance is that of `speed::resistance` (study/speed.tcl) from the vss
port to the sources and drains on vss of every device whose terminals are
not all on vss, 118 of them.

| Variant of the IDAC | IDAC vss resistors | pill_uplink vss resistors | pill_uplink all resistors | Worst and mean terminal resistance (ohm) |
|---|---|---|---|---|
| Commit 7042305 | 1051 | 2318 | 4174 | 233.51, 197.30 |
| Dummy columns contacted to li only and tied at their top, row ends on a metal1 rail over the contact strip | 614 | 2083 | 3939 | 233.85, 197.36 |
| As above, the rail at the array side 0.53 um wide, the dummy strips tied at top and bottom | 614 | 2074 | 3930 | 232.22, 197.15 |
| As above, the dummy strips also tied at their middle | 799 | 2585 | 4441 | 232.21, 197.15 |
| The first variant with its row-end rails doubled on metal2, a via at every row | 988 | 2815 | 4671 | 232.74, 197.20 |
| The first variant with one metal1 plate over the whole dummy column | 1348 | 3726 | 5582 | 231.69, 196.87 |

Every variant kept the body terminals at 4530.7 to 4530.8 ohm worst and
275.3 ohm mean, as drawn. A wider conductor or a second layer joined at
every row gave more resistors, not fewer, most likely because the
reduction then keeps a mesh of nodes that each link many terminals. The
pairs below ran the tune_high
deck that the sign-off wrote at ss_cold on commit 7042305, with its window
of 10 settling and 20 measured periods and the nominal models, each run on
one core with the project's start-up file. They are scratch runs, made
while other runs of this work shared the machine, so a ratio holds only
within its pair.

| Pair, each at the same time on two cores | Before, analysis (s) | After, analysis (s) | Ratio | f at code 63 (MHz) |
|---|---|---|---|---|
| Commit 7042305 against the probe with the IDAC's vss merged | 9.74 | 4.35 | 2.24 | 939.868, 940.437 |
| Commit 7042305 against the first variant | 12.29 | 9.62 | 1.28 | 939.868, 939.846 |
| Commit 7042305 against the second variant, two pairs at once on four cores | 11.63 | 11.54 | 1.01 | 939.868, 939.936 |

The second variant has the fewest resistors with no terminal further
from the port, yet it ran no faster in its two pairs, and the factor time
of KLU did not follow the resistor count. The first variant's one pair
ran beside a background sign-off run and was not repeated. No redraw was
taken. The cause stays where section 7.1 puts it: about 120 vss terminals
of the IDAC sit on one connected conductor, and the reduction writes any
drawing of it as a dense network that only merging would remove. The
open item brelo:layout:static-nets holds it. The speed of the tune
transient comes from its window instead (section 7.4).

### 7.3 Fewer Stripes

Wider stripes of the same gate area would cut the IDAC's 124 unit
devices, but the kit's narrow-width effect at W = 0.5 um is strong at this
low overdrive. study/stripes.sp (`make study`) sets the drawn units
against stripes of the same area, with the results below.

| Corner | Unit current (uA) | Diode as 2 strings of 2 um: unit current shift | 4 base units as one 2 um stripe: current shift |
|---|---|---|---|
| tt | 0.486 | -14.3 % | +17.9 % |
| ss_cold | 0.481 | -23.4 % | +31.5 % |
| ff_hot | 0.494 | -5.3 % | +6.4 % |
| sf | 0.487 | -11.6 % | +14.5 % |
| fs | 0.485 | -17.0 % | +21.3 % |

A wider diode would change the LSB, and a wider base stripe the current at
code 0, each by a different amount at every corner, which no iref or B can
take back. The diode and the base keep the unit's width, so the predicted
change of the row 4 sigma is none. The diode strings cannot be drawn as
single devices either, because the kit's nfet_01v8_lvt model ends at
L = 20.2 um and a string is 48 um long.

### 7.4 Solver Tolerance and the Tune Window

The tune deck that the sign-off run of commit e3e0293 wrote for ss_cold
was run again at code 63 alone, on the extracted top with the loop model,
with the options and start-ups listed below. The five runs went one after
another on core 7 of the machine that made the `make speed` run of
section 7.2, with ngspice's `rusage all` at the end of each, while the
unit tests and a study ran on up to six of the other cores. The analysis
times compare within the table only.

| Start-up of ngspice | Options | f at code 63 (MHz) | Against reltol=1e-5 | Analysis time (s) | Accepted time points |
|---|---|---|---|---|---|
| benches/spiceinit, as the sign-off's | defaults, KLU | 939.703 | -0.03 % | 10.20 | 1870 |
| The same | reltol=1e-4 | 940.325 | +0.03 % | 19.89 | 3916 |
| The same | reltol=1e-5 | 940.012 | | 78.28 | 16465 |
| The same | method=gear | 935.916 | -0.44 % | 9.10 | 1837 |
| None | defaults, KLU | 941.417 | +0.15 % | 9.20 | 1879 |

The defaults lie within 0.03 % of the run at reltol=1e-5 and take an
eighth of its time, so the sign-off keeps them. Without the kit's
compatibility mode the same deck reads 0.18 % higher, about half the
3.8 MHz margin of tune_high_mismatch, which is why every study now starts
from benches/spiceinit.

The default row reads 939.703 MHz, where the review read 939.868 MHz from
the same commit. The difference is the extraction, not the machine.
`signoff extract` of one layout writes one of two netlists from run to
run, because Magic's own extraction file of the same GDS differs between
runs in its coupling capacitors and in the terminals that the device
bodies join. Six extractions in a row on commit fec5d48 gave the two
netlists four times and twice. The sign-off run of commit e3e0293 that
wrote this deck and the `.ci/run` of commit fec5d48 below ran on one
netlist each, and their figures are listed below.

| Figure | Sign-off run of commit e3e0293 | `.ci/run` of commit fec5d48 | Difference |
|---|---|---|---|
| f at code 0, tt (MHz) | 554.695 | 548.678 | 1.1 % |
| f at code 63, ss_cold (MHz) | 939.703 | 939.868 | 0.02 % |
| tune_low, worst, ff_hot (MHz) | 819.421 | 819.367 | 0.01 % |
| tune_high_mismatch, mean less 3 sigma (MHz) | 918.906 | 918.786 | 0.01 % |
| tune_low_mismatch, mean plus 3 sigma (MHz) | 857.930 | 858.992 | 0.12 % |
| lowbat_tune_low, ff_hot at 1.05 V (MHz) | 719.426 | 720.086 | 0.09 % |

The binding figures move by 0.17 MHz or less at code 63, against the
3.8 MHz margin of tune_high_mismatch, but f at code 0 moves by 1.1 % at
tt. A study on the extracted top therefore names the commit of its run,
and two studies are compared only on one extraction. The open item
brelo:tool:extract-repeat holds this.

Earlier runs tried a looser tolerance on the tune body at the ten corner
points, each run once, before the start-up file existed and without the
kit's compatibility mode. They were not run again. `reltol=0.002` halved
the time points but moved f(code 0) by 3.1 % at fs and 1.2 V, 1.9 % at tt
and 1.2 V and 1.1 % at ff_hot and 1.05 V, and `reltol=0.003` moved f at
ss_cold and code 63 by -0.22 %. No option stays within 0.2 %, so the
sign-off keeps ngspice's defaults with KLU.

The bench stops at the last crossing of its window instead of at 70 ns.
It pauses after a count of time points predicted from the last period,
counts the new crossings and resumes, so the time steps are those of the
full run. Both bodies gave the same f at code 0 and code 63 at all ten
points, with 0.63 times the Newton iterations.

At code 0 the window stays at 10 settling and 20 measured periods. The
waveforms behind this come from runs made before the start-up file, and
were not run again: every window that ends before the 31st rising
crossing moved f(code 0) by at least 0.12 % at one point or more, because
single periods at code 0 and 1.2 V scatter by 0.25 to 1.6 % rms. At code
63 the periods settle within a few cycles of key-on and scatter little,
so the code 63 pass now settles 8 periods and measures 5, crossings 9 to
14, and stops at about half the simulated time. study/tune_window.sp runs
the code 63 pass to 70 ns at each corner and supply and reads both
windows from the same run, so the two share every time step, and
study/tune_window_samples.sp does the same on the 20 parts of
tune_high_mismatch. The table below is the study run of commit a1970f3,
its two study lines of `make study` run alone, one run after another on
one core each, beside other runs of this work. Commit a1970f3 leaves the
layout of commit 7042305 as it was.

| Corner | f, crossings 11 to 31 (MHz) | f, crossings 9 to 14 (MHz) | Change | Same at 1.05 V (MHz) | Change at 1.05 V |
|---|---|---|---|---|---|
| tt | 1295.43 | 1294.63 | -0.062 % | 853.151, 853.293 | +0.017 % |
| ss_cold | 939.868 | 940.034 | +0.018 % | 480.769, 480.769 | 0.000 % |
| ff_hot | 1742.82 | 1741.88 | -0.054 % | 1345.86, 1346.66 | +0.059 % |
| sf | 1160.18 | 1160.12 | -0.005 % | 688.907, 688.843 | -0.009 % |
| fs | 1386.09 | 1385.63 | -0.034 % | 945.955, 946.182 | +0.024 % |

On the 20 parts at ss_cold the short window reads a mean of 938.261 MHz
and a sigma of 6.467 MHz against 938.286 and 6.500 MHz, so
tune_high_mismatch, the mean less 3 sigma, moves from 918.786 to
918.860 MHz (+0.008 %). No part moved by more than 0.041 %.

The change stays within 0.1 % at every point, against the 0.1 % that the
CI-time repair allows and the 0.5 % that it allows any tune figure.
Shorter windows were read from a scratch run of the same decks on the
other of the two netlists that `signoff extract` writes (see above): crossings 9 to 14 moved
by at most 0.053 %, 8 to 13 by at most 0.083 % and 7 to 12 by 0.109 % at
ff_hot, so 8 settling periods and 5 measured ones are the fewest that
keep 0.1 % with a margin for that extraction's spread. tests/tune.test
holds the windows: 12 crossings read 0 at code 0 and 10 crossings at
code 63, one short of two periods after settling, and 13 and 11 give the
frequency.

## 8. Extraction Loss of the Ring

### 8.1 Study

`make loss` (study/loss.tcl) takes the tune deck and the extracted top
that the last sign-off run wrote for ss_cold, runs code 63 alone on it
and on edited copies of its netlist, and runs the same deck on the
fingered schematic. The copies short every wiring resistor, or those of
one net, to 1 milliohm, remove every capacitor with a terminal on one
net, or give the extracted fingers the schematic's junction areas. The
study holds its own extracted row to the figure that the sign-off printed,
so every row is on that run's extraction. Its netlist editing is held by
tests/loss.test. Removing the capacitance of vdd or vss also removes the
signal nets' capacitance to that supply, so those rows overlap the others.

### 8.2 Where the Frequency Goes

The table below sets the study on the sign-off run of commit cbe2e29, the
second cut, beside the study on the sign-off run of commit c56ce5f, the
redrawn ring at LSB 0.46 uA. Each change is against the extracted top of
its own run. The redraw's NAND has no wire on its series nodes, so the
rows of xring_nand_x have no counterpart.

| Netlist | Second cut (MHz) | Change | Redraw (MHz) | Change |
|---|---|---|---|---|
| Fingered schematic | 1175.46 | +25.1 % | 1143.63 | +21.6 % |
| Extracted top | 939.912 | | 940.638 | |
| Every wiring resistor shorted | 1027.19 | +9.29 % | 1024.91 | +8.96 % |
| Resistors of tx shorted | 946.224 | +0.67 % | 945.879 | +0.56 % |
| Resistors of fb shorted | 955.214 | +1.63 % | 948.327 | +0.82 % |
| Resistors of en shorted | 939.910 | 0.00 % | 940.607 | 0.00 % |
| Resistors of n1 shorted | 950.033 | +1.08 % | 949.126 | +0.90 % |
| Resistors of n2 shorted | 947.208 | +0.78 % | 951.769 | +1.18 % |
| Resistors of the NAND's series node shorted | 940.508 | +0.06 % | | |
| Resistors of the tail node shorted | 947.521 | +0.81 % | 947.289 | +0.71 % |
| Resistors of pbias shorted | 939.212 | -0.07 % | 939.775 | -0.09 % |
| Resistors of vdd shorted | 959.085 | +2.04 % | 962.845 | +2.36 % |
| Resistors of vss shorted | 955.422 | +1.65 % | 956.393 | +1.68 % |
| Capacitance of tx removed | 967.959 | +2.98 % | 960.255 | +2.09 % |
| Capacitance of fb removed | 949.272 | +1.00 % | 948.415 | +0.83 % |
| Capacitance of en removed | 942.004 | +0.22 % | 942.123 | +0.16 % |
| Capacitance of n1 removed | 981.140 | +4.39 % | 977.996 | +3.97 % |
| Capacitance of n2 removed | 1015.45 | +8.04 % | 1006.85 | +7.04 % |
| Capacitance of the NAND's series node removed | 943.331 | +0.36 % | | |
| Capacitance of the tail node removed | 954.199 | +1.52 % | 953.265 | +1.34 % |
| Capacitance of pbias removed | 939.841 | -0.01 % | 940.405 | -0.02 % |
| Capacitance of vdd removed | 972.013 | +3.42 % | 965.961 | +2.69 % |
| Capacitance of vss removed | 968.472 | +3.04 % | 963.327 | +2.41 % |
| Schematic junction areas | 939.517 | -0.04 % | 940.596 | 0.00 % |

The extracted top lost 20.0 % to the fingered schematic on the second cut
and 17.7 % on the redraw, against the ring layout's target of 10 %. On
the present point, with the stated loop and the 22-finger tail, it loses
17.9 % (1032.1 against 1256.5 MHz, `make loss` on the sign-off run of
commit 6c2e85d).
The junction areas already agree, so the loss lies in the wiring. The
wiring capacitance of the ring nets is listed below, summed from the
capacitors of the two runs' extracted tops.

| Net | Second cut (fF) | Redraw (fF) |
|---|---|---|
| n2 | 7.26 | 5.94 |
| n1 | 5.97 | 4.96 |
| tx | 7.81 | 4.40 |
| fb | 2.18 | 1.66 |
| NAND series node | 2.19 | 0 |

Capacitance on n2 costs most, about 11 MHz a femtofarad, because the
rise of n2 through the starved stage 2 sets most of the period at code
63. A capacitance-only extraction of the ring at step 8 of section 8.3,
cut at the wire between the stages, put 3.3 fF of n2 in the gate bar of
stage 3 with the tx drains that cross it and 2.6 fF on the stage-2
drains. The resistance that remains sits mostly in
the device terminals, where Magic puts about 50 to 100 ohm between each
source or drain and its contact strips and takes each gate at the middle
of its finger, so the supplies still cost 2.4 % and 1.7 %.

### 8.3 Layout Changes Tried

Each change below was drawn on a scratch copy of the layout, extracted
by `signoff extract` and run at ss_cold and code 63 through the study
runner on the extracted top and on the fingered schematic, one after the
other on one machine. The steps are cumulative unless the table says
otherwise, the LSB is 0.47 uA until the last row, and the copies between
commits cbe2e29 and c56ce5f are not committed. Each figure lies on the
extraction of its own step, which is one of the two netlists that
`signoff extract` writes (section 7.4).

| Step | Change | Extracted (MHz) | Schematic (MHz) | Loss |
|---|---|---|---|---|
| 0 | Second cut, commit cbe2e29 | 940.0 | 1175.5 | 20.0 % |
| 1 | tx pin over stage 3, the metal3 run to the west edge removed | 945.8 | 1175.5 | 19.5 % |
| 2 | Generator's gate contacts turned off on stages 2 and 3 | 945.4 | 1175.5 | 19.6 % |
| 3 | Source metal1 over the whole finger, tried on step 1 and not kept | 934.4 | 1175.5 | 20.5 % |
| 4 | Stages 2 and 3 painted with straight poly, pfets of 8 and 6 um fingers | 948.3 | 1179.2 | 19.6 % |
| 5 | Fingers of 1.5 um (nfets), 4 um (stage-2 pfets) and 3 um (stage-3 pfets), aproned ends | 945.6 | 1160.4 | 18.5 % |
| 6 | Two contact strips on every source, no aprons | 950.0 | 1161.0 | 18.2 % |
| 7 | NAND painted with straight poly, fb pin over the NAND, bare series nodes | 944.3 | 1150.7 | 17.9 % |
| 8 | Gate bars carried past the last finger and source metal1 wide over both strips, for the rules | 940.9 | 1150.7 | 18.2 % |
| 9 | One strip of metal1 on each source | 945.1 | 1150.7 | 17.9 % |
| 10 | Source metal1 over 35 % or 80 % of the finger instead of 60 %, tried and not kept | 939.0, 943.8 | 1150.7 | |
| 11 | Drain metal1 over 10 % or 45 % of the finger instead of 25 %, tried and not kept | 945.4, 942.7 | 1150.7 | |
| 12 | LSB 0.46 uA and iref 0.92 uA (section 8.4), commit c56ce5f | 940.6 | 1143.6 | 17.7 % |

Step 2 changed nothing, because the generator forces contacts at
alternate ends on every multi-finger device with a gate under 0.26 um.
Step 4 took 3 fF off n2 and 4 fF off tx, but the study on its netlist
rose from 87 to 120 MHz behind the resistors: Magic takes the gate of a
tall finger fed from one end at its middle, so 8 um pfets see about
1.4 kohm of poly. Step 5 cut the fingers back and gave that up. Step 6
took the source terminals of the stage-2 and stage-3 nfets from about 72
to 60 ohm from the vss port. Step 7 took fb from
3.03 fF to 1.67 fF and n1 from 6.11 fF to 4.97 fF, but the nfets of 2
and 1.5 um made the schematic itself slower, so the extracted top gained
nothing. Metal1 beside the gates adds to their fringe capacitance, which
step 9 recovered.

Every change that removed capacitance moved resistance the other way or
slowed the schematic with it, and no drawing tried put the extracted top
within 10 % of its fingered schematic. The best figure is the 17.7 % of
step 12, and brelo:layout:extraction-loss holds the target open with the
17.9 % of the present point.
The remaining capacitance on n2 and n1 is set by the gate bars and the
drains of the stages, and the remaining resistance by Magic's device
terminals, so a further gain would need fewer, larger fingers with their
gates contacted at both ends, which the gate row cannot reach without
more wire on n1 and n2.

### 8.4 Trade

The trade below was made with the loop's Cp split into halves to vss, at
the second cut's B of 20 and K of 3, and section 1 replaces its
currents. The redraw gained the ring 0.1 % at code 63 and ss_cold and cut the
wiring it switches every period. Its faster unstarved stages raised
f(code 0) at ff_hot from 819.4 to 835.2 MHz at LSB 0.47 uA, so the code
nearest 915 MHz there fell from 4 to 3 and the step below it rose to
25.8 MHz, 0.2 MHz inside row T. At LSB 0.465 uA the code nearest 915 MHz
at ff_hot settled at 901.5 MHz after key-on, outside the band for the
whole window. The step depends on the LSB times K alone, and B must fill
rows of four units, so the LSB came down to 0.46 uA with iref at 0.92 uA
and B and K kept. The figures of the two cuts are listed below. The
supply currents come from the carrier study at tt of commits cbe2e29 and
c56ce5f, run on one machine on the same day. For the second cut, f at
code 63 is that of the study of section 8.2, tune_high_mismatch that of
`signoff sim` of the tune_high bench on commit cbe2e29 on the same day,
and the code 0 figures those of the `.ci/run` of commit fec5d48, whose
layout and code 0 pass commit cbe2e29 keeps. For the redraw at LSB
0.46 uA they are those of the sign-off run of section 8.2.

| Figure | Second cut, LSB 0.47 uA | Redraw, LSB 0.47 uA | Redraw, LSB 0.46 uA |
|---|---|---|---|
| f at code 63, ss_cold (MHz) | 939.9 | 945.1 | 940.6 |
| tune_high_mismatch, mean less 3 sigma (MHz) | 918.9 | 922.0 | 916.8 |
| f at code 0, ff_hot (MHz) | 819.4 | 835.2 | 825.6 |
| tune_low_mismatch, mean plus 3 sigma (MHz) | 859.0 | 870.6 | 860.3 |
| Step below the trimmed code, ff_hot (MHz) | 24.1 | 25.8 | 24.9 |
| Supply current at the trimmed code, tt (uA) | 300.8 at 919.7 MHz | 294.7 at 920.2 MHz | 290.5 at 911.9 MHz |

The figures of the middle column come from a sign-off run and a carrier
study of a scratch copy at step 9 with the LSB of the second cut, made
on the same machine before the LSB was changed. The supply current at tt
falls by 3.4 %, or about 2.6 % at one carrier frequency. tune_high_mismatch
keeps a margin of 1.8 MHz, less than the 3.9 MHz of the second cut, and
the step at ff_hot stays 1.1 MHz inside row T.
