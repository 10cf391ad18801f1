Design review
=============

The plan was reviewed before design work began. Each failing case below was
worked by hand from the kit's model parameters and the reference paper. The
plan was then fixed, and the table names the row or run that now covers each
case. Figures are from ``signoff run signoff/rovfbb.toml`` unless another
run is named, on the flat extraction of the drawn core ``rovfbb_core`` under
the hand-written top level. R1 to R11 are from the first review, C1 and C2
from a second review of the plan, R12 to R20 from the review of the first
cut, R21 to R25 and R31 from the review of the drawn leaves and the
model, and R32, R33 and R38 from the review of the drawn macro. R26 to R30 concern
the standby and closed-loop modes, and R34 to R37 the differential variant,
which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - A die trimmed one code high drifts 0.5 to 0.65 dB from 27 to 70 C and
       loses up to 0.4 dB on the low rails, so ss_hot and ff_cold leave the
       1 dB window
     - serious
     - Typical code at 37 mV, inner taps 18.6 mV apart, coarse outer codes,
       L4 of 7 nH with C4 of 2 pF, M2 at 0.68 of M1's current
     - Row ``s21_spread`` at every corner: -0.48 to +0.45 dB. Held code at tt
       (``signoff sim signoff/rovfbb.toml sparam --corner tt --at temp=0,70``):
       +0.17 dB at 0 C, -0.28 dB at 70 C. Largest inner step (row
       ``trim_step``): 0.29 dB at ss_cold
   * - R2
     - M1 at IC 0.8 to 0.9 at code 0 with Q_in of 1.5 to 2 gives IIP3 of -12
       to -18 dBm, and equation (20) of the paper reads several dB high
     - serious
     - M1 at IC 2 or more at code 0, Q_in of 1.5, a model fit of both stages
       with Q_in squared
     - Row ``ic_code0``: IC 2.63 at ss_rc_low, 3.63 at most, 2.76 at tt, from
       the terminal gm over ID (doc/failures.rst). Row ``iip3`` (bench
       ``model``): -9.52 dBm at worst (ss_cold, code 0), -8.55 dBm at tt.
       ``make two-tone`` at tt, ss_hot and ff_cold (R31). Q_in as VGS over
       the source EMF (bench ``model``) is 1.24 to 1.50 at the picked codes,
       so ss_rc_low (1.495, code 4) sits at the 1.5 asked, with its IIP3
       at -9.12 dBm. The bias bench divides by twice the port voltage and
       reads 1.28 at tt, where the model reads 1.39
   * - R3
     - A resistor given ``temp=16.85`` is noisy at 317 K in this ngspice, and a
       noisy port-2 load is counted, so a 6 dB pad reads 9.03 dB
     - serious
     - Load with ``noisy=0``, source at the circuit temperature referred to
       290 K in the reduction, no ``temp=`` on resistors
     - pytest ``tests/cases/test_meas_noise.py``: the pad reads 6.02 dB at
       290 K and 6.58 dB at 70 C, and 9.03 dB with a noisy load
   * - R4
     - A stale trim target lets a die pass while it is 1.05 dB from typical
     - serious
     - ``make trim-target`` writes S21_TYP from the tt run
     - Row ``s21_typ_check`` at tt: -0.000001 dB
   * - R5
     - A probe or an ammeter for the body current does not survive extraction
       and would void the power figure
     - serious
     - Body bench of its own, i_body = (V_open - V_B) / R_th, power from the
       supply currents alone
     - Bench ``body`` at ff_hot on the extracted core: the die picks code 6
       and the body current reads 0.40 nA through a 3.0 kOhm tap. Before the
       core was drawn, the same run read -0.02 nA on the extracted leaves
       (code 0) and 0.25 pA with ``--schematic`` (code 2). All of these are
       far under the 1 uA of the plan, so the 10 % comparison has no
       meaning here. VB at code 7 droops 0.59 mV at ff_hot. Row
       ``body_current`` at ss_hot: 0.04 nA, and R22 for code 7
   * - R6
     - Sizing without Cgd's Miller term and the pad gives Re(Zin) of 11 to
       26 ohm and S11 of -4 to -7 dB
     - serious
     - Input capacitance with Cgd (1 + Av) and Cpad, Ls from gm1 Ls / C_in,
       and Cex across M1 (see doc/failures.rst)
     - Row ``s11`` at tt: -14.5 dB, ``s21_tt`` 12.63 dB. Bias bench at tt:
       gm1 20.4 mS at the terminals. Row ``ft_cs`` of ``signoff/rovfbb_cs.toml``
       on the extracted cell: 14.2 GHz at tt, with Cex and the wiring
       included. The first cut's schematic read Cgs 43 fF,
       Cgd 1.7 fF and Cgg 55 fF from device probes, which extraction
       does not keep
   * - R7
     - Code 7 at 0.38 V reaches 0.399 V at 1.89 V, and resistor mismatch puts
       a quarter of ff dies over 0.4 V
     - minor
     - Code 7 at 0.371 V (20 of 97 equal units), wide 5.73 um units
     - Row ``vbs_max``: 0.390 V at ff_cold. Row ``vb7_mismatch``: 0.3904 V at
       most over 30 samples each at ff_cold and ff_hot. Row ``vb7_alone`` of
       ``signoff/rovfbb_ladder.toml`` on the extracted ladder: 0.3891 V at
       ff_cold
   * - R8
     - Mr of 3 um2 gives a ratio sigma of 4.5 to 4.8 %
     - minor
     - Mr of 7.5 um2 with M1's finger width, now 9 um2 in three segments
       (R16)
     - Rows ``ratio_cs`` 2.6 % and ``ratio_cg`` 2.9 % at tt
   * - R9
     - L4 of 2 nH with C4 of 1 pF moves A_int by -0.78 dB at the high
       capacitor corner
     - minor
     - L4 of 7 nH with C4 of 2 pF, L5 of 7 nH
     - The interstage alone holds: on the extracted core at tt, C4 raised by
       the 11.5 % of the high MIM corner moves S21 by -0.08 dB (an
       exploration sweep on the core before its resistance was counted, not
       kept). The whole amplifier does not, as written. Untrimmed S21 at the
       typical code moves by -0.32 dB at ``tt_rc_high`` and -0.20 dB at
       ``tt_rc_low`` on the drawn core. The input match carries most of it
       (Cex alone -0.28 dB, Cout -0.13 dB on the schematic). Trimmed, the
       same dies read -0.02 and -0.06 dB. Out of reach after
       the three attempts recorded in doc/failures.rst, and listed in
       signoff/pending
   * - R10
     - ``rovfbb_cs`` had no VSS port for its deep n-well junction
     - minor
     - VSS port added
     - LVS of ``rovfbb_cs`` matches with VSS as a port, the substrate tap
       ring outside the deep n-well (``signoff run signoff/rovfbb_cs.toml``)
   * - R11
     - 0.8 uA of body current through a 15 kOhm tap droops VB by 12 mV
     - minor
     - Ladder at 50 uA, tap source resistance of 8 kOhm or less
     - Body bench at ff_hot on the extracted core: 0.59 mV of droop at code
       7, and 0.32 mV at ss_hot
   * - C1
     - Coarse outer steps near the ss pick leave dies between the tested
       corners up to 0.5 dB off target
     - serious
     - Steps of 0.5 dB or less over every code a corner picks (codes 0 to 6)
     - Row ``trim_step`` at every corner: 0.29 dB at most. The corners pick
       codes 2 to 6
   * - C2
     - The table never runs a slow die at high rails and low temperature, so
       a die can leave the window unseen
     - serious
     - Rail and temperature crossings for each process, and four corners with
       passives opposed to the transistors
     - Row ``s21_spread_crossings``: -0.65 dB at worst (ff, 70 C, 0.57 V,
       1.71 V). Row ``nf_crossings``: 3.02 dB at worst (ss, 70 C, 0.57 V).
       Row ``s21_spread`` at the four crossing corners: -0.33 to +0.45 dB.
       On the extracted core, the ladder, mirror, bias, body, power and
       sparam benches were run once outside CI at ss_cold and ff_hot at the
       same crossings (``signoff sim ... --at vdd=0.57,0.63 --at
       vdd18=1.71,1.89 --at temp=0,70``, again on the core with its
       resistance counted). Every block worked, the ladder stayed monotonic,
       VB at code 7 reached 0.3904 V at most over the mismatch samples, IC at
       code 0 stayed at 2.63 or more, S11 at -11.5 dB or less, K at 2.23 or
       more, and power reached 3.00 mW at ff, 70 C with both rails high
   * - R12
     - IREF of 1.15 mA costs 2.07 mW of the 3.81 mW at tt, more than the
       amplifier and more than an on-chip PTAT generator delivers
     - serious
     - Replica of three series segments at 0.10 mA, gate area kept
     - Row ``power_budget``: 2.07 mW at tt against 2.5 mW. Mirror bench at
       tt: ``iref_ua`` 100. Rows ``ratio_cs`` 2.6 %, ``ratio_cg`` 2.9 % and
       ``ic_code0`` 2.63 or more still met
   * - R13
     - A 16.3 nH load coil with no winding capacitance cannot be built, since
       the kit's 9.9 nH spiral already resonates near 3.5 GHz
     - serious
     - 20 fF per nH across every coil, Q 10 kept, coils chosen again on the
       extracted core, output match with a 7 nH coil and Cout of 0.46 pF,
       now 0.41 pF on the drawn core (doc/failures.rst)
     - Bench ``coils`` prints each self-resonance: Ls 16.7 GHz, L5, L4 and
       Lload 5.09 GHz (row ``coil_srf``: 2.08 f0). Every row at every corner
       is met with the new model, S21 12.14 dB at worst (ss_hot)
   * - R14
     - The mismatch and bias decks held the typical code as a literal, so a
       new trim target would judge the wrong die
     - minor
     - ``make trim-target`` writes ``rovfbb/trim_code.sp`` beside
       ``rovfbb/trim.py``, and every deck includes it
     - After ``make trim-target``: row ``s21_typ_check`` -0.000001 dB, rows
       ``ratio_cs`` and ``ratio_cg`` at code 2
   * - R15
     - Code 7 sits about 1 dB above code 6 and no corner picks it, while the
       documents called the ladder a trim from 0 to 0.38 V
     - minor
     - The trim table and the datasheet state that code 7 lies above the trim
       range
     - ``doc/trim.rst`` and ``doc/datasheet.rst`` state it, with the code
       table per corner from ``signoff run signoff/rovfbb.toml``: code 7 sits
       0.41 to 0.87 dB above code 6 at the trim conditions (0.67 dB at tt),
       and the corners pick codes 2 to 6
   * - R16
     - A replica with one longer channel leaves about 60 mV of M1's process
       shift uncancelled, so an ff die at code 0 sits 2.5 dB above S21_TYP
     - serious
     - Three segments of L 0.15 with M1's finger (now 8 fingers of 2.5 um
       each), IREF of 0.10 mA set by simulation
     - Bias bench on the extracted core at 27 C (``signoff sim
       signoff/rovfbb.toml bias --corner tt,ss_hot,ff_cold --at temp=27``):
       M1 at 18.1 times IREF at tt (code 2), 16.5 at ss (code 5) and 21.9 at
       ff (code 6), IC at code 0 of 2.76, 2.61 and 3.46. At 27 C the ff die
       reads 12.12 to 12.51 dB over codes 0 to 6 against S21_TYP of
       12.63 dB, and the ss die 11.98 to 12.83 dB (``doc/trim.rst``). Held
       code from 27 C to 0 and 70 C at tt: +0.17 and -0.28 dB, and row
       ``s21_spread_crossings`` at ss and ff: -0.65 to +0.25 dB
   * - R17
     - The budget's currents made 2.64 mW, over the 2.5 mW budget
     - minor
     - RF currents of 1.79 and 1.23 mA, IREF of 0.10 mA
     - Row ``power_budget``: 2.07 mW at tt
   * - R18
     - At 20 fF per nH a 10 nH coil resonates at 3.56 GHz and breaks the
       2 f0 rule
     - minor
     - Coils of 7.3 nH or less
     - Row ``coil_srf``: every coil at 2.08 f0 or more (7 nH at most)
   * - R19
     - Magic's MIM procedure stops at 30 um a side, so C4 and Cg2 would be
       drawn small with only a message on stderr
     - minor
     - C4 of two 22.3 um units and Cg2 of three 28.8 um units, repeated
       instances in the schematic, each total within 0.4 % of the single
       device
     - LVS of ``rovfbb_cg``: 6 devices and 7 ports match
       (``signoff run signoff/rovfbb_cg.toml``)
   * - R20
     - Magic extracts the deep n-well to substrate diode only under the photo
       layer, so Ddn has no layout counterpart
     - minor
     - Ddn left out of the drawn cells
     - The first LVS of ``rovfbb_cs`` and of ``rovfbb_cg`` found no such
       diode in the layout, and Ddn was removed from both schematics

