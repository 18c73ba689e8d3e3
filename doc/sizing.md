# brelo size ro

`brelo size ro -target pill_uplink` sizes the starved ring and its IDAC
from the device tables of `brelo char`. It fits a delay model of the ring
to schematic runs of the committed design point, back-annotates the wiring
of the drawn layout's extracted top, searches a grid of sizes for the
least supply current that meets the sizer's constraints, and writes the
chosen point and a prediction of every corner and code. The predict bench
of row 6 holds that prediction to the extracted top in every sign-off
run.

The sizer's figures below come from `make size` of commit 6c2e85d. The
figures measured on the extracted top come from the sign-off run of
commit 6c2e85d on a clean clone, and those of the studies from the study
run of commit 6c2e85d on the same extraction, unless a row or sentence
names another run. The extracted top of a run is one of the two netlists
that `signoff extract` writes of one layout (brelo:tool:extract-repeat),
so figures on the extracted top belong to their own run.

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
| tx falls | stage-3 nfets | stage-3 drains, NAND fb gates, wiring of tx and fb |
| tx rises | stage-3 pfets | as above |

The loop's Cp of 118 fF lies across tx and fb, in parallel with L1 and Rs
(design note, section 1). Below the loop's self-resonance fb follows tx
through L1, so the model takes tx and fb as one node, on which Cp holds
no charge. The target's loop (`l_nh 4.3 rs_ohm 1.30 cp_ff 118`) is
checked but moves no figure. A probe of the stated loop on the extracted
top, a scratch run on commit 1fb9ed2, put the voltage across the loop at
0.05 to 0.16 V peak at codes 0 and 63. The fit runs of section 2 load the
ring with the benches' loop, so the effect of the loop's ringing on the
period reaches the model through the edge coefficient.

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
`build/pill_uplink/search/model.tsv`. The fit of `make size` of commit
6c2e85d is listed below.

| Corner | Edge coefficient | Tail coefficient | Error at code 0 | Error at code 32 | Error at code 63 |
|---|---|---|---|---|---|
| tt | 0.1961 | 0.9691 | +0.08 % | -0.19 % | +0.10 % |
| ss_cold | 0.1422 | 0.9840 | +0.21 % | -0.46 % | +0.26 % |
| ff_hot | 0.3000 | 0.9102 | -0.15 % | +0.35 % | -0.20 % |
| sf | 0.2301 | 0.8170 | +0.04 % | -0.10 % | +0.06 % |
| fs | 0.1345 | 1.1420 | +0.35 % | -0.77 % | +0.44 % |

The largest error, 0.77 % at fs and code 32, with 3 % for extraction
gives the margin m of 3.77 %. As a record, two other forms were tried
in scratch scripts, not kept, on the earlier design point of B 20 and a
30-finger tail under the earlier loop with Cp split to vss. One pair of
coefficients for all five corners left errors of up to 9.7 %, which
followed the process and temperature. A starved term of C_n2 V/2 over
the uncorrected tail current left 21 % at ss_cold and code 0.

## 3. Back-Annotation and Row 6

Where `build/extracted/pill_uplink.spice` exists, which `make size`
writes with `signoff extract` first, the wiring estimate (0.25 fF a
device terminal, no resistance) is replaced by the extracted top's
wiring. `lib/brelo/parasitics.tcl` sums every wiring capacitor with a
terminal on a net and solves the net's resistor network between the
drivers' diffusion terminals and the loads' gates, or the port. The
wiring of the extracted top of the sign-off run of commit 6c2e85d is
listed below.

| Net | Wiring capacitance (fF) | Resistance (ohm) | Between |
|---|---|---|---|
| n1 | 4.96 | 143.7 | NAND drains and stage-2 gates |
| n2 | 5.94 | 131.3 | stage-2 drains and stage-3 gates |
| tx | 4.40 | 20.4 | stage-3 drains and the tx port |
| fb | 1.66 | 184.4 | the fb port and the NAND gates |

The predict bench (`benches/predict.sp`) runs codes 0, 16, 32, 48 and 63
at every corner on the extracted top, and `benches/predict_post.tcl`
prints 100 (f_pred - f_sim) / f_sim for each code. Row 6 holds every one
within 10 %. The errors of the sign-off run of commit 6c2e85d are listed
below.

