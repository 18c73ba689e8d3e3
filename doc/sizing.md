# brelo size ro

`brelo size ro -target pill_uplink` sizes the starved ring and its IDAC
from the device tables of `brelo char`. It fits a delay model of the ring
to schematic runs of the committed design point, back-annotates the wiring
of the drawn layout's extracted top, searches a grid of sizes for the
least supply current that meets the sizer's constraints, and writes the
chosen point and a prediction of every corner and code. The predict bench
of row 6 holds that prediction to the extracted top in every sign-off
run.

The figures below come from the `.ci/run` of commit 065a082 on a clean
clone, unless a row or sentence names another run. The extracted top of a
run is one of the two netlists that `signoff extract` writes of one layout
(brelo:tool:extract-repeat), so figures on the extracted top belong to
their own run.

## 1. Delay Model

The period is the sum of six edge delays and one starved term. Every
unstarved edge is C V / (2 I), with C the switched capacitance of the
node and I the mean of the driving fingers' currents at the two Hodges
points (gate at V and drain at V/2, gate at V/2 and drain at V). The
capacitances are means over the swing of the tables' gate and drain
capacitance of each finger, so the shared junctions of a drawn finger are
counted once. The edges are listed below.

| Edge | Driven by | Node capacitance |
|---|---|---|
| n1 falls | NAND pull-downs, a stack of two, so half the current | NAND drains, stage-2 gates, wiring of n1 |
| n1 rises | NAND fb pull-ups | as above |
| n2 falls | stage-2 nfets | stage-2 drains, stage-3 gates, wiring of n2 |
| n2 rises, tail on | stage-2 switch with its source at vdd | as above |
| tx falls | stage-3 nfets | stage-3 drains, both Cp halves of the loop, NAND fb gates, wiring of tx and fb |
| tx rises | stage-3 pfets | as above |

The starved term is C_n2 V_trip / I_tail. While n2 rises through stage
3's switching point M, the reservoir holds the tail node at the level
V_trip at which the stage-2 switch, with its gate at 0 V and its drain at
M, passes what the tail gives. C_n2 V_trip is then the charge that the
tail refills each period. M is where the stage-3 devices carry equal
current in the tables. I_tail is K (B + code) LSB corrected for the
tail's drain voltage. The diode's gate voltage is solved from its table
at the IDAC current, and the tail's current is read at that gate voltage
with its drain V - V_trip below its source. The switch's current rises
and the tail's falls as V_trip rises, so one level carries both, and it
is found by bisection. Where the switch is weak the level climbs towards
the supply, the tail leaves saturation and its current falls below K I.
The mirror's 8 um fingers lie past the tables' widest finger of 5 um, and
are read from the 5 um finger per um.

Each corner has two coefficients, one on the sum of the unstarved edges
and one on the starved term. With the tail term the model never predicts a
ring faster than the one with its tail fully on, whatever the code. The
wiring adds an Elmore term, 2 ln 2 R C a net, with the driver-to-load
resistance of the net and its downstream capacitance.

## 2. Fit

The fit runs `study/ring_fit.sp` through the study runner on the
committed schematic at codes 0, 32 and 63 at every corner of the target,
with the frequency body of the predict bench. The coefficients are fitted
per corner by least squares on the relative error of the period, with no
wiring in the model, and they are written to
`build/pill_uplink/search/model.tsv`. The fit of the run is listed below.

| Corner | Edge coefficient | Tail coefficient | Error at code 0 | Error at code 32 | Error at code 63 |
|---|---|---|---|---|---|
| tt | 0.2955 | 0.9816 | +0.90 % | -2.09 % | +1.33 % |
| ss_cold | 0.3420 | 0.9426 | +1.53 % | -3.50 % | +2.38 % |
| ff_hot | 0.3125 | 0.9960 | +0.70 % | -1.68 % | +1.07 % |
| sf | 0.3168 | 0.8358 | +0.56 % | -1.35 % | +0.85 % |
| fs | 0.3294 | 1.0854 | +1.05 % | -2.47 % | +1.62 % |

The largest error, 3.50 %, with 3 % for extraction gives the margin m of
6.50 %. Two other forms were tried during this work on the schematic runs
of the same design point, in scratch scripts that are not kept. One pair
of coefficients for all five corners left errors of up to 9.7 %, which
followed the process and temperature, with the slow corners slower than
the tables' currents say and the skewed corners split by the pull-up's
share. A starved term of C_n2 V/2 over the uncorrected tail current left
21 % at ss_cold and code 0.

## 3. Back-Annotation and Row 6