Checked and found sound by the reviews: DC headroom at every corner, the deep
n-well reverse-biased by 0.12 V or more, either rail coming up first, a code
change while powered, and the CI time.

Review of the drawn leaves and the model
----------------------------------------

The landed design with three drawn leaves and a schematic mirror was read as
layout, extracted netlists and documents, and run at seven crossings that CI
does not run. Every row held. R21 to R25 and R31 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R21
     - The IP was three drawn leaves beside a schematic mirror. No layout of
       the assembled core existed, so its DRC and LVS never ran, the routes
       between leaves were four fixed capacitors, and signoff labelled every
       figure as from a schematic. Cfil was one 50 um MIM and the mirror held
       an ideal 10 fF wire capacitor
     - serious
     - The mirror drawn with Cfil as four 25 um units and no wire capacitor,
       and ``rovfbb_core`` assembled from the four leaves and Cout in one
       Magic script. Every whole-circuit bench simulates the core's flat
       extraction
     - ``signoff run signoff/rovfbb_mirror.toml`` and ``signoff run
       signoff/rovfbb_core.toml`` end SIGNOFF PASS: zero DRC errors in both
       decks, LVS match, the LEF check, and rows ``vg1_alone`` (0.701 to
       0.790 V), ``s21_core`` (12.06 dB at worst, ss_hot) and ``core_area``
       (23,422 um2 against 30,000), before the modes. With the mode pins the
       core is 23,928 um2, and since the schematic sensor joined the top
       level ``s21_core`` is held to the schematic and open in
       ``signoff/pending`` until the sensor is drawn. ``signoff sim signoff/rovfbb.toml sparam
       --corner tt`` ends "Configured netlists" with no "Schematic of" line,
       and ``signoff run signoff/rovfbb.toml`` meets every row on the
       extraction. ``make antenna`` finds no violation on the core. The
       assembly moved the output match, and Cout was drawn again at 13.75 um
       (doc/failures.rst)
   * - R22
     - The body current was printed only at the picked code, and ff_hot
       picked code 0, where VB is VSS, so the 70 C figure said nothing about
       the highest forward bias
     - minor
     - The body bench also prints the current at code 7
     - Row ``body_current_code7`` (printed): 0.043 uA at ss_hot and 0.107 uA
       at ff_hot
   * - R23
     - The trim range was used to both ends: ff dies picked code 0 and ss dies
       code 6, so a die beyond the corners had no code to spare
     - minor
     - The trim document prints the codes left at each end for every corner
     - ``doc/trim.rst`` (table written by ``make doc-tables``). With Cout at
       13.75 um every corner picked code 2 to 5 and kept one or two codes
       above. With the resistance of the drawing counted, the corners pick
       codes 2 to 6, and the three ff corners pick code 6 and keep no code
       above it, with six codes below (-0.38 to -0.43 dB to code 0). The
       ff corners no longer meet this target, and the datasheet says so
   * - R24
     - The kit documents the nfet models as valid for VBS up to +0.3 V, and
       code 7 sits at 0.35 to 0.39 V
     - minor
     - The datasheet states the range and that figures at code 7 are
       extrapolated
     - ``doc/datasheet.rst``, section Trim: codes 0 to 6 stay at 0.175 V or
       less (bench ``ladder``), and every figure at code 7 is named an
       extrapolation
   * - R25
     - The ladder's picture was 800 by 54 pixels, and its 620 um row made the
       ladder 25,072 um2, four times the RF cells
     - minor
     - The string folded into 8 rows of 15 equal units in one orientation,
       a dummy at each row end, the VB capacitor stacked over the rows
     - ``signoff run signoff/rovfbb_ladder.toml``: SIGNOFF PASS, area
       9,123 um2. ``doc/rovfbb_ladder.png`` is 1239 by 1270 pixels, and its
       dummies, ring and taps can be read
   * - R31
     - The model's IIP3 read 1.5 dB low at ff_cold and level at ss_hot,
       while the two-tone check ran at tt alone
     - minor
     - ``make two-tone`` at tt, ss_hot and ff_cold, with tones of -35 dBm or
       less. The model was mended: each device is fitted in every terminal
       that moves at RF, and the second-order currents of both devices are
       solved together (doc/failures.rst)
     - ``make two-tone`` on the extracted core: the model reads 0.06 to
       0.13 dB below the two-tone IIP3 at tt, ss_hot and ff_cold, at codes 0
       and 2 (-8.45, -8.24 and -7.21 dBm at code 0 against the model's
       -8.55, -8.35 and -7.27 dBm), with IM3 slopes of 3.004 to 3.008 and
       fundamental slopes of 0.998 (``doc/model.rst``)