| Corner | Code 0 | Code 16 | Code 32 | Code 48 | Code 63 |
|---|---|---|---|---|---|
| tt | +0.69 % | +1.05 % | +0.50 % | +0.84 % | +2.57 % |
| ss_cold | +1.70 % | +1.88 % | +3.16 % | +3.56 % | +6.25 % |
| ff_hot | -1.48 % | +0.22 % | +1.05 % | -0.01 % | +0.58 % |
| sf | +0.48 % | +0.69 % | +0.62 % | +1.52 % | +2.48 % |
| fs | +0.02 % | -0.15 % | +0.15 % | +1.32 % | +1.79 % |

Row 1, as the same run measured it on the extracted top, is set beside
the prediction below.

| Corner | tune_low, f(0) (MHz) | Predicted f(0) (MHz) | tune_high, f(63) (MHz) | Predicted f(63) (MHz) |
|---|---|---|---|---|
| tt | 539.37 | 543.09 | 1371.33 | 1406.52 |
| ss_cold | 389.82 | 396.45 | 1032.14 | 1096.62 |
| ff_hot | 840.97 | 828.54 | 1878.67 | 1889.53 |
| sf | 497.65 | 500.04 | 1277.29 | 1309.03 |
| fs | 597.23 | 597.37 | 1481.88 | 1508.36 |

The mismatch rows of row 1 judge one corner each. They are listed below
beside the sizer's figures, which carry the Pelgrom spread of section 5.

| Row | Corner | Judged figure (MHz) | Limit (MHz) | Sizer's figure (MHz) |
|---|---|---|---|---|
| tune_high_mismatch, mean less 3 sigma | ss_cold | 961.6 | at least 915 | 1012 |
| tune_low_mismatch, mean plus 3 sigma | ff_hot | 891.6 | at most 915 | 895.9 |

Row 6 is met with 3.75 % to spare at ss_cold and code 63. The model
reads high at code 63 at every corner, and most at ss_cold, because the
annotation carries the wiring of n1, n2, tx and fb only. The loss study
(design note, section 8) of the study run of commit 6c2e85d, at ss_cold
and code 63, put 0.89 % of f in the resistance of vdd, 1.97 % in that of
vss, and 0.47 % and 2.61 % in the resistance and the capacitance of the
tail node. The supplies' resistance sits mostly in Magic's device
terminals (design note, section 8.2). A trial on the extraction of the
working tree ahead of commit e8d0fe2, not kept, added the supplies'
resistance from the port to the ring's own sources. It found 13.5 ohm on
vdd and 4.8 ohm on vss, whose Elmore terms move the period by under
0.3 %. How the rest of that loss acts was not traced, and the model does
not carry it.

## 4. Search and the Sizer's Point

The grid is listed below. The NAND keeps four fingers a device and the
stage-2 row four fingers, because the ring layout paints them so. A tail
of 40 fingers makes the ring wider than the IDAC, where the top cell's vdd
strap runs, so the grid stops at 30. The drawn tail of 22 fingers lies
between the grid's two values, and the drawn point is judged on its own.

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
| f(63) at the slowest corner (ss_cold) | at least (1 + m) 915 = 949.5 MHz | 1055 MHz | 1097 MHz |
| f(0) at the fastest corner (ff_hot) | at most (1 - m) 915 = 880.5 MHz | 672.7 MHz | 828.5 MHz |
| f(63) at ss_cold less 3 sigma | at least 949.5 MHz | 963.3 MHz | 1012 MHz |
| f(0) at ff_hot plus 3 sigma | at most 880.5 MHz | 735.7 MHz | 895.9 MHz, unmet |
| Step below the code nearest 915 MHz, worst corner (ff_hot) | at most (1 - m) 26 = 25.02 MHz | 24.61 MHz | 22.02 MHz |
| Tail's share of the period at code 63 at ss_cold | at least 0.15 | 0.8875 | 0.8817 |
| Sigma of the IDAC's full scale at tt | at most 0.26 LSB | 0.250 LSB | 0.233 LSB |
| Least saturation margin at 1.05 V and code 63 | at least 0 | tail at ss_cold, -98.7 mV, out of reach | tail at ss_cold, -113.1 mV, unmet |
| Estimated area | at most 3000 um2 | 2622 um2 | 2813 um2 |
| Estimated supply current at tt | least | 126.6 uA | 162.6 uA |

