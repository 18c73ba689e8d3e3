# CI Budget

CI must end within 60 minutes on a 2-core machine, and the whole sign-off
run of the release has 40 of them. Almost all of that time goes into
transients of the extracted top, pill_uplink with the loop model, whose
netlist holds 212 devices and 4174 resistors on this commit (design note,
section 7). Absolute times move by 2.5 times between the machines that
have run this project, so every cost below is a ratio to one reference
run, R, made on the same machine within the same half hour, and is also
given in minutes on 2 cores of that machine.

## 1. Reference Run

R is `.ci/run` on a clean clone of commit fec5d48, held to cores 0 and 1
with taskset while nothing else simulated on the 8-core machine. It took
5 min 53 s (353 s) and ended SIGNOFF OPEN, as the open list expects. Its
steps are listed below. The wall time of one ngspice run is the age of its
log when ngspice finished.

| Step | Runs | Wall each | Wall on 2 cores | Ratio to R |
|---|---|---|---|---|
| Install, tests, layout, `signoff lock` | | | 45 s | 0.13 |
| LVS, extraction and DRC of the three cells | | | 6 s | 0.02 |
| tune, 5 corners at 1.2 V and 5 at 1.05 V, codes 0 and 63 | 10 | 13.4 to 25.7 s, mean 20.2 s | | |
| tune_high, 20 mismatch samples at ss_cold, code 63 | 20 | 9.2 to 14.1 s, mean 11.9 s | | |
| tune_low, 20 mismatch samples at ff_hot, code 0 | 20 | 6.4 to 9.8 s, mean 7.8 s | | |
| All of the spec check | 50 | | 306 s | 0.87 |
| Whole run | | | 353 s | 1 |

The 50 runs of the spec check add up to 595 s of wall time, which the two
cores share. On the same machine a second `.ci/run` with other runs on
the remaining cores would be slower, and one such run elsewhere took twice
as long, so a projection must leave that margin.

## 2. Measured Transients

The runs below give the cost of one simulated nanosecond of the extracted
top, which the projection scales. Each ran on one core with one ngspice
thread and the project's start-up file, and its ratio is its wall time
over R.

| Run | Simulated | CPU | CPU per simulated ns | Ratio to R |
|---|---|---|---|---|
| Keyed run, PRBS-7 length at 33 Mb/s, tt, code 22 (`make budget`, study/ci_budget.sp) | 3.85 us | 546.0 s | 0.142 s | 1.55 |
| tune at tt, codes 0 and 63, section 1 | about 85 ns | 17.4 s (wall) | 0.20 s | 0.05 |
| tune at ss_cold, codes 0 and 63, section 1 | about 105 ns | 21.9 s (wall) | 0.21 s | 0.06 |

The keyed run is the `make budget` run of commit 9375eeb on core 0,
started six minutes after R ended, while nothing else simulated. It took
547.5 s of wall time. A running ring is taken at 0.21 s per simulated ns.

The keyed run also gives the mean supply current from 0.5 to 3.85 us,
186.0 uA. By hand, `en` is high half of the time, when the ring draws the
300.8 uA of the carrier study at tt and code 22 (design note, section 4).
While `en` is low the steering device sinks the tail current of
3 x 42 x 0.47 uA = 59.2 uA, beside the 19.7 uA of the tail diode and the
0.94 uA of iref. The mean of the two states is 190.3 uA, 2.3 % above the
run, which leaves out the charge of each key-on.

## 3. Projection for the Release

The projection below takes the measured costs of section 1 for the tune
benches and the checks, and scales the others from section 2: the keyed
run for the prbs bench, whose ring runs only while a bit is high, and the
running ring for the rest. The trim searches are taken at 8 codes of
about 10 ns each, starting from the predicted code. Each fault runs its
own layout and extraction, taken at 10 s of CPU, and then its row at all
of that row's corners. The idac bench and the guard-ring fault are not
measured and carry allowances. Minutes on 2 cores are half the CPU time
for the simulations, which run two at a time. For the steps of section 1
they are the measured wall time, and the CPU is taken as twice that.

| Item | Runs | Simulated per run | CPU (min) | Minutes on 2 cores | Ratio to R |
|---|---|---|---|---|---|
| tune, with its mismatch rows (measured) | 50 | to the 31st crossing | 9.9 | 5.1 | 0.87 |
| prbs, 3 corners at 1.2 V and 3 at 1.05 V | 6 | 3.85 us keyed and a trim of 80 ns | 56.3 | 28.1 | 4.78 |
| ook, 5 corners at 1.2 V and 5 at 1.05 V | 10 | about 300 ns | 10.5 | 5.3 | 0.89 |
| supply, tt at 1.2 V and 1.05 V | 2 | about 120 ns | 0.8 | 0.4 | 0.07 |
| predict, 5 codes at 5 corners | 5 | 175 ns | 3.1 | 1.5 | 0.26 |
| push and jitter, tt | 2 | about 100 ns and 350 ns | 1.6 | 0.8 | 0.13 |
| idac, 40 samples of an operating point (allowance) | 40 | none | 1.0 | 0.5 | 0.08 |
| Checks of the drawn cells (measured) | | | 0.2 | 0.1 | 0.02 |
| Faults tail_width_tune, stage2_short and coil_cp_dropped: tune at 5 corners | 3 | to the 31st crossing | 5.1 | 2.6 | 0.43 |
| Fault tail_width_model: predict at 5 corners | 1 | 175 ns | 3.2 | 1.6 | 0.27 |
| Fault guard_ring_removed: guard-ring check and idac (allowance) | 1 | none | 1.5 | 0.8 | 0.13 |
| Install and tests (measured) | | | 1.5 | 0.8 | 0.13 |
| Total | | | about 95 | about 47 | 8.0 |

The whole sign-off run of the release would take about 8.0 R, 47 minutes
on 2 cores of the machine that measured R. The 40-minute slot is 6.8 R
there and the 60 minutes of CI 10.2 R, so the projection misses the slot
by about a fifth and leaves CI none of the margin of section 1. On a
machine 2.5 times slower the same 8.0 R would take about 118 minutes. The
six prbs runs alone are 4.78 R, three fifths of the total, and the release
without them would take about 3.3 R. The redraw of the static nets that
was tried saves about a quarter of a tune run and raises the tie
resistance of the substrate and the well, and even the probe with every
static net merged was only 2.4 times faster (design note, section 7.2). So
brelo:ci:budget holds the projection open. The prbs bench needs the
extracted top to simulate several times faster per keyed nanosecond, or a
way to judge row 3 that does not cost six full PRBS-7 transients.