Where `build/extracted/pill_uplink.spice` exists, which `make size`
writes with `signoff extract` first, the wiring estimate (0.25 fF a
device terminal, no resistance) is replaced by the extracted top's
wiring. `lib/brelo/parasitics.tcl` sums every wiring capacitor with a
terminal on a net and solves the net's resistor network between the
drivers' diffusion terminals and the loads' gates, or the port. The
wiring of the run is listed below.

| Net | Wiring capacitance (fF) | Resistance (ohm) | Between |
|---|---|---|---|
| n1 | 4.96 | 143.7 | NAND drains and stage-2 gates |
| n2 | 5.94 | 131.3 | stage-2 drains and stage-3 gates |
| tx | 4.40 | 20.4 | stage-3 drains and the tx port |
| fb | 1.66 | 184.4 | the fb port and the NAND gates |

The predict bench (`benches/predict.sp`) runs codes 0, 16, 32, 48 and 63
at every corner on the extracted top, and `benches/predict_post.tcl`
prints 100 (f_pred - f_sim) / f_sim for each code. Row 6 holds every one
within 10 %. The run's errors are listed below.

| Corner | Least error | Greatest error | Code of the greatest |
|---|---|---|---|
| tt | +0.98 % | +7.59 % | 63 |
| ss_cold | +0.20 % | +9.64 % | 63 |
| ff_hot | -0.53 % | +5.49 % | 63 |
| sf | +1.55 % | +7.25 % | 63 |
| fs | +0.46 % | +8.32 % | 63 |

Row 1, as the same run measured it on the extracted top, is set beside
the prediction below.

| Corner | tune_low, f(0) (MHz) | Predicted f(0) (MHz) | tune_high, f(63) (MHz) | Predicted f(63) (MHz) |
|---|---|---|---|---|
| tt | 553.3 | 562.3 | 1306.2 | 1405.3 |
| ss_cold | 403.1 | 413.8 | 940.2 | 1030.8 |
| ff_hot | 824.7 | 820.3 | 1777.9 | 1875.6 |
| sf | 497.2 | 507.0 | 1179.6 | 1265.2 |
| fs | 628.2 | 642.6 | 1381.4 | 1496.3 |

The mismatch rows of row 1 judge one corner each. They are listed below
beside the sizer's figures, which carry the Pelgrom spread of section 5.

| Row | Corner | Judged figure (MHz) | Limit (MHz) | Sizer's figure (MHz) |
|---|---|---|---|---|
| tune_high_mismatch, mean less 3 sigma | ss_cold | 916.6 | at least 915 | 974.1 |
| tune_low_mismatch, mean plus 3 sigma | ff_hot | 860.0 | at most 915 | 883.8 |

Row 6 is met with 0.36 % to spare at ss_cold and code 63. The model reads
high at code 63 at every corner, because the annotation leaves out what
the extraction-loss study of the design note (section 8.2) found beyond
the signal nets: the resistance of the supplies and of Magic's device
terminals (2.4 % and 1.7 % at ss_cold and code 63) and the tail node's
wiring (about 2 %). A trial during this work, on the extraction of the
working tree ahead of commit e8d0fe2 and not kept, added the supplies'
resistance from the port to the ring's own sources. It found 13.5 ohm on
vdd and 4.8 ohm on vss, whose Elmore terms move the period by under
0.3 %. How the rest of that loss acts was not traced, and the model does
not carry it.

## 4. Search and the Sizer's Point

The grid is listed below. The NAND keeps four fingers a device and the
stage-2 row four fingers, because the ring layout paints them so. A tail
of 40 fingers makes the ring wider than the IDAC, where the top cell's vdd
strap runs, so the grid stops at 30.

| Variable | Values |
|---|---|
| NAND finger width, nfet and pfet (um) | 1.5, 2, 2.5 and 2, 2.5, 3 |
| Stage-2 switch finger width (um) | 3, 4, 5 |
| Stage-3 fingers and pfet finger width (um) | 6, 8, 10 and 2.5, 3, 3.5 |
| Tail fingers against the diode's 10 | 20, 30 |
| B | 12, 16, 20, 24, 28 |
| LSB (uA) | 0.30 to 0.70 in steps of 0.01 |

Every ring, tail and B is judged at the least LSB that meets the two range
constraints at the slowest corner and the IDAC's sigma, because those only
gain with the LSB while the low end and the step only lose. A constraint
that no point meets is out of reach and is set aside. Among the points
that meet the others the least estimated supply current at tt, at the code
nearest 915 MHz, wins. brelo size writes the point, reports each
constraint with its slack and exits 3 if any constraint is unmet at the
point written. `make size` passes then only if each unmet constraint has
its row in signoff/pending. The constraints at the search's point and at
the drawn point are listed below.

