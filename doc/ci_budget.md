# CI Budget

CI must end within 60 minutes on a 2-core machine. Almost all of that time
goes into transients of the extracted top, pill_uplink with the loop model,
whose netlist holds 183 devices, 3748 resistors and 699 capacitors (the
extraction of commit ef81afb). This note gives the measured cost of one
long transient and what it projects for the whole sign-off run.

## 1. Measured Run

The run below is one 3.85 us transient, the length of a PRBS-7 pattern at
33 Mb/s, of the extracted top with the loop attached. It was made with
`make budget CORE=2` on commit ef81afb with the deck of this change (the
same deck with KLU), on one core with one ngspice thread, while other
simulations ran on the remaining cores. `en` toggles at 33 Mb/s with
100 ps edges, the code is 18, the corner is tt, and only tx, en and the
supply current are saved.

| Item | Value |
|---|---|
| Simulated time | 3.85 us |
| Solver | KLU (`.options klu`) |
| Wall time | 873.8 s |
| CPU time | 860.2 s |
| Accepted time points | 116444 |
| Mean supply current, 0.5 to 3.85 us | 166.0 uA |

The same deck with ngspice's default sparse solver ran at about 1.2 s of
CPU per simulated ns, so it would have needed about 75 minutes; that run
was stopped after 290 ns. KLU gives the same figures within 0.2 % (f(0) at
ff_hot 855.5 against 853.8 MHz, f(63) at ss_cold 861.66 against
861.69 MHz), so the sign-off configuration sets it for every simulation.

## 2. Sign-Off Run in CI

The sign-off run simulates the tune bench at every corner and the two
mismatch rows of row 1, whose samples run only the code that they judge.
The table below is taken from `.ci/run` on a clean clone of commit
735baf8, held to 2 cores with taskset, which took 30 min 34 s in all. The
wall time of a run is the age of its log when ngspice finished.

| Step | Runs | Wall each | Wall on 2 cores |
|---|---|---|---|
| Install, tests, layout, DRC, LVS, extraction | | | about 1 min |
| tune, 5 corners at 1.2 V and 5 at 1.05 V, codes 0 and 63 | 10 | about 130 s | |
| tune_high, 20 mismatch samples at ss_cold, code 63 | 20 | about 63 s | |
| tune_low, 20 mismatch samples at ff_hot, code 0 | 20 | about 39 s | |
| All of the spec check | 50 | | 29 min 29 s |
| Total | | | 30 min 34 s |

The extracted top of this design point simulates about twice as slowly as
that of the first cut (58 s for a tune run). The wider tail, the
reservoir and the steering device bring the extracted top to 212 devices,
4174 resistors and 736 capacitors, against 183, 3748 and 699.

## 3. Projection for the Release

The projection below scales the measured costs to the benches of the
release: 0.22 s of CPU per simulated ns of the keyed top, and about 58 s
for a tune run of two 70 ns transients. The trim searches are taken at 8
codes of about 10 ns each, starting from the predicted code.

| Bench | Runs | Simulated per run | CPU in all |
|---|---|---|---|
| tune, with its mismatch rows | 50 | 140 ns | 48 min |
| prbs, 3 corners at 1.2 V and 3 at 1.05 V | 6 | 3.85 us and a trim | 90 min |
| ook, 5 corners at 1.2 V and 5 at 1.05 V | 10 | about 300 ns | 15 min |
| supply, tt at 1.2 V and 1.05 V | 2 | about 120 ns | 1 min |
| predict, 5 codes at 5 corners | 5 | 175 ns | 5 min |
| push and jitter, tt | 2 | about 100 ns and 350 ns | 3 min |
| idac, 40 samples of an operating point | 40 | none | 1 min |
| Checks of the drawn cells | | | 1 min |
| Total | | | about 164 min of CPU |

On 2 cores the whole sign-off run of the release would take about
82 minutes, which exceeds both its 40-minute slot and the 60 minutes of CI.
The six PRBS runs alone take 90 minutes of CPU. The run therefore has to
get cheaper before the prbs bench lands: the extracted top must simulate
faster per ns, for example with fewer resistors on the static nets of the
IDAC (2309 of the 3748 resistors sit on vss), and the mismatch rows of
row 1 must keep to the fewest samples that still judge 3 sigma. The
projection is repeated with the measured cost of each bench as it lands.