Review of the drawn macro
-------------------------

The assembled core was read as layout and as its extracted netlist, and its
figures were run again with the missing resistance added by hand at the
core's pins. R32, R33 and R38 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R32
     - M1's gate path was about 28 ohm (16 fingers of 5 um, one licon a
       finger end, single cuts up to metal 4) and M2's about 18 ohm, and no
       simulation saw them, because the extraction is capacitance only and
       the kit's nfet cards set rgatemod 0. With 28 ohm at RFIN the review
       read NF at tt of 2.91 dB and the tt die at code 6
     - serious
     - M1 as 32 and M2 as 24 fingers of 2.5 um with two licon rows on each
       gate bar, the mirror's segments at the same finger, RF routes of 2.2
       to 6 um with cut arrays, and lumped estimates of every gate, cut and
       route resistance in every testbench and in the model, their
       arithmetic in ``lna/rovfbb_lna.sp``. M1's gate path is 4.5 ohm
     - ``signoff run signoff/rovfbb.toml`` with the estimates: NF at tt
       2.35 dB (2.5 dB asked), every binding row met at every corner, and
       the corners pick codes 2 to 6, none code 7. Put at M1's fingers,
       behind Cex, the old drawing's 28 ohm read 2.36 dB at tt, not 2.91 dB,
       because Cex joins the gate at its metal 4 and carries most of the
       input current past the fingers (``signoff sim ... noise --corner
       tt`` on the old cells, not kept)
   * - R33
     - D1 and D2 climbed to the coils through single via2 and via3 cuts
       (0.48 mA a cut) with 2.95 and 1.97 mA at most, and M1's drain route
       on metal 2 was 0.6 um wide
     - serious
     - DC paths sized for 3.0 and 2.0 mA with the kit's limits, a table of
       branch currents and cut groups (``layout/rovfbb_core_em.toml``), and
       a check of the GDS against it (``tools/cut_check.py``, ``make
       cuts``)
     - ``make cuts`` in CI: 41 items pass, among them 25 via3 cuts in M1's
       drain port where 7 are needed. Row ``dc_current``: every branch at
       0.986 of its design current or less at every corner. The planted
       patch ``tests/faults/d1_single_cut.patch`` leaves one via3 cut in that
       port. DRC and LVS of ``rovfbb_cs`` pass with it, and the check fails on
       exactly that group (``tests/cases/test_layout_faults.py``)
   * - R38
     - M2's deep n-well tie missed its port by 0.3 um and floated. LVS
       matched, as the well carries no device
     - minor
     - the stack moved onto the port
     - ``make wells``: both NW ties on VDD. The planted
       ``cg_nwell_off_port.patch`` fails it