The search's point is a smaller ring than the drawn one. It has NAND
fingers of 1.5 and 2 um, stage-2 switch fingers of 3 um, six stage-3
fingers with 2.5 um pfets, a 20-finger tail (K = 2), B 16 and LSB
0.39 uA. Its binding constraint is f(63) at ss_cold less 3 sigma, with
1.45 % of slack. The drawn point has NAND fingers of 2 and 2.5 um,
switch fingers of 4 um, eight stage-3 fingers with 3 um pfets, a
22-finger tail (K = 2.2), B 24 and LSB 0.46 uA. Its two unmet
constraints stand in signoff/pending as
brelo:size:drawn:tune_low_mismatch and brelo:size:drawn:saturation.

The saturation constraint is out of reach at every point
(brelo:size:saturation). At 1.05 V, ss_cold and code 63 the stage-2 switch
passes the tail current only with the tail node close to the supply, so
the tail runs short of its knee. A device's knee is where its current
comes within 5 % of the line through its currents at half the supply and
at the supply. At 1.2 V, ss_cold and code 63 the model puts the drawn
tail's margin at +0.5 mV in the `.ci/run` of commit 7ec3b5b.
study/tail_edge.sp measured +46.9 mV on the extracted top in the study run
of commit 6c2e85d, the figure that the test holds. Both read the tail
saturated, but the model's figure lies outside the factor of 2 of test
size-tail-saturation, which reports it as a listed miss
(brelo:size:tail-margin). The cause of the model's shortfall was not
traced.

The search's point has not been drawn. `sizes/pill_uplink.tcl` stays the
hand-chosen point and is not held to the sizer by [[rebuilt]], and
brelo:cmd:size-ro stays open. Only one point of the search has been
drawn, under the earlier loop with Cp split to vss. The search of that
time kept the then drawn ring and moved to a 20-finger tail (K = 2) at
LSB 0.69 uA. Drawn in a scratch copy, it read 932.4 MHz at ss_cold and
code 63 and 914.2 MHz in tune_high_mismatch, below 915 MHz, against
940.2 and 916.6 MHz for the then drawn point in the `.ci/run` of commit
065a082. The model had put the two points within 3 MHz of each other at
ss_cold and code 63, and the cause of the gap was not traced.

## 5. Mismatch

The sizer's spread of f is the tail's share of the period times the
relative sigma of the tail current. That sigma holds the tail against its
diode, each over its whole gate area at its bias, and the IDAC output,
whose units add in quadrature and whose reference diode of 32 units
scales them all. gm / I comes from the tables and sigma VT and sigma beta
from the Pelgrom fit of `brelo char`. The 3-sigma spreads of the drawn
point are compared below with the 20 samples that the sign-off runs on
the extracted top. The sizer's spread at ss_cold is the difference of
two figures that size.txt prints to four digits (1097 and 1012 MHz), so
it is good to about 1 MHz.

| Figure | Pelgrom fit, 3 sigma | Sign-off samples, 3 sigma |
|---|---|---|
| f(63) at ss_cold | 85 MHz, 7.7 % of 1097 MHz | 71.8 MHz, 6.9 % of the mean of 1033.4 MHz |
| f(0) at ff_hot | 67.4 MHz, 8.1 % of 828.5 MHz | 53.7 MHz, 6.4 % of the mean of 837.8 MHz |

The fit's spread is 1.18 times the sampled one at ss_cold and 1.25 times
at ff_hot. From 20 samples the true sigma lies within about 0.76 to 1.46
times the sampled one at 95 % confidence, so the samples do not separate
the two. The sign-off's samples also carry the mismatch of the ring's
own devices, which the sizer leaves out. The drawn point misses the
sizer's bound for f(0) at ff_hot plus 3 sigma by 15.4 MHz, less than the
34.5 MHz that the margin m takes off 915 MHz, while the sign-off's
samples meet the row with 23.4 MHz to spare.

