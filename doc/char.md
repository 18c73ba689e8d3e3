# brelo char

`brelo char` charts the kit's devices for the sizer. For each device,
target corner and supply it writes a table of drain current, gate
capacitance and drain capacitance over the finger width, the length and
the gate and drain voltages, and it fits the Pelgrom coefficients of each
device from mismatch samples. These tables are the device data that
`brelo size` reads. A finger of a charted width is read at its own
width, and one between two charted widths is interpolated between them,
never scaled from a single width. The one exception is the tail mirror's
8 um finger, past the widest charted finger, which the sizer reads from
the 5 um finger per um (brelo size datasheet, section 1).

## 1. Tables

Each table is `build/char/DEVICE/CORNER.tsv`, one file a device and
corner, named by the targets' corner of its process and temperature, so
ss at 0 C is ss_cold. A process and temperature that no target names is
written as `PROCESS_TEMPc`, with m for a minus sign and p for a decimal
point (ss_27c, tt_m40c). Two corners of one process and temperature share
one sweep and get a table each. The columns are listed below.

| Column | Unit | Meaning |
|---|---|---|
| vdd | V | supply of the block, which holds the bias grid up to it |
| w | um | width of one finger |
| l | um | length |
| vgs | V | gate voltage from the source, a magnitude for p-channel devices |
| vds | V | drain voltage from the source, a magnitude for p-channel devices |
| id | A | drain current, positive for a conducting finger |
| cgg | F | gate capacitance with drain, source and body held |
| cdd | F | drain capacitance with gate, source and body held, junction included |

Each finger is charted as one finger inside a row. Its drain and source
each hold half of a shared contact column, with the area and perimeter
that the netlist generator gives an inner finger. Both take the column from
`brelo::kit::inner_column`. The body is tied to the source.
The header of a file names the device, the kit's subcircuit, the corner,
its process and temperature, and any note. The last line counts the rows,
and a table that is cut short, garbled or not a full grid of gate and
drain voltages does not read.

The widths run from the kit's least width to 5 um. The widths at which
one of the kit's model bins meets the next are on the axis, because the
model's slope in W breaks there, and the widths between are spaced evenly
in log W, at most 1.5 times apart. The lengths are the least length and
those that the sizer needs, 0.35 to 2 um for the starving tails and 4 to
16 um for the IDAC units. The axes of the four devices of `make char` are
given below.

| Device | Widths (um) | Lengths (um) |
|---|---|---|
| nfet_01v8_lvt | 0.42 0.56 0.75 1 1.44 2.08 3 3.87 5 | 0.15 4 8 12 16 |
| pfet_01v8_lvt | 0.42 0.55 0.74 1 1.44 2.08 3 3.87 5 | 0.35 0.5 0.75 1 1.5 2 |
| pfet_01v8 | 0.42 0.55 0.74 1 1.44 2.08 3 3.87 5 | 0.15 |
| nfet_03v3_nvt | 0.42 0.54 0.7 1 1.41 2 2.83 4 5 | 0.5 0.9 |

The kit models nfet_03v3_nvt from 0.5 to 0.908 um only. Its IDAC unit
lengths are therefore charted at 0.9 um, and its tables carry a note that
says so.

The supplies share one bias grid. Its step is the largest whole number of
mV up to 50 that divides each supply, 50 mV for 1.05, 1.2 and 1.4 V, and
it runs from 0 to the highest supply on both the gate and the drain.
Supplies that share no step of 25 mV or more are refused. The block of a
supply holds the grid up to that supply. The 1.4 V block has 29 by 29
points and the 1.05 V block 22 by 22. The half-supply point of 1.05 V,
0.525 V, falls between two grid points and is interpolated.

`brelo::table::value` reads a table at any bias and width within its axes
and at a charted supply and length. Between grid voltages it interpolates
linearly, except for a current that is positive at both gate voltages,
which it interpolates in its logarithm along the gate so that it holds
below threshold. Between two charted widths it interpolates the value per
um linearly in 1 / W, since the kit's width terms go as 1 / W. A supply or
length that is not charted, and a width or voltage outside the axes, fail.

## 2. Runs

The command of `make char` is given below, as typed.

```
bin/brelo char -dev {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_03v3_nvt} -vdd {1.05 1.2 1.4}
```

Its options are listed below. A shell splits a braced list into words, and
brelo joins them again.

