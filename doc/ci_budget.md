# CI Budget

CI must end within 60 minutes on a 2-core machine, and the whole sign-off
run of the release has 40 of them. Almost all of that time goes into
transients of the extracted top, pill_uplink with the loop model, whose
netlist holds 212 devices and 4174 resistors on this commit (design note,
section 7). This note gives the measured cost of every bench that exists,
the projected cost of those that do not and of the fault runs, and the
projection of the release.

## 1. Sign-Off Run in CI

The sign-off run simulates the tune bench at every corner and the two
mismatch rows of row 1, whose samples run only the code that they judge.
Every tune transient now ends at its 31st rising crossing of tx instead of
at 70 ns (design note, section 7.4). The table below is taken from
`.ci/run` on a clean clone of commit 2ad3522, held to 2 cores with
taskset while nothing else simulated, which took 16 min 15 s in all. The
wall time of a run is the age of its log when ngspice finished.

| Step | Runs | Wall each | Wall on 2 cores |
|---|---|---|---|
| Install, tests, layout, DRC, LVS, extraction | | | about 1 min |
| tune, 5 corners at 1.2 V and 5 at 1.05 V, codes 0 and 63 | 10 | 46 to 90 s, mean 66 s | |
| tune_high, 20 mismatch samples at ss_cold, code 63 | 20 | 28 to 41 s, mean 34 s | |
| tune_low, 20 mismatch samples at ff_hot, code 0 | 20 | 19 to 32 s, mean 23 s | |
| All of the spec check | 50 | | 15 min 13 s |
| Total | | | 16 min 15 s |

The same check took 29 min 29 s on commit 735baf8, with 130, 63 and 39 s
for the three kinds of run. The early stop cuts a run to about 0.63 of
the Newton iterations of the full one (design note, section 7.4). The rest
of the drop is the load of this shared machine, on which the time of one
run moved by up to 1.7 times between repeats.

## 2. Measured Transients

The runs below give the cost of one simulated nanosecond of the extracted
top, which the projection scales. Each ran on one core with one ngspice
thread.

| Run | Simulated | CPU | CPU per simulated ns |
|---|---|---|---|
| Keyed run, PRBS-7 length at 33 Mb/s, tt, code 18 (`make budget`, study/ci_budget.sp) | 3.85 us | 1816 s | 0.47 s |
| tune at tt, codes 0 and 63, section 1 | about 85 ns | 46 s (wall) | 0.54 s |
| tune at ss_cold, codes 0 and 63, section 1 | about 105 ns | 69 s (wall) | 0.66 s |

The keyed run was made on commit 2ad3522 with nothing else simulating.
Its mean supply current from 0.5 to 3.85 us was 172.6 uA. The length of a
tune run follows from its two frequencies and the stop at the 31st
crossing. A running ring is taken at 0.6 s per simulated ns.

## 3. Projection for the Release

The projection below takes the measured costs of section 1 for the tune
benches and scales the others from section 2: the keyed run for the prbs
bench, whose ring runs only while a bit is high, and the running ring for
the rest. The trim searches are taken at 8
codes of about 10 ns each, starting from the predicted code. Each fault
runs its own layout and extraction and then its row at all of that row's
corners.

| Item | Runs | Simulated per run | CPU in all |
|---|---|---|---|
| tune, with its mismatch rows (measured) | 50 | to the 31st crossing | 30 min |
| prbs, 3 corners at 1.2 V and 3 at 1.05 V | 6 | 3.85 us keyed and a trim of 80 ns | 186 min |
| ook, 5 corners at 1.2 V and 5 at 1.05 V | 10 | about 300 ns | 30 min |
| supply, tt at 1.2 V and 1.05 V | 2 | about 120 ns | 2.4 min |
| predict, 5 codes at 5 corners | 5 | 175 ns | 8.8 min |
| push and jitter, tt | 2 | about 100 ns and 350 ns | 4.5 min |
| idac, 40 samples of an operating point | 40 | none | 1 min |
| Checks of the drawn cells (measured) | | | 0.5 min |
| Faults tail-width, stage2-short and coil-cp-dropped: layout, extraction, tune at 5 corners | 3 | to the 31st crossing | 16 min |
| Fault guard-ring-removed: layout, extraction, guard-ring check, idac | 1 | none | 1.5 min |
| Install and tests (measured) | | | 2 min |
| Total | | | about 283 min of CPU |

On 2 cores the whole sign-off run of the release would take about
142 minutes, against its 40-minute slot and the 60 minutes of CI. The six
prbs runs alone take 186 minutes of CPU, and the release without them
would still take about 49 minutes. The redraw of the static nets that
was tried saves about a quarter of a tune run and raises the tie
resistance of the substrate and the well, and even the probe with every
static net merged was only 2.4 times faster (design note, section 7.2). So
the release cannot be signed off in CI with the extracted top as it is,
and brelo:ci:budget holds the projection open. The prbs bench needs the
extracted top to simulate several times faster per keyed nanosecond, or
a way to judge row 3 that does not cost six full PRBS-7 transients.
