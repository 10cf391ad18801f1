# rovfbb

rovfbb is a 2.44 GHz low-noise amplifier IP for the receive path of a low-power
2.4 GHz ISM radio on SKY130. It is a DC-split cascode with forward body bias: a
series MIM capacitor breaks the cascode's DC path, so the common-source and the
common-gate nfet_01v8_lvt no longer stack on the 0.60 V core rail, and both RF
p-wells sit in deep n-well, lifted above their sources by a 3-bit res_high_po
ladder on the chip's 1.8 V rail. The ladder code trims the gain once per die at
27 C, 0.60 V and 1.80 V and is then held over supply and temperature.

The IP is one drawn macro, `rovfbb_core` (195 x 122.5 um, 23,928 um2), which
holds both RF devices, C4, Cex, Cg2, the gate-bias mirror with its chokes, the
ladder and Cout. The four coils, the off-chip gate coil and the pads stay
outside it, and so does the replica sensor of loop mode, `rovfbb_sense`, which
is a schematic until it is drawn.

Three modes are set by two 1.8 V logic pins. In code mode (LOOP and PD low)
the ladder code sets VB. In loop mode (LOOP high) the replica sensor holds M1
at eight times a PTAT reference ISENSE by moving VB, with no trim. In standby
(PD high) every bias node is pulled to VSS and the IP draws leakage only.

```
                                      VDD 0.60 V                           VDD 0.60 V
                                          |                                    |
                                       L5 7 nH                            Lload 7 nH
                                          |                                    |
 port 1 - Cdc - Lg - RFIN -+- G [M1] D -- D1 -- [C4 2 pF] -- S2 -- S [M2] D -- D2 -- [Cout 0.39 pF] - RFOUT - port 2
 (50 ohm) (off-chip, Q 30) |     S                           |        G                                     (50 ohm)
                           |   [Cex]                      L4 7 nH     +-- [Cg2 5 pF] -- VSS
                           |     S1                          |        |
                           |  Ls 2.13 nH                    VSS       |
                           |    VSS                                   |
                        [Rchk1]                                    [Rchk2]
                           |                                          |
 IREF -- [mirror Mr1..Mr3]-+-----------------------------------------+
 VDD18 -- [ladder: 97 units, 8 taps, nfet tree] -- VB -- p-wells of M1 and M2 (deep n-wells on VDD)
          B2 B1 B0                              |
 ISENSE -- rovfbb_sense (Ms, one eighth of M1, |
           on IREF's node; amplifier holds  ---+  (loop mode; LOOP and PD switch ladder, mirror, sensor)
           Ms's drain at D1 and drives VB)

 [ ] drawn in Magic as rovfbb_core and extracted with its routes; coils are lumped models (Q 10, 20 fF per nH)
```

## Results

The figures below come from one `signoff run signoff/rovfbb.toml` of this
revision, and `make results` rewrites the tables from that run's
`build/signoff/rovfbb/spec/`. Every whole-circuit bench simulates the flat
extraction of `rovfbb_core` (capacitance only) that signoff makes from the
layout, with the hand-written `lna/rovfbb_lna.sp` around it (the coils, the
estimated wires from the core's pins to the coils and pads, and the estimated
resistance of the drawing, which the extraction leaves out). The
application circuit is `benches/rovfbb_tb.sp`. The top level now holds the
replica sensor `rovfbb_sense` as a schematic, so signoff ends each bench run
with "Schematic of rovfbb_sense" and labels every whole-circuit figure a
schematic one, although the core, which carries every RF device, is the
extracted layout. The sensor is off in code mode. Every row of the
specification is met at every corner, and the verdict of that run is SIGNOFF
OPEN: the open items are all in `signoff/pending`. They are the rows of loop
mode that need the loop to regulate, which fail at ff_cold and ff_rc_high
(`doc/modes.rst`, "Range"), the sensor's drawing, and one target of the design
review that is not a limit of the specification: untrimmed S21 moves more
than 0.2 dB between the passive corners (`r9_passive_shift`, out of reach
after three recorded attempts in `doc/failures.rst`). The revision before the
modes ended SIGNOFF PASS with `--release` on the extracted core.

