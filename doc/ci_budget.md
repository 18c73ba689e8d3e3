# CI Budget

CI must end within 60 minutes on a 2-core machine, and the whole sign-off
run of the release has 40 of them. Almost all of that time goes into
transients of the extracted top, pill_uplink with the loop model, whose
netlist held 212 devices and 4174 resistors on commit a1970f3 (design
note, section 7) and holds 222 devices and 5355 resistors since the ring
redraw of commit c56ce5f (section 4). Absolute times move by 2.5 times
between the machines that have run this project, so every cost below is a
ratio to one reference run, R, made on the same machine within the same
half hour, and is also given in minutes on 2 cores of that machine.

## 1. Reference Run

R is `.ci/run` on a clean clone of commit a1970f3, held to cores 0 and 1
with taskset while nothing else simulated on the 8-core machine, with an
empty HOME. It took 4 min 47 s (287 s) and ended SIGNOFF OPEN, as the open
list expects. Its steps are listed below. The wall time of one ngspice run
is the age of its log when ngspice finished.

| Step | Runs | Wall each | Wall on 2 cores | Ratio to R |
|---|---|---|---|---|
| Install, tests, layout, `signoff lock` | | | 36 s | 0.13 |
| LVS, extraction and DRC of the three cells | | | 13 s | 0.05 |
| tune, 5 corners at 1.2 V and 5 at 1.05 V, codes 0 and 63 | 10 | 13.0 to 25.4 s, mean 17.9 s | | |
| tune_high, 20 mismatch samples at ss_cold, code 63 | 20 | 4.4 to 7.2 s, mean 5.6 s | | |
| tune_low, 20 mismatch samples at ff_hot, code 0 | 20 | 6.8 to 10.7 s, mean 8.5 s | | |
| All of the spec check | 50 | | 238 s | 0.83 |
| Whole run | | | 287 s | 1 |

The 50 runs of the spec check add up to 462 s of wall time, which the two
cores share. The code 63 pass now ends at the 14th crossing (design note,
section 7.4), so a tune_high sample takes about half of its 11.9 s on
commit fec5d48, where R was 353 s on the machine of that day. On the same
machine a second `.ci/run` with other runs on the remaining cores would
be slower, and one such run elsewhere took twice as long, so a projection
must leave that margin.

## 2. Measured Transients

The runs below give the cost of one simulated nanosecond of the extracted
top, which the projection scales. Each ran on one core with one ngspice
thread and the project's start-up file, and its ratio is its wall time
over R.

| Run | Simulated | CPU | CPU per simulated ns | Ratio to R |
|---|---|---|---|---|
| Keyed run, PRBS-7 length at 33 Mb/s, tt, code 22 (`make budget`, study/ci_budget.sp) | 3.85 us | 739.6 s | 0.192 s | 2.60 |
| tune at tt, code 0 to crossing 31 and code 63 to crossing 14, section 1 | about 71 ns | 19.5 s (wall) | 0.27 s | 0.07 |
| tune at ss_cold, code 0 to 70 ns and code 63 to crossing 14, section 1 | about 87 ns | 25.4 s (wall) | 0.29 s | 0.09 |

The keyed run is the `make budget` run of commit a1970f3 on core 0,
started as R ended, while nothing else simulated. It took 745.3 s of wall
time, 35 % more than the 546.0 s of CPU that the run of commit 9375eeb
took on the machine of that day, so the two days' machines differ by
about that much, and only ratios within one day compare. A running ring
is taken at 0.29 s per simulated ns, the slower of the two tune runs,
which also carry the loading of the kit's models.

The keyed run gives the mean supply current from 0.5 to 3.85 us,
186.0 uA, as on commit 9375eeb. By hand, `en` is high half of the time,
when the ring draws the 300.8 uA of the carrier study at tt and code 22
(design note, section 4). While `en` is low the steering device sinks the
tail current of 3 x 42 x 0.47 uA = 59.2 uA, beside the 19.7 uA of the tail
diode and the 0.94 uA of iref. The mean of the two states is 190.3 uA,
2.3 % above the run, which leaves out the charge of each key-on.