| Constraint | Bound | Search's point | Drawn point |
|---|---|---|---|
| f(63) at the slowest corner (ss_cold) | at least (1 + m) 915 = 974.4 MHz | 1034 MHz | 1031 MHz |
| f(0) at the fastest corner (ff_hot) | at most (1 - m) 915 = 855.6 MHz | 790.5 MHz | 820.3 MHz |
| f(63) at ss_cold less 3 sigma | at least 974.4 MHz | 977.8 MHz | 974.1 MHz, unmet |
| f(0) at ff_hot plus 3 sigma | at most 855.6 MHz | 852.8 MHz | 883.8 MHz, unmet |
| Step below the code nearest 915 MHz, worst corner (ff_hot) | at most (1 - m) 26 = 24.31 MHz | 23.52 MHz | 24.39 MHz, unmet |
| Tail's share of the period at code 63 at ss_cold | at least 0.15 | 0.639 | 0.640 |
| Sigma of the IDAC's full scale at tt | at most 0.26 LSB | 0.194 LSB | 0.224 LSB |
| Least saturation margin at 1.05 V and code 63 | at least 0 | tail at ss_cold, -138 mV, out of reach | tail at ss_cold, -125 mV, unmet |
| Estimated area | at most 3000 um2 | 2715 um2 | 2918 um2 |
| Estimated supply current at tt | least | 297.0 uA | 289.8 uA |

The search keeps the drawn ring and moves to a 20-finger tail (K = 2) at
LSB 0.69 uA, which gives the same tail current per code with two thirds of
the tail's gate area and 1.5 times the IDAC unit current. The saturation
constraint is out of reach at every point. At 1.05 V, ss_cold and code 63
the stage-2 switch passes the tail current only with the tail node close
to the supply, so the tail runs short of its knee. A device's knee is
where its current comes within 5 % of the line through its currents at
half the supply and at the supply. At 1.2 V the model puts the drawn tail
16.8 mV short of its knee at ss_cold and code 63, beside the 23 mV that
study/tail_edge.sp measured on the extracted top of commit c56ce5f
(brelo:design:tail-saturation), and test size-tail-saturation holds the
two within a factor of 2. The test came with commit 712c1d1, whose
`.ci/run` printed that figure.

The search's point, as an earlier form of the model chose it on commit
e8d0fe2, was drawn in a scratch copy during this work, which is not kept.
The present form chooses the same point. It passed DRC and LVS, and `make
size` on its own extraction asked for LSB 0.70 uA. `signoff sim` on its
extracted top, with LSB 0.69 uA, gave the figures below beside those of
the drawn point.

| Figure | Search's point, scratch copy | Drawn point, `.ci/run` of 065a082 |
|---|---|---|
| f(63) at ss_cold | 932.4 MHz | 940.2 MHz |
| tune_high_mismatch at ss_cold | 914.2 MHz, missed | 916.6 MHz |
| tune_low_mismatch at ff_hot | 837.8 MHz | 860.0 MHz |
| model_error, greatest | 10.02 % at ss_cold, missed | 9.64 % at ss_cold |

The model puts both points within 3 MHz at ss_cold and code 63, and the
extracted tops differ by 7.8 MHz. The tail of 20 fingers runs at 1.5 times
the current density, so it leaves saturation earlier through the stage-2
edge, which the model's single trip level may underrate. The cause was not
traced further. The sizer's point would turn row 1 under mismatch from met
to missed, so it is not drawn. `sizes/pill_uplink.tcl` stays the
hand-chosen point and is not held to the sizer by [[rebuilt]], and
brelo:cmd:size-ro stays open with these figures. A search with the tail
held at 30 fingers, on the same earlier form of the model, chose NAND
fingers of 1.5 and 3 um, a 3 um switch, ten 3 um stage-3 fingers, B 16 and
LSB 0.58 uA. That point, drawn in a scratch copy, ran 931.1 MHz at ss_cold
and code 63 and 906.5 MHz in tune_high_mismatch.

## 5. Mismatch

The sizer's spread of f is the tail's share of the period times the
relative sigma of the tail current. That sigma holds the tail against its
diode, each over its whole gate area at its bias, and the IDAC output,
whose units add in quadrature and whose reference diode of 32 units
scales them all. gm / I comes from the tables and sigma VT and sigma beta
from the Pelgrom fit of `brelo char`. The figures of the drawn point are
compared below with the 20 samples that the sign-off runs on the
extracted top.

| Figure | Pelgrom fit, one sigma | Sign-off samples, one sigma |
|---|---|---|
| f(63) at ss_cold | 1.83 % | 0.80 % (7.55 MHz of 939.2 MHz) |
| f(0) at ff_hot | 2.58 % | 1.49 % (12.29 MHz of 823.1 MHz) |