The sizer's sigma of the IDAC's full scale at the drawn point is
0.233 LSB. study/idac_sigma.sp (design note, section 3) gave 0.276 LSB
of 0.46 uA from 200 parts of the schematic IDAC at tt in the study run
of commit 6c2e85d, 1.19 times the sizer's figure. The study's figure lies
above the sizer's bound of 0.26 LSB and below the 0.3333 LSB of row 4.
The comparison with the 40 samples of row 4 waits for the idac bench
(brelo:bench:idac).

## 6. Supply Current

The supply estimate is the switched charge of the ring nodes at f, with tx
and fb taken as one node and n2 charged to the trip level of the tail
node, the crowbar current of stage 3 while n2 ramps, the IDAC current
through the tail diode and iref. The crowbar charge of an edge is a
triangle of the lesser current of the two stage-3 devices at half the
supply over half the ramp, a ramp being twice the edge delay. Test
size-supply-probe of `tests/size.test` runs the extracted top at tt at the
code that the model puts nearest 915 MHz and takes the mean vdd current
over 20 periods. In the `.ci/run` of commit 7ec3b5b it read 156.8 uA at
908.4 MHz at code 24, against the estimate of 162.6 uA at the same code
(+3.7 %). The carrier study (design note, section 4) in the study run of
commit 6c2e85d trimmed tt to code 25 and read 160.5 uA there.

## 7. Hand Checks and Tests

`tests/size.test` holds the model, the fit, the search's pick, the small
tables and the command line. The checks against a hand calculation or a
second simulation are listed below, with the results of the `.ci/run` of
commit 7ec3b5b.

| Figure | Compared with | Result |
|---|---|---|
| Stage 3's falling edge at tt | C V / (2 I) computed in the test from the tables, within 1 ppm | equal |
| Predicted f(63) of the schematic | pill_ring alone with its tail gate on vss, every corner | below at all five, 1259.7 against 2185.2 MHz at ss_cold |
| Step at ff_hot at the code nearest 915 MHz | two schematic runs at codes 2 and 3, within 30 % | 25.90 against 20.57 MHz (+25.9 %) |
| Supply current at tt | the extracted top at the same code, within 10 % | 162.6 against 156.8 uA (+3.7 %) |
| f(63) with a tail of half the width, 11 of the 22 fingers | below 915 MHz at ss_cold | met |
| Tail's saturation margin at 1.2 V, ss_cold and code 63 | study/tail_edge.sp, +46.9 mV (design note, section 2), within a factor of 2 | +0.5 mV, outside the factor of 2 (brelo:size:tail-margin) |
| Pelgrom sigma of the IDAC | the 40 samples of row 4 | not run, the idac bench is not built |

As committed, test size-tail-saturation reports this as a listed miss.
It passes while the model's margin lies outside the factor of 2 and
fails once it lies inside, so the row leaves signoff/pending in the
change that meets it.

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

The sign-off run plants two faults in a copy of the project, both from
`tests/faults/tail_width.patch`. The prediction stays that of the design
point, so row 6 sees the half-width tail as well as row 1. The fault
check of the sign-off run of commit 6c2e85d caught each, as listed below.

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| tail_width_tune | tail of 11 fingers (88 um) in sizes/pill_uplink.tcl | `make netlist layout` | tune_high, 638.8 MHz at ss_cold |
| tail_width_model | as above | as above | model_error, +82.2 % at ss_cold |

The half-width tail is drawn by the same ring script, which sizes the
cell to the steer as well as the mirror and takes the tail bar's drop at
the first tail column over the bar. The plan's coil_cp_dropped fault is
not planted, because the model holds no loop Cp to leave out
(section 1). It stays open in signoff/pending as
brelo:fault:coil-cp-dropped.

## 9. Cost

`make size` took 111 s of the `.ci/run` of commit 065a082 on 2 cores:
6 s for `signoff extract`, 26 s for the 15 fit runs, 71 s for the search
of 2430 points in one Tcl process and 8 s for the prediction of the drawn
point. doc/ci_budget.md, section 6, sets the whole change against the
run before it.
