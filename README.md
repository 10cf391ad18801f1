# rovfbb

rovfbb is a 2.44 GHz low-noise amplifier IP for the receive path of a low-power
2.4 GHz ISM radio on SKY130. It is a DC-split cascode with forward body bias: a
series MIM capacitor breaks the cascode's DC path, so the common-source and the
common-gate nfet_01v8_lvt no longer stack on the 0.60 V core rail, and both RF
p-wells sit in deep n-well, lifted above their sources by a 3-bit res_high_po
ladder on the chip's 1.8 V rail. The ladder code trims the gain once per die at
27 C, 0.60 V and 1.80 V and is then held over supply and temperature.

```
                                      VDD 0.60 V
                        +------------------+-----------------+
                        | L5 7 nH          | Lload 7 nH      |
 port 1 -- Cdc -- Lg -- RFIN --+           |                 |
 (50 ohm)  (off-chip, Q 30)    |   [M1 D] --- [C4 2 pF] --- [M2 S]   [M2 D] -- Cout -- RFOUT -- port 2
                   Rchk1 ------+-- G [M1]                    [M2] G -- Rchk2, [Cg2 5 pF]   (50 ohm)
                               +-[Cex]-S                      |
                                       Ls 2.13 nH             L4 7 nH
                                       VSS                    VSS
 IREF (PTAT, 0.10 mA at 27 C, from VDD18) -> mirror Mr1..Mr3 (body at VSS) -> RF gates through the chokes
 VDD18 1.8 V -> [ladder] (97 unit res_high_po, 8 taps, 0 to 0.371 V, nfet tree, B2 B1 B0) -> VB
 VB -> p-wells of M1 and M2 (deep n-well at VDD)

 [ ] drawn in Magic and simulated extracted; coils are lumped models (Q 10, 20 fF per nH)
```

## Results

The figures below come from one `signoff run signoff/rovfbb.toml` of this
revision, and `make results` rewrites the tables from that run's
`build/signoff/rovfbb/spec/`. The netlist is the extracted core under a
schematic top level: `rovfbb_cs`, `rovfbb_cg` and `rovfbb_ladder` are drawn in
Magic and extracted by signoff (capacitance only), while the mirror
`rovfbb_mirror` stays an xschem schematic, and the hand-written
`lna/rovfbb_lna.sp` adds the lumped coils, Cout and the estimated top-level
wires. The application circuit is `benches/rovfbb_tb.sp`. signoff calls every
such figure "on the schematic" because one leaf, the mirror, is still a
schematic. The verdict of that run is SIGNOFF PASS. `signoff run
signoff/rovfbb.toml --release`, which allows nothing open, also ended SIGNOFF
PASS, and so did `--release` on `signoff/rovfbb_cs.toml`,
`signoff/rovfbb_cg.toml` and `signoff/rovfbb_ladder.toml`. One target of the
design review, which is not a limit of the specification, stays open in
`signoff/pending`: untrimmed S21 moves more than 0.2 dB between the passive
corners (`r9_passive_shift`, out of reach after three recorded attempts in
`doc/failures.rst`).

Corners are those of the specification, plus four crossings of passives and
transistors (`tt_rc_high`, `tt_rc_low`, `ss_rc_low`, `ff_rc_high`). Every die
is trimmed at 27 C, 0.60 V and 1.80 V before its corner is run. The power
figure counts the core rail, the 0.10 mA reference (0.18 mW on the 1.8 V rail),
the ladder's 50 uA and the body current.

<!-- results: tools/results_table.py -->