A probe of the same keyed deck with the largest time step raised from
100 ps to 1 ns, run beside the unchanged deck on two cores while other
runs of this work shared the machine, took 578.8 s of CPU against
627.1 s and read the same supply current to 0.01 %. The probe deck is not
committed. The off bits therefore cost about as much as the on bits, and
a larger step while `en` is low saves less than a tenth.

## 3. Projection for the Release

The projection below takes the measured costs of section 1 for the tune
benches and the checks, and scales the others from section 2: the keyed
run for the prbs bench, whose ring runs only while a bit is high, and the
running ring for the rest. The trim searches are taken at 8 codes of
about 10 ns each, starting from the predicted code. Each fault runs its
own layout and extraction, taken at 10 s of CPU, and then its row at all
of that row's corners; a tune fault costs the five tune runs at 1.2 V of
section 1, 92 s. The idac bench and the guard-ring fault are not
measured and carry allowances. Minutes on 2 cores are half the CPU time
for the simulations, which run two at a time. For the steps of section 1
they are the measured wall time, and the CPU is taken as twice that.

| Item | Runs | Simulated per run | CPU (min) | Minutes on 2 cores | Ratio to R |
|---|---|---|---|---|---|
| tune, with its mismatch rows (measured) | 50 | to the window's last crossing | 7.7 | 4.0 | 0.83 |
| prbs, 3 corners at 1.2 V and 3 at 1.05 V | 6 | 3.85 us keyed and a trim of 80 ns | 76.3 | 38.1 | 7.98 |
| ook, 5 corners at 1.2 V and 5 at 1.05 V | 10 | about 300 ns | 14.6 | 7.3 | 1.53 |
| supply, tt at 1.2 V and 1.05 V | 2 | about 120 ns | 1.2 | 0.6 | 0.12 |
| predict, 5 codes at 5 corners | 5 | 175 ns | 4.3 | 2.1 | 0.45 |
| push and jitter, tt | 2 | about 100 ns and 350 ns | 2.2 | 1.1 | 0.23 |
| idac, 40 samples of an operating point (allowance) | 40 | none | 1.0 | 0.5 | 0.10 |
| Checks of the drawn cells (measured) |  |  | 0.4 | 0.2 | 0.05 |
| Faults tail_width_tune, stage2_short and coil_cp_dropped: tune at 5 corners | 3 | as the tune bench | 5.1 | 2.5 | 0.53 |
| Fault tail_width_model: predict at 5 corners | 1 | 175 ns | 4.4 | 2.2 | 0.46 |
| Fault guard_ring_removed: guard-ring check and idac (allowance) | 1 | none | 1.5 | 0.8 | 0.16 |
| Install and tests (measured) |  |  | 1.2 | 0.6 | 0.13 |
| Total | | | about 120 | about 60 | 12.6 |

The whole sign-off run of the release would take about 12.6 R, 60
minutes on 2 cores of the machine that measured R. The 40-minute slot is
8.4 R there and the 60 minutes of CI 12.5 R, so the projection misses the
slot by half and fills CI with no margin. The six prbs runs alone are
7.98 R, 38 minutes, and the release without them would take about 4.6 R,
22 minutes. The short window of the code 63 pass made the tune transient
at ss_cold 4.10 times faster than on commit 66802c0 (design note, section
7.2), which shrank R itself, so every other cost is now a larger share
of it. No redraw of the static nets that keeps their resistance made the
extracted top faster (design note, section 7.2). So brelo:ci:budget
holds the projection open. The prbs bench needs the extracted top to
simulate several times faster per keyed nanosecond, or a way to judge
row 3 that does not cost six full PRBS-7 transients.

## 4. Ring Redraw

