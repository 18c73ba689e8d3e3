# BRELO

BRELO sizes current-starved ring and relaxation oscillators on sky130 at
reduced supply, and holds the blocks that it sizes, laid out and signed
off. The first block is pill_uplink, the 915 MHz on-off-keyed carrier of an
insertable smart pill. A three-stage ring drives the on-chip loop directly,
a NAND in the first stage keys it with `en`, and a 6-bit binary current DAC
(pill_idac) sets the current of the one starved stage (pill_ring) through a
p-channel mirror.

## 1. Set-Up and Use

The machine needs the sky130A kit under `PDK_ROOT`, Magic, Netgen, KLayout,
ngspice, Tcl 8.6 with tcllib, GNU make and the sign-off command `signoff`,
which is the project's sign-off and is not part of this repository. The two
commands below do all set-up from a fresh clone.

| Command | Does |
|---|---|
| `make` | Runs `brelo char` into `build/char/`, draws the three cells from `sizes/pill_uplink.tcl` into `build/gds/`, runs `brelo size ro` into `build/pill_uplink/`, runs `signoff run signoff/pill_uplink.toml` once, whole, and prints the open items |
| `make test` | Does the same device tables, layout and sizing, runs the tcltest suites, `signoff lock` and then the same whole sign-off run |

`bin/brelo` is the sizing tool. `bin/brelo help` lists its commands, and
`bin/brelo char -help` the options of the first one, which `make char` runs
as `brelo char -dev {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_03v3_nvt}
-vdd {1.05 1.2 1.4}`. Its tables and their hand checks are described in
`doc/char.md`. `make char-speed` times that command against the same
sweeps with one model-library load each.

`make size` extracts the drawn top with `signoff extract` and runs
`brelo size ro -target pill_uplink` twice. The first run fits the delay
model to schematic runs of the committed design point at codes 0, 32 and
63, back-annotates the extracted wiring and searches the sizing grid into
`build/pill_uplink/search/`. The second (`make predict`) judges and
predicts the committed point from the same coefficients into
`build/pill_uplink/`, where the predict bench of row 6 reads
`predict.tsv`. brelo size exits 3 when a constraint is unmet at the point
it writes, and `make size` passes then only if each such constraint
stands in `signoff/pending`. The model and its figures are described in
`doc/sizing.md`.

After a change of `sizes/pill_uplink.tcl`, `make netlist` writes the
committed netlists again. The sign-off run holds them to a fresh copy, so a
stale netlist fails it. `make study` runs the headroom, key-on, supply,
mismatch and stripe-width studies of `doc/design.md` outside CI. `make speed`
times the frozen tune transient on the extraction of commit 66802c0 and on
this one, side by side on cores 0 and 1, while nothing else simulates.
`make budget` runs the 3.85 us keyed transient of `doc/ci_budget.md` on
core 0 (`CORE=N` moves it) and prints its CPU and wall seconds. `make loss`
runs the code 63 tune deck of the last sign-off run at ss_cold on its
extracted top, edited net by net, and on the schematic.

Every ngspice run of the project outside the sign-off starts from
`benches/spiceinit`, which holds the kit's compatibility mode and the
sign-off's start-up lines. The study runner copies it into each run
folder as `.spiceinit` and writes each corner's models as the sign-off
does, so a study reads as `signoff sim` of the same bench.

The verdict is the last line that `signoff` prints. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason, and SIGNOFF FAIL fails the build. CI
(`.ci/run`) installs the Debian packages it needs and runs `make test`.

## 2. Files

The sources of the block are listed below.

| Path | Contents |
|---|---|
| `sizes/pill_uplink.tcl` | The design point, a Tcl dict of every width, length, ratio and current |
| `targets/pill_uplink.tcl` | The target: carrier, supply, corners, loop model, IDAC word and budgets |
| `bin/brelo`, `lib/brelo/` | The sizing tool and its Tcl package |
| `netlist/netlist.tcl` | Writes the cell netlists, finger by finger, and `netlist/design.inc` from the design point |
| `netlist/*.spice` | Generated schematic netlists of pill_ring, pill_idac and pill_uplink |
| `layout/*.tcl` | Magic scripts that draw each cell with the kit's device generators, and the IDAC row plan |
| `benches/` | ngspice decks of the specification, the loop model and the ngspice start-up file |
| `study/` | Study decks outside CI and the runner that takes them over the corners |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest suites, with their inputs in `tests/cases` |
| `doc/` | Design notes, the brelo char and brelo size datasheets, the CI budget and the design review table |

Generated files are committed with their generator. GDS, extracted
netlists and waveforms stay under `build/` and are never committed.

## 3. Open Items

`signoff/pending` names every row of the specification that is not met yet
with its best figure, and every part of the release that is not built yet.
A row is removed in the change that first meets it, so a met row that is
missed later fails CI. The list is printed at the end of every run.