| figure | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, after trim (dB) | >= 8 | 13.19 | 13.11 | 12.69 | 13.19 | 13.45 | 13.20 | 13.17 | 12.94 | 13.60 |
| S21 less typical, after trim (dB) | -1 to 1 | -0.00 | -0.08 | -0.50 | +0.00 | +0.25 | +0.01 | -0.03 | -0.26 | +0.40 |
| S21 less typical, untrimmed (dB) | printed | -0.00 | -0.88 | -1.09 | +0.13 | +0.42 | -0.64 | +0.15 | -0.18 | -0.23 |
| NF at 2.44 GHz (dB) | <= 4.5 | 2.10 | 2.05 | 2.65 | 2.12 | 1.67 | 2.13 | 1.99 | 2.42 | 1.78 |
| S11, 2.40 to 2.48 GHz (dB) | <= -7 | -17.0 | -14.4 | -14.1 | -16.5 | -15.8 | -14.3 | -17.0 | -18.0 | -14.3 |
| Rollett K, 0.1 to 10 GHz, all codes | > 1 | 2.82 | 2.91 | 3.21 | 2.71 | 2.52 | 2.90 | 2.75 | 3.02 | 2.64 |
| S12, 0.1 to 10 GHz, all codes (dB) | <= -20 | -41.6 | -43.7 | -43.6 | -39.3 | -39.4 | -42.4 | -40.6 | -41.6 | -41.1 |
| VB at code 7 (V) | <= 0.4 | 0.371 | 0.353 | 0.352 | 0.389 | 0.390 | 0.371 | 0.371 | 0.352 | 0.390 |
| largest step, codes 0 to 6 (dB) | <= 0.5 | 0.26 | 0.33 | 0.25 | 0.18 | 0.24 | 0.27 | 0.25 | 0.23 | 0.26 |
| power at tt (mW) | <= 5 | 2.03 |  |  |  |  |  |  |  |  |
| power at tt against the budget (mW) | <= 2.5 | 2.03 |  |  |  |  |  |  |  |  |
| NF at tt, stretch (dB) | <= 3.5 | 2.10 |  |  |  |  |  |  |  |  |
| S21 at 0.50 V, stretch (dB) | >= 8 | 12.82 |  |  |  |  |  |  |  |  |
| S21 at tt less S21_TYP (dB) | -0.05 to 0.05 | -0.000 |  |  |  |  |  |  |  |  |
| M1 inversion coefficient, code 0 | >= 2 | 2.69 | 2.61 | 2.56 | 2.75 | 3.01 | 2.70 | 2.69 | 2.56 | 3.02 |
| VB monotonic in code (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ladder current (uA) | printed | 50.0 | 42.3 | 41.0 | 60.0 | 61.9 | 44.0 | 58.4 | 54.5 | 46.6 |
| body current at 70 C (uA) | printed |  |  | 3.0e-04 | -2.5e-05 |  |  |  |  |  |
| RF gate bias (V) | printed | 0.734 | 0.777 | 0.774 | 0.689 | 0.693 | 0.734 | 0.734 | 0.774 | 0.693 |
| IIP3, least over the codes, model (dBm) | >= -13 | -9.9 | -10.1 | -8.5 | -9.2 | -10.6 | -9.4 | -10.2 | -9.3 | -9.8 |
| model S21 error, largest over the codes (dB) | <= 0.75 | 0.034 | 0.039 | 0.038 | 0.025 | 0.028 | 0.032 | 0.035 | 0.041 | 0.027 |

| row | limit | worst | where | status |
|---|---|---|---|---|
| ratio_cs | at most 0.05 | 0.022957  | tt, sigma/mean of 30 samples | met on the schematic |
| ratio_cg | at most 0.05 | 0.03049  | tt, sigma/mean of 30 samples | met on the schematic |
| vb7_mismatch | at most 0.4 | 0.3906 V | ff_cold sample 28 | met on the schematic |
| trim_mismatch | at least -1, at most 1 | -0.045792 dB | tt sample 20 | met on the schematic (stretch) |
| s21_mismatch_corners | at least -1, at most 1 | -0.659 dB | ss_hot sample 12 | met on the schematic |
| s21_spread_crossings | at least -1, at most 1 | -0.50233 dB | ss_hot temp=70 vdd=0.57 vdd18=1.71 | met on the schematic |
| nf_crossings | at most 4.5 | 2.6461 dB | ss_hot temp=70 vdd=0.57 vdd18=1.71 | met on the schematic |
| coil_srf | at least 2 | 2.0842  | tt | met |

<!-- end of results -->

The rows `iip3` and `model_s21` come from the Python model (bench `model`,
`rovfbb/model.py`), built at each corner from simulations of the extracted
leaves at the same process, passives, temperature and rails, and compared
there with the whole amplifier on transistors. IIP3 is a model figure; one
typical two-tone run on the schematic (`make two-tone`) reads 0.78 dB above
the model at code 0 and 0.83 dB at code 2 (`doc/model.rst`).

## Documents

| document | contents |
|---|---|
| [`doc/datasheet.rst`](doc/datasheet.rst) | ports, operating conditions, results per corner with the model beside them, IIP3 against code, power, area, plots |
| [`doc/model.rst`](doc/model.rst) | the model's block simulations and equations, its agreement with the transistors, the two-tone check |
| [`doc/trim.rst`](doc/trim.rst) | the trim procedure and the code table per corner |
| [`doc/error_budget.rst`](doc/error_budget.rst) | the spread of S21 and NF split into process, supply, temperature and trim step |
| [`doc/design_review.rst`](doc/design_review.rst) | the failing cases found in the plan and the row or run that covers each |
| [`doc/failures.rst`](doc/failures.rst) | design failures, each with its cause and fix |

The plots in `doc/` (`s21_corners.png`, `s11_corners.png`, `nf_corners.png`,
`s21_code.png`, `iip3_code.png`) are generated by `make plots`
(`tools/plots.py`), and the tables in `doc/generated/` by `make doc-tables`
and `make error-budget`, all from the last full `signoff run`. `make
touchstone` writes a Touchstone file for each corner and code into
`build/touchstone/`, which is not committed.

The design has no logic. The ladder's three inverters are transistors inside a
drawn analog cell, and the code is held by the chip outside the IP, so there
is no trim logic, no RTL, no Icarus reset test and no OpenROAD flow.

## Drawn cells

Each drawn leaf has a configuration of its own, with DRC in the kit's KLayout
deck and Magic's full rules, LVS, capacitance extraction and one row on the
leaf alone at tt, ss_hot and ff_cold. Each of the three ends SIGNOFF PASS in CI.
The figures below are from `signoff run signoff/CELL.toml` on the extracted
cell, and the area is its LVS figure `CELL.area_um2`.

| cell | row, tt | ss_hot | ff_cold |
|---|---|---|---|
| `rovfbb_cs` | fT 13.8 GHz | 12.2 GHz | 15.7 GHz |
| `rovfbb_cg` | C4 transfer +0.43 dB | +0.69 dB | +0.02 dB |
| `rovfbb_ladder` | VB at code 7 0.371 V | 0.353 V | 0.390 V |


| cell | configuration | row on the cell alone | area |
|---|---|---|---|
| `rovfbb_cs` | `signoff/rovfbb_cs.toml` | fT of M1 with Cex, 11.5 to 20 GHz | 424 um2 |
| `rovfbb_cg` | `signoff/rovfbb_cg.toml` | C4 into M2's source, -3 dB or more | 5708 um2 |
| `rovfbb_ladder` | `signoff/rovfbb_ladder.toml` | VB at code 7, 0.4 V or less | 25072 um2 |

The planted layout fault (`tests/faults/cg2_not_mirrored.patch`) draws Cg2
unmirrored, which shorts G to VSS, and LVS of `rovfbb_cg` catches it. The
pictures `doc/rovfbb_cs.png`, `doc/rovfbb_cg.png` and `doc/rovfbb_ladder.png`
are generated by `make layout-png` (`tools/layout_png.py`) from the GDS that
the scripts write.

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
source, runs `make test`, runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

Runs that CI leaves out are make targets, and their results are recorded in
the documents:

| target | runs | time |
|---|---|---|
| `make two-tone` | two-tone transients at tt on the schematic, and the model at the same corner | about 3 min |
| `make error-budget` | the model bench three times at each of the nine corners | about 2 min |
| `make trim-target` | the tt trim sweep, which writes `rovfbb/trim.py` and `rovfbb/trim_code.sp` | under 1 min |
| `make results`, `make doc-tables`, `make plots`, `make touchstone` | tables, plots and Touchstone files from the last full `signoff run` | seconds |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics `rovfbb_cs`, `rovfbb_cg`, `rovfbb_mirror`, `rovfbb_ladder` (typed out by `gen_ladder.py`) |
| `layout/` | Magic Tcl scripts of the three drawn leaves |
| `lna/` | hand-written top level `rovfbb_lna.sp` and the coil model `rovfbb_coil.sp` |
| `benches/` | application circuit `rovfbb_tb.sp`, the plain decks and the decks of the drawn cells alone |
| `rovfbb/` | command benches, S-parameter and noise reductions, trim pick, trim target (`trim.py` and `trim_code.sp` are generated by `make trim-target`), the model (`model.py` with its block simulations in `blocks.py`) and the two-tone bench (`two_tone.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases and planted faults |
| `tools/` | results table, layout pictures, plots, Touchstone files, document tables and the error budget |
| `doc/` | datasheet, model, trim, error budget, design review, design failures, plots and layout pictures |

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | RF input and M1 gate, DC-biased by the mirror, AC-coupled on the board |
| RFOUT | out | RF output through Cout |
| VDD | supply | 0.60 V core rail (0.57 to 0.63 V) |
| VDD18 | supply | 1.80 V rail for the ladder (1.71 to 1.89 V) |
| VSS | ground | ground and substrate |
| IREF | in | reference current into the mirror, 0.10 mA at 27 C, proportional to absolute temperature |
| B2, B1, B0 | in | trim code, 1.8 V logic, B2 is the MSB |