The ring redraw of commit c56ce5f (design note, section 8) adds 10
devices and 1181 resistors to the extracted top. Its cost was measured
against commit cbe2e29, the commit before the extraction-loss study, in
two pairs of runs on one 8-core machine on 2026-12-24 and 2026-12-25.
Each `.ci/run` ran on a clean clone held to cores 0 and 1 with an empty
HOME while nothing else simulated, the two back to back. The two
`make budget` runs ran at the same time on fresh clones, one on core 0
and one on core 1, while nothing else simulated. The figures are listed
below, with the ratio of commit c56ce5f to commit cbe2e29.

| Run | Commit cbe2e29 | Commit c56ce5f | Ratio |
|---|---|---|---|
| Devices and resistors of the extracted top | 212 and 4174 | 222 and 5355 | 1.05 and 1.28 |
| `.ci/run`, whole (wall, 2 cores) | 311 s | 307 s | 0.99 |
| `.ci/run`, spec check (wall, 2 cores) | 262 s | 267 s | 1.02 |
| `make budget`, keyed run at tt and code 22 (CPU) | 812.8 s | 1082.6 s | 1.33 |
| `make budget`, mean supply current from 0.5 to 3.85 us | 186.0 uA | 182.7 uA | 0.98 |

Both `.ci/run`s ended SIGNOFF OPEN, as the open list expects. The tune
benches, which run the ring for a short window, cost about the same,
while the keyed run costs a third more. The keyed run of commit cbe2e29
took 812.8 s of CPU against the 739.6 s of commit a1970f3 in section 2,
on another day's machine, so again only ratios within one day compare.
Code 22 is one above the trimmed code 21 of the redrawn ring at tt.

By hand, the supply current of commit c56ce5f follows as in section 2.
The ring at code 22 draws about 290.5 uA x 42 / 41 = 297.6 uA, scaled
from the carrier study's 290.5 uA at code 21 (design note, section 4) by
the IDAC current, which is B + code = 42 LSB against 41. While `en` is
low the steering device sinks 3 x 42 x 0.46 uA = 58.0 uA, beside the
19.3 uA of the tail diode and the 0.92 uA of iref, 78.2 uA in all. The
mean of the two states is 187.9 uA, 2.9 % above the run, against 2.3 %
on commit a1970f3.

The projection of section 3 scales the prbs bench from the keyed run, so
on the redrawn ring the six prbs runs grow by 1.33 times, from 7.98 R to
about 10.6 R, and the whole release from about 12.6 R to about 15.2 R,
about 73 minutes on 2 cores of the machine that measured R, over the 60
minutes of CI. The items scaled from the running ring are kept, as the
spec check moved by only 1.02 times. The redraw cut the supply current
at tt by 3.4 % and gained the ring 0.1 % at ss_cold and code 63 (design
note, section 8.4) for a third more cost per keyed nanosecond, and
brelo:ci:budget holds the new figure.

## 5. Device Tables

`make test` now runs `brelo char` as typed ahead of the tcltest suites,
and the suites hold the tables to second simulations in
tests/handcheck.test. The cost was measured on commit 0ad72f1 against
commit d219097, the commit before brelo char, on one 8-core machine on
2026-12-25. Each `.ci/run` ran on a clean clone held to cores 0 and 1 with
an empty HOME while nothing else simulated, the two back to back. The
steps are timed by the files that each writes, and the ratio is to the
`.ci/run` of commit d219097.

| Step | Commit d219097 | Commit 0ad72f1 | Ratio |
|---|---|---|---|
| Install and layout | 3 s | 3 s | 0.01 |
| `brelo char`, 6 ngspice processes on 2 cores | | 121 s | 0.33 |
| tcltest suites | 45 s | 103 s | 0.12 and 0.28 |
| `signoff lock` and the whole sign-off run | 319 s | 318 s | 0.87 |
| Whole `.ci/run` | 367 s | 546 s | 1 and 1.49 |

Both runs ended SIGNOFF OPEN, as the open list expects, and the spec
check took 318 s in each. The tables and their hand checks add 179 s,
0.49 of the run before them. The `.ci/run` of commit d219097 was not run
beside R on one day. It runs the benches of commit a1970f3 with the ring
redraw's cost (section 4), and taking it as about R, the release projects
at about 15.7 R instead of 15.2 R. brelo:ci:budget holds the new figure.
The tables are made once a run, and `brelo size` and the later benches
read them from `build/char`.