The fit's spread is 1.7 to 2.3 times the sampled one. From 20 samples the
true sigma lies within about 0.76 to 1.46 times the sampled one at 95 %
confidence, so the sampling does not explain the difference. The fit
carries the Pelgrom coefficients of fingers of 0.5 and 2 um to the
mirror's whole 320 um of width, and the sign-off's samples also hold the
ring's own devices, so the part that the area scaling adds was not
separated here. The C1 constraint is pessimistic by this much, which is
why the drawn point misses it in the sizer while it meets both rows under
mismatch in the sign-off run.

The sizer's sigma of the IDAC's full scale at the drawn point is
0.224 LSB. The idac_sigma study of the design note (section 3) gave
0.259 LSB from 200 parts of the second cut at LSB 0.47 uA. The comparison
with the 40 samples of row 4 waits for the idac bench (brelo:bench:idac).

## 6. Supply Current

The supply estimate is the switched charge of the four ring nodes at f,
with n2 charged to the trip level of the tail node, the crowbar current of
stage 3 while n2 ramps, the IDAC current through the tail diode and iref.
The crowbar charge of an edge is a triangle of the lesser current of the
two stage-3 devices at half the supply over half the ramp, a ramp being
twice the edge delay. Test
size-supply-probe of `tests/size.test` runs the extracted top at tt at
the code that the model puts nearest 915 MHz and takes the mean vdd
current over 20 periods. In the run it read 291.7 uA at 910.7 MHz at code
21, against the estimate of 289.8 uA at the same code (-0.7 %). The
carrier study of the design note (section 4) gave 290.5 uA at the same
code on commit c56ce5f.

## 7. Hand Checks and Tests

`tests/size.test` holds the model, the fit, the search's pick, the small
tables and the command line. The checks against a hand calculation or a
second simulation are listed below.

| Figure | Compared with | Result in the run |
|---|---|---|
| Stage 3's falling edge at tt | C V / (2 I) computed in the test from the tables, within 1 ppm | 79.3 ps, equal |
| Predicted f(63) of the schematic | pill_ring alone with its tail gate on vss, every corner | below at all five, 1170.9 against 1338.6 MHz at ss_cold |
| Step at ff_hot at the code nearest 915 MHz | two schematic runs at codes 2 and 3, within 30 % | 28.69 against 30.68 MHz (-6.5 %) |
| Supply current at tt | the extracted top at the same code, within 10 % | 289.8 against 291.7 uA |
| f(63) with a tail of half the width | below 915 MHz at ss_cold | met |
| Tail's saturation margin at 1.2 V, ss_cold and code 63 | study/tail_edge.sp on commit c56ce5f, -23 mV, within a factor of 2 | -16.8 mV, `.ci/run` of commit 712c1d1 |
| Pelgrom sigma of the IDAC | the 40 samples of row 4 | not run, the idac bench is not built |

The fit recovers coefficients of runs made by the model, a fit of one
run or of a stopped run fails, the nearest code is found on either side
of a frequency, and the pick takes the least supply among points that
meet every constraint, the point that meets them over a cheaper one that
does not, and the greatest worst slack where none does, each in both
orders. A constraint that no point meets is named as out of reach. A
missing or garbled fit or model table fails, and so do `size ro` without
a target, a kind other than ro, `size relax` and a target that does not
exist.

`tests/predict.test` holds the post script of the predict bench: an error
just past +10 % and -10 % prints a figure outside the row's bounds, which
are read from the limits file, one just inside prints one within them, and
a missing corner, a missing or garbled table, a missing simulated
frequency and a stopped ring fail with no figure.

## 8. Faults

The sign-off run plants three faults in a copy of the project. The fault
run of the `.ci/run` of commit 065a082 caught each, as listed below.

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| tail_width_tune | tail of 15 fingers (120 um) in sizes/pill_uplink.tcl | `make netlist layout` | tune_high, 692.0 MHz at ss_cold |
| tail_width_model | as above | as above | model_error, +80.4 % at ss_cold |
| coil_cp_dropped | loop Cp left out of lib/brelo/ring.tcl | `make predict`, from the coefficients of the search | model_error, +24.1 % at ss_cold |

The half-width tail is drawn by the same ring script, which now sizes the
cell to the steer as well as the mirror and takes the tail bar's drop at
the first tail column over the bar. The drawn point's layout is unchanged
by this, shape for shape. The Cp fault predicts again from the stored
coefficients, because a fit of the patched model to the same runs would
take up most of the missing Cp in its edge coefficient.

## 9. Cost

`make size` took 111 s of the `.ci/run` of commit 065a082 on 2 cores:
6 s for `signoff extract`, 26 s for the 15 fit runs, 71 s for the search
of 2430 points in one Tcl process and 8 s for the prediction of the drawn
point. doc/ci_budget.md, section 6, sets the whole change against the
run before it.