Corners are those of the specification, plus four crossings of passives and
transistors (`tt_rc_high`, `tt_rc_low`, `ss_rc_low`, `ff_rc_high`). Every die
is trimmed at 27 C, 0.60 V and 1.80 V before its corner is run. The power
figure counts the core rail, the 0.10 mA reference (0.18 mW on the 1.8 V rail),
the ladder's 50 uA and the body current.

<!-- results: tools/results_table.py -->

| figure | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, after trim (dB) | >= 8 | 12.63 | 12.61 | 12.14 | 12.21 | 12.88 | 12.60 | 12.57 | 12.30 | 13.07 |
| S21 less typical, after trim (dB) | -1 to 1 | -0.00 | -0.01 | -0.49 | -0.41 | +0.25 | -0.02 | -0.06 | -0.33 | +0.45 |
| S21 less typical, untrimmed (dB) | printed | -0.00 | -0.43 | -0.79 | -0.65 | -0.08 | -0.32 | -0.20 | -0.47 | +0.07 |
| NF at 2.44 GHz (dB) | <= 4.5 | 2.35 | 2.34 | 3.02 | 2.31 | 1.73 | 2.49 | 2.12 | 2.56 | 2.05 |
| S11, 2.40 to 2.48 GHz (dB) | <= -7 | -14.5 | -12.0 | -11.5 | -19.7 | -17.8 | -12.1 | -18.6 | -17.8 | -13.3 |
| Rollett K, 0.1 to 10 GHz, all codes | > 1 | 2.69 | 2.62 | 2.95 | 2.46 | 2.24 | 2.75 | 2.62 | 2.80 | 2.31 |
| S12, 0.1 to 10 GHz, all codes (dB) | <= -20 | -39.5 | -42.5 | -42.5 | -35.7 | -35.2 | -40.3 | -38.9 | -40.8 | -36.3 |
| VB at code 7 (V) | <= 0.4 | 0.371 | 0.352 | 0.352 | 0.388 | 0.389 | 0.371 | 0.370 | 0.352 | 0.389 |
| largest step, codes 0 to 6 (dB) | <= 0.5 | 0.20 | 0.29 | 0.21 | 0.10 | 0.14 | 0.21 | 0.20 | 0.20 | 0.16 |
| power at tt (mW) | <= 5 | 2.07 |  |  |  |  |  |  |  |  |
| power at tt against the budget (mW) | <= 2.5 | 2.07 |  |  |  |  |  |  |  |  |
| NF at tt, stretch (dB) | <= 3.5 | 2.35 |  |  |  |  |  |  |  |  |
| S21 at 0.50 V, stretch (dB) | >= 8 | 12.24 |  |  |  |  |  |  |  |  |
| S21 at tt less S21_TYP (dB) | -0.05 to 0.05 | -0.002 |  |  |  |  |  |  |  |  |
| M1 inversion coefficient, code 0 | >= 2 | 2.76 | 2.63 | 2.63 | 3.32 | 3.62 | 2.76 | 2.75 | 2.63 | 3.63 |
| VB monotonic in code (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ladder current (uA) | printed | 49.9 | 42.3 | 41.0 | 60.0 | 61.8 | 43.9 | 58.3 | 54.4 | 46.5 |
| body current at 70 C, picked code (uA) | printed |  |  | 6.8e-05 | 5.3e-04 |  |  |  |  |  |
| body current at 70 C, code 7 (uA) | printed |  |  | 0.054 | 0.134 |  |  |  |  |  |
| RF gate bias (V) | printed | 0.746 | 0.798 | 0.790 | 0.685 | 0.701 | 0.746 | 0.746 | 0.790 | 0.701 |
| gate bias settling, 10 pF DC block (us) | <= 5 | 3.82 | 4.30 | 4.29 | 3.28 | 3.28 | 4.35 | 3.27 | 3.20 | 4.40 |
| gate bias settling, 11 pF DC block (us) | <= 5 | 4.19 | 4.70 | 4.69 | 3.60 | 3.61 | 4.77 | 3.57 | 3.52 | 4.82 |
| IIP3, least over the codes, model (dBm) | >= -13 | -8.6 | -9.5 | -8.3 | -6.7 | -7.3 | -8.2 | -8.7 | -9.1 | -7.0 |
| model S21 error, largest over the codes (dB) | <= 0.75 | 0.089 | 0.091 | 0.087 | 0.082 | 0.082 | 0.079 | 0.098 | 0.114 | 0.070 |
| largest branch current over its design current | <= 1 | 0.882 | 0.824 | 0.953 | 0.985 | 0.982 | 0.882 | 0.882 | 0.953 | 0.983 |

| row | limit | worst | where | status |
|---|---|---|---|---|
| ratio_cs | at most 0.05 | 0.026465  | tt, sigma/mean of 30 samples | met on the schematic |
| ratio_cg | at most 0.05 | 0.025773  | tt, sigma/mean of 30 samples | met on the schematic |
| vb7_mismatch | at most 0.4 | 0.39006 V | ff_cold sample 13 | met on the schematic |
| trim_mismatch | at least -1, at most 1 | 0.080624 dB | tt sample 29 | met on the schematic (stretch) |
| s21_mismatch_corners | at least -1, at most 1 | -0.54103 dB | ss_hot sample 28 | met on the schematic |
| s21_spread_crossings | at least -1, at most 1 | -0.65416 dB | ff_cold temp=70 vdd=0.57 vdd18=1.71 | met on the schematic |
| nf_crossings | at most 4.5 | 3.0176 dB | ss_hot temp=70 vdd=0.57 vdd18=1.71 | met on the schematic |
| coil_srf | at least 2 | 2.0842  | tt | met |

<!-- end of results -->

The rows `iip3` and `model_s21` come from the Python model (bench `model`,
`rovfbb/model.py`), built at each corner from simulations of the extracted
leaves at the same process, passives, temperature and rails, with the
capacitance that the core's own extraction adds on each RF net. The model is
compared there with the whole amplifier on transistors. IIP3 is a model
figure, and `make two-tone` checks it against two-tone transients on the
extracted core at tt, ss_hot and ff_cold (`doc/model.rst`).

## Modes

Each figure is from the same `signoff run signoff/rovfbb.toml`, on the
extracted core with the sensor's schematic (`doc/modes.rst` has every corner).

| figure | code mode | loop mode | standby |
|---|---|---|---|
| pins | LOOP low, PD low, code B2..B0 | LOOP high, PD low, ISENSE 0.22 mA at 27 C | PD high, IREF and ISENSE off |
| S21 at 2.44 GHz, tt (dB) | 12.63 at code 2, trimmed (`sparam`) | 12.59, no trim (`loop`) | - |
| S21 less S21_TYP over the nine corners (dB) | -0.49 to +0.45, trimmed (`sparam`) | -1.05 to -0.03, no trim (`loop`) | - |
| least S21 over the corners (dB) | 12.14 (`sparam`) | 11.58 (`loop`) | - |
| NF, tt and worst (dB) | 2.35 and 3.02 (`noise`) | 2.37 and 2.99 (`loop`) | - |
| worst S11, K, S12 | -11.5 dB, 2.24, -35.2 dB (`sparam`) | -11.6 dB, 2.62, -36.8 dB (`loop`) | - |
| power at tt (mW) | 2.07 (`power`) | 2.39 (`loop`) | 0.074 uA at ff_hot, LOOP low (`standby`) |
| VB at tt (V) | 0.037 (code 2) | 0.164, 0.009 to 0.280 over the corners (`loop`) | 0 |
| phase margin of the loop | - | 82.9 degrees at tt, 73.5 to 92.9 at seven corners, none at ff_cold and ff_rc_high (`loopgain`) | - |
| wake-up from PD falling (us) | 3.21 to 4.40 (`wakeup`) | 3.17 to 4.44 (`wakeup`) | - |

Loop mode meets its RF rows (S21 8 dB or more, NF, S11, K and S12) at every
corner and its power row at tt. At ff_cold and ff_rc_high the loop rests at
its bottom stop, so the rows on its margin to the stops, phase margin and
start-up are open there (`signoff/pending`). The no-trim spread is a stretch
row and reads -1.05 dB at ff_hot. Standby current (1 uA or less at ff_hot)
and wake-up (5 us or less at every corner) are met.

The gate bias settles through Rchk1 and the off-chip input DC block. The rows
`gate_settle` and `gate_settle_bound` time M1's current to within 2 % of its
final value after the references switch on, with every capacitor empty
(bench `settle`), for the application circuit's 10 pF block and for 11 pF, the
largest that the datasheet allows.

## Differential variant

`rovfbb_diff` is the LNA for a zero-IF receiver. Each side is the
single-ended half circuit at the same currents, the two sides share one
mirror, one ladder and one sensor, and L5, L4 and Lload become centre-tapped
spirals of 7.2 nH. This first cut is the whole circuit at tt on schematic
leaves (`xschem/rovfbb_cs2.sch`, `rovfbb_cg2.sch`, `rovfbb_mirror2.sch`) with
estimated wire loads and the single-ended macro's resistance estimates on
each side. `doc/diff.rst` describes it.

```
             +---------------------- rovfbb_diff_core -----------------------+
 RFINP - Lg -+ side P: M1P, CexP | D1P - C4 - S2P, CsP | M2P, CdP | CoutP     +- RFOUTP
 RFINN - Lg -+ side N: M1N, CexN | D1N - C4 - S2N, CsN | M2N, CdN | CoutN     +- RFOUTN
 (Q 30 each) | shared: mirror2 (one choke to each M1 gate), ladder, VB on both |
             | p-wells, Cg2 on the common M2 gate, sensor on mean(D1P, D1N)   |
             +---+-----------------+-----------------+-----------------+-----+
                 |                 |                 |                 |
           Ls 2.13 nH a side   L5 D1P-D1N        L4 S2P-S2N      Lload D2P-D2N
           to VSS              tap on VDD        tap on VSS      tap on VDD
                               (spirals 7.2 nH end to end, Q 10, k = 0)
```

Each figure is from `signoff run signoff/rovfbb_diff.toml` of this revision,
on the schematic leaves at tt, code 2 (the trim's pick), except the last two
rows, which are from `make coupling` and `make kick`. The run ends SIGNOFF
PASS, and its rows are at tt only. The other corners, the mismatch rows and
the drawn pair leaves are open in `signoff/pending`.

| figure | row | code mode | loop mode |
|---|---|---|---|
| Sdd21 at 2.44 GHz (dB) | >= 8 | 11.84 (`sparam`) | 11.73 (`loop`) |
| Sdd21 less the variant's S21_typ (dB) | within 0.05 | 0.000 (`sparam`) | - |
| differential NF, 100 ohm source (dB) | <= 4.5 | 2.21 (`noise`) | 2.25 (`loop`) |
| Sdd11, 2.40 to 2.48 GHz (dB) | <= -7 | -12.2 (`sparam`) | -12.1 (`loop`) |
| Kdd, mu, Kcc, 0.1 to 10 GHz, every code | > 1 | 15.6, 1.0001, 10.0 (`sparam`) | 19.8, 1.0001, 12.8 (`loop`) |
| Sdd12, 0.1 to 10 GHz, every code (dB) | <= -30 | -43.7 (`sparam`) | -44.8 (`loop`) |
| power (mW) | <= 5 | 3.98 (`power`) | 4.21 (`loop`) |
| Sdd21 with the spirals' halves coupled by k = 0 to 0.7 (dB) | printed | 11.845 at every k, Kcc 12.5 to 173 (`make coupling`) | - |
| VDD kick at ff_cold, tap floating, last over first 20 ns | printed | 5.3e-12 differential, 6.3e-8 common (`make kick`) | - |

## Drawn cells

Every cell is drawn by a short Magic Tcl script in `layout/` that places the
kit's device procedures and joins them with straight wires. Each has a
configuration of its own with DRC in the kit's KLayout deck and Magic's full
rules, LVS, capacitance extraction and one row on the cell alone at tt, ss_hot
and ff_cold. In CI the four leaves end SIGNOFF PASS. `rovfbb_core` ends
SIGNOFF OPEN: its row `s21_core` runs the extracted core in the top level,
which also holds the schematic sensor, so signoff holds that row to the
schematic, and it stands in `signoff/pending` until the sensor is drawn;
DRC, LVS, extraction, the LEF check and `core_area` pass. The figures below
are from `signoff run signoff/CELL.toml` on the extracted cell, and the area
is its LVS figure `CELL.area_um2`.

| cell | configuration | row on the cell alone | tt | ss_hot | ff_cold | area |
|---|---|---|---|---|---|---|
| `rovfbb_cs` | `signoff/rovfbb_cs.toml` | fT of M1 with Cex, 11.5 to 20 GHz | 14.2 GHz | 11.8 GHz | 17.8 GHz | 497 um2 |
| `rovfbb_cg` | `signoff/rovfbb_cg.toml` | C4 into M2's source, -3 dB or more | +0.19 dB | +0.66 dB | -0.91 dB | 5,762 um2 |
| `rovfbb_mirror` | `signoff/rovfbb_mirror.toml` | gate bias from the PTAT reference, 0.675 to 0.80 V | 0.746 V | 0.790 V | 0.701 V | 4,047 um2 |
| `rovfbb_ladder` | `signoff/rovfbb_ladder.toml` | VB at code 7, 0.4 V or less | 0.371 V | 0.352 V | 0.389 V | 9,123 um2 |
| `rovfbb_core` | `signoff/rovfbb_core.toml` | S21 at the typical code, untrimmed, 8 dB or more (held to the schematic while the sensor is not drawn; open in `signoff/pending`) | 12.84 dB | 12.06 dB | 12.75 dB | 23,928 um2 |

`rovfbb_core` places the four leaves and Cout (`layout/rovfbb_core.tcl`). The
mirror and the ladder carry the switches of the modes, and LOOP, PD and VB
leave the core at its top edge, LOOP and PD on metal 2 in a strip over the
leaves. The RF pins stand under or over their ports, so the RF routes are 2.2 to 6 um
wide and short, and one metal 2 VSS bar along the bottom edge joins every
leaf's substrate ring. The
script also writes the GDS and a LEF (`build/layout/rovfbb_core.gds` and
`.lef`, not committed), and signoff's LEF check reads the LEF. The core's
configuration adds the project row `core_area` (30,000 um2 or less). signoff
does not check antennas, so `make antenna` runs Magic's antenna check on the
core in CI (`tools/antenna_check.py`), and it reports no violation. The
leaves' well and substrate ties carry no device, so the flat LVS matches them
whatever they reach. `make wells` (`tools/well_check.py`) reads Magic's
hierarchical extraction of the core in CI and holds each such port to the net
that `lna/rovfbb_core.sp` gives it: both deep n-wells on VDD and the
common-source cell's substrate ring on VSS.

signoff does not check current density either. `make cuts` checks every cut
group and strap section on the core's DC paths against the DC limits of the
kit's technology LEF (`tools/cut_check.py` with the hand-written
`layout/rovfbb_core_em.toml`), and it passes in CI. Each path is sized for
the largest current of its branch over the eight codes at any corner (3.0 mA
for M1, 2.0 mA for M2), and the project row `dc_current` holds the simulated
currents to those figures. The extraction has no resistance and the kit's
nfet models no gate resistance, so every testbench and the model take lumped
estimates of the drawn gate, cut and route resistance from
`lna/rovfbb_lna.sp` (`doc/datasheet.rst`, "Resistance and current density").

![rovfbb_core](doc/rovfbb_core.png)

Two planted faults are circuit slips. `tests/faults/cout_dropped_digit.patch`
draws Cout at 3.75 x 3.75 um in both the core's netlist and its script, so LVS
still matches and `s21_tt` fails. `tests/faults/iref_decade_low.patch` enters
the reference a decade low, which fails the model's `iip3` row. The layout
fault `tests/faults/cg2_not_mirrored.patch` draws Cg2 unmirrored, which shorts
G to VSS, and LVS of `rovfbb_cg` catches it. `tests/faults/d1_single_cut.patch`
leaves one via3 cut in M1's drain port, which DRC and LVS pass, and
`tests/cases/test_layout_faults.py` shows that the cut check catches it.
`tests/faults/cg_nwell_off_port.patch` places the stack that ties M2's deep
n-well 0.3 um off the common-gate cell's NW port, which DRC and LVS pass, and
the same test file shows that the well check catches it.
`tests/faults/sense_inputs_swapped.patch` swaps the loop amplifier's inputs,
and the typical die's start-up row `loop_startup_tt` catches it. The pictures in `doc/` of each
cell are generated by `make layout-png` (`tools/layout_png.py`) from the GDS
that the scripts write.

## Documents

| document | contents |
|---|---|
| [`doc/datasheet.rst`](doc/datasheet.rst) | ports, operating conditions, results per corner with the model beside them, IIP3 against code, power, area, plots |
| [`doc/model.rst`](doc/model.rst) | the model's block simulations and equations, its agreement with the transistors, the two-tone check |
| [`doc/trim.rst`](doc/trim.rst) | the trim procedure and the code table per corner |
| [`doc/error_budget.rst`](doc/error_budget.rst) | the spread of S21 and NF split into process, supply, temperature and trim step |
| [`doc/design_review.rst`](doc/design_review.rst) | the failing cases found in the plan and the row or run that covers each |
| [`doc/failures.rst`](doc/failures.rst) | design failures, each with its cause and fix |
| [`doc/modes.rst`](doc/modes.rst) | standby and loop mode: the replica sensor, its benches and results per corner, and the loop's range |
| [`doc/diff.rst`](doc/diff.rst) | the differential variant: its cells, spirals, testbenches and results at tt |

The plots in `doc/` (`s21_corners.png`, `s11_corners.png`, `nf_corners.png`,
`s21_code.png`, `iip3_code.png`) are generated by `make plots`
(`tools/plots.py`), and the tables in `doc/generated/` by `make doc-tables`
and `make error-budget`, all from the last full `signoff run`, except the
two-tone table (`make two-tone`) and the pin table (`make pins`). `make
touchstone` writes a Touchstone file for each corner and code into
`build/touchstone/`, which is not committed.

The design has no logic. The ladder's three inverters are transistors inside a
drawn analog cell, and the code is held by the chip outside the IP, so there
is no trim logic, no RTL, no Icarus reset test and no OpenROAD flow.

## Quick start

A fresh machine needs ngspice, xschem, Magic, the SKY130 PDK under
`$PDK_ROOT`, Python 3 and the sign-off command `signoff`. `signoff` is
required: it is the project's sign-off, and only a run that ends in SIGNOFF
PASS is signed off. Both commands below install numpy, scikit-rf, pytest and
matplotlib with pip first.

Run the LNA at typical and print its figures (S-parameters, noise, power and
the model):

    make sim

Run the tests:

    make test

`.ci/run` installs the Python packages, builds the netlists and layouts from
source, runs Magic's antenna check, the cut check and the well check on the
core (`make antenna`, `make cuts`, `make wells`), runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

Runs that CI leaves out are make targets, and their results are recorded in
the documents:

| target | runs | time |
|---|---|---|
| `make two-tone` | two-tone transients on the extracted core at tt, ss_hot and ff_cold, the model at the same corners, and their comparison | about 25 min |
| `make error-budget` | the model bench three times at each of the nine corners | about 2 min |
| `make trim-target` | the tt trim sweeps, which write `rovfbb/trim.py` and `rovfbb/trim_code.sp`, and the variant's `rovfbb/trim_diff.py` | under 1 min |
| `make diff-sim` | the differential variant at tt: S-parameters, noise, power and loop mode | under 1 min |
| `make coupling` | the variant's 4-port sweep with the spirals' halves coupled by 0, 0.3, 0.5 and 0.7 | under 1 min |
| `make kick` | a transient kick on VDD at ff_cold with the bench balun's tap floating | under 1 min |
| `make results`, `make doc-tables`, `make plots`, `make touchstone` | tables, plots and Touchstone files from the last full `signoff run` | seconds |
| `make pins`, `make layout-png` | the core's pin table from its LEF, and the layout pictures | seconds |
| `make cut-table` | the datasheet's current density table from the cut check | seconds |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics `rovfbb_cs`, `rovfbb_cg`, `rovfbb_mirror`, `rovfbb_ladder` (typed out by `gen_ladder.py`), the loop mode's replica sensor `rovfbb_sense` (typed out by `gen_sense.py`, not drawn yet) and the differential variant's pair leaves `rovfbb_cs2`, `rovfbb_cg2` and `rovfbb_mirror2` |
| `layout/` | Magic Tcl scripts of the four drawn leaves and of the core |
| `lna/` | hand-written `rovfbb_core.sp` (the core's level above its leaves), the top level `rovfbb_lna.sp`, the coil model `rovfbb_coil.sp`, and the differential variant's `rovfbb_diff_core.sp`, `rovfbb_diff.sp` and centre-tapped spiral `rovfbb_coil_ct.sp` |
| `benches/` | application circuits `rovfbb_tb.sp` and `rovfbb_diff_tb.sp`, the plain decks and the decks of the drawn cells alone |
| `rovfbb/` | command benches, S-parameter and noise reductions, trim pick, trim target (`trim.py` and `trim_code.sp` are generated by `make trim-target`), the resistance estimates put into the extracted netlist (`resistance.py`), the model (`model.py` with its block simulations in `blocks.py` and the core's extracted capacitance in `parasitics.py`), the two-tone bench (`two_tone.py`), the sensor's loop-gain bench (`loop.py`), and the differential variant's benches (`diff.py`), mixed-mode reduction and bench balun (`mixed.py`) and trim target (`trim_diff.py`, generated by `make trim-target`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases and planted faults |
| `tools/` | results table, layout pictures, pin table, antenna check, cut check, well check, plots, Touchstone files, document tables and the error budget |
| `doc/` | datasheet, model, trim, error budget, design review, design failures, plots and layout pictures |

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF input and M1 gate, DC-biased by the mirror, AC-coupled on the board |
| RFOUT | out | RF output through Cout |
| LOOP | in | 1.8 V logic, high for loop mode |
| PD | in | 1.8 V logic, high for standby |
| ISENSE | in | loop mode's reference current into the sensor, 0.22 mA at 27 C, proportional to absolute temperature |
| VDD | supply | 0.60 V core rail (0.57 to 0.63 V) |
| VDD18 | supply | 1.80 V rail for the ladder (1.71 to 1.89 V) |
| VSS | ground | ground and substrate |
| IREF | in | reference current into the mirror, 0.10 mA at 27 C, proportional to absolute temperature |
| B2, B1, B0 | in | trim code, 1.8 V logic, B2 is the MSB |