| Option | Default | Meaning |
|---|---|---|
| -dev | the four devices above | devices, by the kit's name less sky130_fd_pr__ |
| -vdd | the targets' corner supplies and supply ranges | supplies in V, in whole mV |
| -temp | the temperatures of the targets' corners | temperatures in C, each run at each process of the targets |
| -target | all files in targets/ | targets whose corners are charted |
| -cores | the cores this process may use (nproc) | ngspice processes at once |
| -seed | 1 | seed of the mismatch samples |
| -out | build/char | folder of the tables, emptied first |

An unknown command or option, a missing value, a device the kit does not
have or a value out of range stops brelo with one line on stderr and
status 2 before anything is written. Because char empties its output
folder, it also refuses a folder that holds anything and lacks the mark,
`.brelo-char`, that char writes there first. A garbled target file stops it with
status 1 and a line that names the file and the key.

The kit's combined library is loaded once for each process, with
`.lib sky130.lib.spice PROCESS`, and that one ngspice process runs all
devices, supplies and temperatures of its process. Each temperature is one
sweep, a nested DC analysis over the bias grid and then two AC analyses at
each grid point, the first with the gate driven and the second with the
drain driven. Each device, width and length is one finger behind its own
gate and drain ammeters, and a capacitance is the imaginary part of the
driven ammeter's current over the angular frequency at 1 MHz, signed by
the polarity. At 0 V on the drain BSIM4 swaps source and drain on the sign
of a residue and the drain charge of a long finger jumps. The AC points
of that column are taken at 1 mV. A second process loads the tt_mm
section for the mismatch samples of section 4.

Each ngspice process has its own folder under `build/char/run`, starts
from `benches/spiceinit` with one thread, and writes raw files that brelo
reads and then deletes. A run that exits non-zero, prints an error or one
of the control language's complaints, or runs without the kit's
compatibility mode fails the command.

ngspice's operating-point capacitances cannot stand for the tables,
because they leave the overlap out. handcheck-cgg-op reads 0.570 fF of
cgg by .op for a 1 by 0.15 um nfet_01v8_lvt finger at 0.6 V on gate and
drain, 0.54 of the table's 1.064 fF.

## 3. Hand Checks

tests/handcheck.test compares the tables of `make char` with second
simulations and with the kit. Each check, its tolerance and its result in
the `.ci/run` of commit 0ad72f1 are listed below. The voltages are those of the gate and the drain.

| Test | Table value | Second simulation | Tolerance | Result |
|---|---|---|---|---|
| handcheck-id-nfet | id, nfet_01v8_lvt, tt, 1.44 by 0.15 um, 0.8 V, 0.3 V | .op of one finger | 0.1 % | 0.00 % |
| handcheck-id-pfet | id, pfet_01v8_lvt, ss_cold, 3 by 0.5 um, 0.9 V, 0.45 V | .op with source and body at 1.2 V | 0.1 % | 0.00 % |
| handcheck-id-width | id, nfet_01v8_lvt, tt, 1.2 um between 1 and 1.44 um, 0.8 V, 0.6 V | .op at 1.2 um | 1 % | -0.15 % |
| handcheck-id-width-pfet | id, pfet_01v8, ff_hot, 2.5 um between 2.08 and 3 um, 1.4 V, 0.7 V | .op at 2.5 um | 1 % | +0.24 % |
| handcheck-cgg | cgg, nfet_01v8_lvt, tt, 3 by 0.15 um, 0.6 V, 0.6 V | charge of a 20 mV gate ramp over 20 ns | 2 % | +0.02 % |
| handcheck-cdd | cdd, nfet_01v8_lvt, tt, 3 by 0.15 um, 0 V, 0.6 V | charge of a 20 mV drain ramp over 20 ns | 2 % | -0.29 % |
| handcheck-avt-nfet_01v8_lvt | fitted A_VT | the kit's matching constant, 5.456 mV um | 5 % | +0.90 % |
| handcheck-avt-pfet_01v8_lvt | fitted A_VT | the kit's matching constant, 10.89 mV um | 5 % | -1.66 % |
| handcheck-avt-pfet_01v8 | fitted A_VT | the kit's matching constant, 5.856 mV um | 5 % | -11.15 %, listed miss |
| handcheck-sigma-unit | sigma of ln id by the fit, nfet_01v8_lvt 0.5 by 12 um, 0.6 V, 1.2 V | 200 parts at seed 2 | 20 % | -3.14 % |
| handcheck-sigma-switch | sigma of ln id by the fit, pfet_01v8 0.5 by 0.15 um, 0.9 V, 0.6 V | 200 parts at seed 2 | 20 % | +2.58 % |