Review of the modes
-------------------

The plan of the standby and loop modes was reviewed with hand cases and
short operating-point runs of a two-finger replica on the built leaves. R26 to
R30 are its findings. Figures are from ``signoff run signoff/rovfbb.toml`` of
this revision, on the extracted core with the sensor's schematic, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R26
     - With the gate lowered by one shorted stack segment (38 mV) the loop
       would settle at VB of 0.27 to 0.34 V, beyond the real top stop of a
       pfet-input single stage through a 0.21 divider
     - serious
     - the gate lowered by a switched parallel stack in the mirror, set by
       simulation, and the margin to each stop printed at every corner
     - bench ``loop``, row ``loop_vb_margin``. Two fingers a segment lower
       the gate 16.0 mV at tt and put VB at 0.164 V there, 0.009 to 0.280 V
       over the corners, with 56 mV or more to the stops at seven corners.
       At ff_cold and ff_rc_high the loop rests at its bottom stop (8.8 and
       10.8 mV), because the gate bias spreads against M1 over process and
       temperature by more than the window (``doc/failures.rst``, "Range of
       the body-bias loop"). Open in ``signoff/pending``
   * - R27
     - M1 reads 0.918 of eight times ISENSE, since the coils' DC resistance
       is not in Ms's path, and ISENSE made over res_high_po moves -12 and
       +17 %
     - serious
     - Ms with a 32.5 ohm source resistor (eight times Ls and its routes)
       and its drain held at an RC-filtered copy of D1. The no-trim spread
       is a stretch row, printed again with ISENSE at the resistor corners
     - row ``loop_spread`` (stretch): -1.05 to -0.04 dB over the corners,
       -1.20 to +0.47 dB with ISENSE 12 % low or 17 % high. Loop mode does
       not hold 1 dB with no trim at ff_hot
   * - R28
     - With the amplifier's inputs swapped the loop sits at its bottom stop
       and passes every listed row
     - serious
     - the start-up row also asks for regulation: X within 10 mV of its
       reference and VB within 1 % of the settled loop's VB at 5 us
     - rows ``loop_startup_x``, ``loop_startup_vb_zero`` and
       ``loop_startup_vb_top`` at every corner (met at seven, open at
       ff_cold and ff_rc_high), and ``loop_startup_tt``. The planted patch
       ``tests/faults/sense_inputs_swapped.patch`` fails
       ``loop_startup_tt``
   * - R29
     - The area budget of 0.02 mm2 was spent before routing
     - serious
     - 0.03 mm2 for the core
     - row ``core_area``: 23,928 um2 with the mode pins. The sensor is not
       drawn yet
   * - R30
     - A voltage injection at the amplifier's output reads the loop gain 3
       to 8 times high
     - serious
     - the loop broken between X and the amplifier's input gate and read
       by voltage and current injection, with the gate still on X and the
       RF ports at ac 0
     - bench ``loopgain`` on the extracted core with the sensor's
       schematic (``signoff sim`` at each corner), row
       ``loop_phase_margin``: 73.5 to 92.9 degrees, crossover 3.3 to 9.8
       MHz, at seven corners. At ff_cold and ff_rc_high the loop gain stays
       under 1 at its bottom stop, so there is no crossover (open in
       ``signoff/pending``). A known loop in ``tests/cases/test_loop.py`` is
       read within 0.3 degrees

Checked and met: standby current 0.074 uA at ff_hot with LOOP low (row
``standby_current``), wake-up 3.17 to 4.44 us at every corner in both modes
(row ``wake_up``), VB at most 0.395 V over 30 mismatch samples with the loop
railed high at ff_cold and ff_hot (row ``loop_vb_mismatch``), loop-mode power
2.39 mW at tt (row ``loop_power``), and the loop-mode RF rows at every corner.


Review of the differential variant
----------------------------------

The plan of the differential variant was reviewed with hand cases and
4-port runs in which ideal added capacitors stood in for the retuned
circuit. R34 to R37 are its findings. Figures are from ``signoff run
signoff/rovfbb_diff.toml`` of this revision, on the schematic leaves at tt,
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R34
     - A centre-tapped Ls of 4.26 nH resonates each half at 8.4 GHz, and above
       that the capacitive degeneration gives M1's gate a negative
       resistance, so Kdd falls below 1 from 9.1 GHz
     - serious
     - Ls stays two coils of the single-ended model joined at VSS, each
       self-resonant at 16 GHz or more
     - rows ``kdd_tt``, ``mu_tt`` and ``kcc_tt`` from 0.1 to 10 GHz at every
       code (least Kdd 15.6, mu 1.0001 at 0.1 GHz, Kcc 10.0), and
       ``source_coil_srf`` (16.7 GHz). The ``sparam`` bench prints Re(Z) into
       each M1 gate at 10 GHz (15.6 ohm) and the ``coils`` bench each coil's
       self-resonance (spirals 4.94 GHz end to end). The other corners are
       open in ``signoff/pending``
   * - R35
     - Coupling added to halves of L_ab / 2 raises L_ab with k, so a sweep
       fails the gain row for a reason the spiral does not have
     - minor
     - each half is L_ab / (2 (1 + k)) with mutual k
     - ``make coupling``: Sdd21 11.845 dB at k of 0, 0.3, 0.5 and 0.7 (spread
       under 1e-10 dB), Kcc 12.5, 28.1, 56.6 and 173. ``tests/cases/test_diff.py``
       checks the spiral's differential and common-mode inductance at k of 0
       and 0.5
   * - R36
     - With the single-ended S21_typ the tt differential die would pick code
       6
     - minor
     - the variant's own S21_typ and typical code, written by ``make
       trim-target`` into ``rovfbb/trim_diff.py``
     - rows ``s21_dev_tt`` (0.000 dB) and ``typical_code`` (code 2 at tt)
   * - R37
     - A bench balun of voltage sources alone drives each side from 0 ohm and
       reads two 6 dB pads at 2.93 dB NF
     - minor
     - an ideal transformer of controlled-source pairs that carries voltage
       and current, so each side sees 50 ohm
     - ``tests/cases/test_mixed.py``: two 6.02 dB pads read 6.02 dB NF at
       290 K and 6.58 dB at 70 C through the bench balun, with its tap
       grounded or floating

The transient kick of the plan (VDD at ff_cold, the balun's tap floating)
is ``make kick``. Both outputs decay, with a ratio of the last to the first
20 ns of 5.3e-12 in the differential mode and 6.3e-8 in the common mode.