## 6. Sizing, Row 6 and the Faults

`make test` now runs `brelo size ro` ahead of the tcltest suites, and the
sign-off run gains the predict bench of row 6 and three faults. The cost
was measured on commit e8d0fe2 against commit 598a972, the commit before
it, on one 8-core machine on 2026-12-25. Each `.ci/run` ran on a clean
clone held to cores 0 and 1 with an empty HOME while nothing else
simulated, the two back to back. The steps are timed by the files that
each writes, and the ratio is to the `.ci/run` of commit 598a972.

| Step | Commit 598a972 | Commit e8d0fe2 | Ratio |
|---|---|---|---|
| Install and layout | 3 s | 3 s | 0.01 |
| `brelo char` | 117 s | 129 s | 0.21 and 0.23 |
| `make size`: extraction, 15 fit runs, search and prediction | | 102 s | 0.18 |
| tcltest suites | 102 s | 178 s | 0.18 and 0.31 |
| spec check of the sign-off run | 348 s | 496 s | 0.61 and 0.87 |
| faults check, three faults | | 371 s | 0.65 |
| Whole `.ci/run` | 570 s | 1279 s | 1 and 2.24 |

Both runs ended SIGNOFF OPEN, as the open list expects. The predict bench
adds 148 s to the spec check, 0.26, and the three faults 0.65, each fault
remaking what its patch touches and then simulating its row at all five
corners. On this machine the run takes 21 minutes of the 60 that CI
allows, and twice that, 43 minutes, with other simulations on the
remaining cores. A machine 2.5 times slower would take 53 minutes alone,
and brelo:ci:budget keeps that in view. The largest new items are the
faults and the predict bench, and both run on the extracted top, whose
cost per simulated nanosecond section 2 describes.

The `.ci/run` of commit 065a082, which mends the sizer's model and adds
no bench, took 1462 s on the same machine about an hour later, held the
same way but not paired with a run of commit 598a972. Its `brelo char`
took 144 s against 129 s, so the machine seems to have run about 10 %
slower then, and
its sign-off run took 1005 s, of which the faults took 465 s.


## 7. Loop Repair

The loop repair places the loop's Cp across its terminals in every bench,
redraws the tail with 22 fingers and the IDAC with one more row, and drops
the coil_cp_dropped fault. Its cost was measured on commit 7ec3b5b against
commit 1fb9ed2, the commit before the repair, on one 8-core machine on
2026-12-25. Each `.ci/run` ran on a clean clone held to cores 0 and 1
with an empty HOME while nothing else simulated, the two back to back.
The steps are timed by the files that each writes, and the ratio is to
the `.ci/run` of commit 1fb9ed2.

| Step | Commit 1fb9ed2 | Commit 7ec3b5b | Ratio |
|---|---|---|---|
| Install and layout | 4 s | 3 s | 0.00 |
| `brelo char` | 139 s | 130 s | 0.11 and 0.10 |
| `make size` | 108 s | 91 s | 0.08 and 0.07 |
| tcltest suites | 161 s | 175 s | 0.13 and 0.14 |
| sign-off run | 859 s | 692 s | 0.68 and 0.54 |
| of which the spec check | 468 s | 430 s | 0.37 and 0.34 |
| of which the faults check | 390 s, three faults | 262 s, two faults | 0.31 and 0.21 |
| Whole `.ci/run` | 1271 s | 1092 s | 1 and 0.86 |

Both runs ended SIGNOFF OPEN, as the open list expects. The repaired run
takes 0.86 of the one before it, and 128 s of the 179 s that it saves are
the fault that is no longer planted. On this machine the run takes 18 minutes of the 60
that CI allows, 36 minutes at the doubling seen with other simulations on
the remaining cores, and a machine 2.5 times slower would take 46 minutes
alone.