The sigma by the fit is (gm / id) sigma_VT and sigma_beta added in
quadrature, with gm / id taken from the tt table 50 mV either side of the
gate voltage. The 20 % tolerance is four times the 5 % standard error of
a 200-sample sigma and still catches a factor of 2. handcheck-seed runs
twenty IDAC unit fingers three times and holds that seed 1 gives the same
parts twice and seed 2 other parts.

## 4. Mismatch

The mismatch process runs 200 fingers of each size in one netlist at
tt_mm, 27 C and the drain at 1.2 V, with the seed of `-seed`. The kit draws
the threshold shift of each finger on its own, so one DC sweep of the gate
from 0 to 1.2 V in 25 mV steps gives 200 parts of each size. The sizes are
the charted lengths of a device at widths of 0.5 and 2 um.

For each size the mean of ln id over the parts is the nominal curve, and
g is its slope in the gate voltage. A part then follows
ln(id / id_nominal) = -g dVT + dB wherever the nominal current and its
neighbours exceed 1 nA, and a least-squares line through those points
gives the part's threshold shift dVT and its relative gain error dB.
sigma_VT and sigma_beta of a size are the sample sigmas of its 200 parts,
and A_VT and A_beta of a device are fitted through the origin as
sigma = A / sqrt(W L) over its sizes. `build/char/mismatch.tsv` holds one
row a size with its sigmas, the sample count, the seed and the device's
coefficients. The coefficients of the `.ci/run` of commit 0ad72f1 are
listed below.

| Device | Sizes | A_VT (mV um) | A_beta (% um) |
|---|---|---|---|
| nfet_01v8_lvt | 10 | 5.505 | 0.172 |
| pfet_01v8_lvt | 12 | 10.709 | 1.215 |
| pfet_01v8 | 2 | 5.203 | 0.301 |
| nfet_03v3_nvt | 4 | 12.834 | 0.349 |

The kit models mismatch as a threshold shift only, so A_beta is what the
straight line leaves over from the threshold, and the sizer takes it as a
margin. nfet_03v3_nvt scales its shift by 1.37 (0.26 / W + 0.974), and a
single A_VT describes it only roughly. Its sigma_VT runs from 10.1 mV at
2 by 0.5 um to 27.8 mV at 0.5 by 0.5 um.

## 5. Listed Misses and Limits

handcheck-avt-pfet_01v8 misses. The fitted A_VT of pfet_01v8 at 0.15 um
is 11 % below the kit's constant, and its two sizes read 10 % and 14 %
below. The fit is still the figure for the sizer, because it describes
the current spread.
handcheck-sigma-switch holds the fitted sigma of a 0.5 by 0.15 um finger
to a direct 200-sample run within 3 %. Why the current of the short
p-channel finger follows only 89 % of its threshold shift was not traced.
The test prints the figures and passes while the miss stands, and fails
once the fit meets the constant.

No body bias is charted, although stage 2's switch and the NAND's series
devices run with their sources off the rail. Lengths are not
interpolated, and the sizer must pick a charted length. Temperatures other
than those of the targets' corners run only with -temp.

## 6. Speed

`make char-speed` runs `brelo char` as typed and then the same sweeps with
one library load a sweep, a sweep being one device at one temperature,
on the same two cores in one run. It then holds the tables of the two to
each other within 10 ppm, and drain currents about zero within 1e-18 A,
since the same bias point converges to slightly other last digits in a
larger or a smaller netlist. The figures of the run on commit 2f4a350, on
cores 0 and 1 while nothing else simulated, are listed below.

| Run | ngspice processes | Wall time | Ratio |
|---|---|---|---|
| brelo char as typed | 6 | 106.1 s | 1 |
| one library load a sweep | 21 | 114.8 s | 1.08 |

All 21 tables agreed. A run on commit 0ad72f1, earlier the same morning,
read 130.9 s against 131.4 s, a ratio of 1.00. The library takes about 5 s
to load, and the 20 sweeps of the second run pay some 75 s more CPU for
their loads than the five process runs, yet end close to them. ngspice's
cost of one AC analysis grows faster than the netlist. In a probe of this
work, 100 AC points of 50, 100, 200 and 400 nfet_01v8_lvt fingers took
0.18, 0.95, 2.58 and 9.61 s of analysis time. The probe decks are not
kept. A deck of one device therefore runs its AC points more cheaply than
the deck of four, which pays for most of its extra loads. For the same reason char holds one finger
a size and drives gate and drain in turn. An earlier form with a second
finger a size for the drain capacitance, which was not committed, took
155.1 s as typed against 136.1 s split in a run of this work on the same
cores.
