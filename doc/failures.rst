Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was made. Figures of a design that has since changed are from
exploration runs on the schematic that the project does not keep. The others
name the bench that gives them.

Input Q of 4 with the first sizing
----------------------------------

The first M1 (18 fingers of 5 um) had a Cgs of only 52 fF, so the 100 fF pad
dominated the input capacitance. Matching it took a 19 nH gate coil and gave a
Q_in near 4. The gain was high (18 dB), but IIP3 falls with Q_in squared, and
the match moved with every capacitor corner.

The fix is Cex, a 120 fF cap_mim_m3_1 across M1's gate and source inside
``rovfbb_cs``. It raises the capacitance that Ls degenerates, so the match is
set by Cgs plus Cex rather than by the pad. The bias bench now reads Q_in of
1.30 at tt on the extracted core.

Numerical current in the p-well to deep n-well diode
----------------------------------------------------

With ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on each RF p-well, VB sat
11 mV below its tap at code 2, and the ladder delivered 0.8 uA into a junction
that is reverse biased by 0.56 V. A DC sweep of the diode alone shows currents
of exactly 2^-17, 2^-16 and 2^-15 A at 0.3, 0.5 and 0.6 V reverse bias. This is
round-off on the diode's 0.9 nOhm series resistance, not a junction current.
Behind a 6 kOhm tap it moves VB.

The diode is left out of ``rovfbb_cs`` and ``rovfbb_cg``. Its capacitance (about
20 fF) is small against the 5 pF on VB, and the reverse-biased junction carries
no real current. The deep n-well to substrate diode (ps2dn) did not show the
effect, but it left the schematics too once the cells were drawn, because
Magic extracts it only under the photo layer and LVS found none (see below).

Mirror budget and the inversion level of M1
-------------------------------------------

The plan gives Mr 0.25 mA with 7.5 um2 of gate and M1 at IC 2 or more at
code 0. These cannot all hold. Mr has M1's length (0.15 um) and finger width, so
7.5 um2 is 50 um of width. At code 0, M1 runs at the density of Mr, and IC 2
needs about 20 uA/um (gm/ID of 12.9 with the kit's slope factor of 1.5). That is
1 mA in Mr, not 0.25 mA. Mr's diode connection (VDS of 0.73 V against 0.60 V on
M1) adds about 15 % more density through DIBL at this length.

The first cut kept Mr at 7.5 um2 and M1 at IC 2.15, and set IREF to 1.15 mA at
27 C. The reference then cost 2.07 mW on the 1.8 V rail, more than the
amplifier, and the total was 3.81 mW at tt. M1 and M2 were cut to 16 and 12
fingers to hold the RF current to 2.7 mA.

The fix is a replica of three series segments (Mr1 to Mr3), each 4 fingers of
M1's 5 um at M1's 0.15 um length, with common gates and bodies. The stack
behaves as a long device of 9 um2 while every segment keeps M1's short-channel
threshold, so IREF falls to 0.10 mA at 27 C and M1 runs at 17 times the
reference. A single device of longer channel would have done the same for the
power but not for the process shift (design review R16).

Interstage sensitivity to the MIM corner
----------------------------------------

With L5 at 4.4 nH, an exploration sweep that raised C4 alone by 11.5 % (the
cap_mim_m3_1 high corner) lowered S21 by 0.18 dB, so the interstage was not yet
in the flat region that the plan asks for. Retuning at Q_in of 1.5 moved L5 to
6.8 nH, and the same sweep then moved S21 by less than 0.01 dB. The remaining
MIM sensitivity sits mostly in the input match (Cex, -0.3 dB in the same
sweep). The trim absorbs it, see the R9 entry of the design review.

Ladder top tap
--------------

A top tap of 0.38 V at 1.80 V is 0.399 V at 1.89 V. The res_high_po mismatch of
a 30-sample run (0.39 mV sigma at code 7) would then take the largest sample
over the 0.4 V bound. The string is 97 equal units, and code 7 sits at 20 units,
which is 0.371 V at 1.80 V. On the folded layout the ``vb7_mismatch`` row reads
0.3910 V at most over 60 samples at ff_cold and ff_hot (``signoff sim
signoff/rovfbb.toml ladder`` at each corner, extracted ladder). The one-row
layout read 0.3906 V. The nominal taps did not move. The extracted netlist now
lists 120 units in another order, so each sample's draws land on other units,
which we take to be the cause (not isolated further).

Doubled labels in the ladder schematic
--------------------------------------

The first ladder drawing placed two labels on each inverter output. With
``-q``, xschem then exits with status 10 and no message, yet still writes a
netlist, so the failure was easy to miss. The generator now places exactly one
label on each pin point and stops on a clash, and ``make netlists`` stops on
any non-zero exit of xschem.

Load coil against its own winding capacitance
---------------------------------------------

The first cut's 16.3 nH load coil was an ideal inductor with a series loss.
With the 20 fF per nH that the kit's spirals carry across their winding, it
resonates by itself at 2.2 GHz, below the band. S21 at tt fell from 13.9 to
5.3 dB and the trim ran to code 7 (``signoff sim signoff/rovfbb.toml sparam
--corner tt`` on the schematic, with only the coil model changed).

The output match now uses a 7 nH coil and a 0.46 pF Cout (15 x 15 um), both
chosen by sweeps on the extracted leaves. On the assembled core Cout is
13.75 um (see "Output match on the assembled core"). Every coil is 7 nH or less, so each
resonates above 5 GHz (``coils`` bench).

Device probes on the extracted core
-----------------------------------

The bias bench read M1's gm from ``@m.xdut.xcs.xm1...[gm]``. Extraction
renumbers the devices, so that probe fails once the cell is drawn. The bench
now nudges the gate by 100 nA either way through the choke and reads the drain
current across L5's series resistor. This terminal gm is about 4 % below the
model's internal one (a single M1 at the same bias reads 20.6 against
21.6 mS in an exploration deck at tt, not kept), because the terminal figure
includes the source and drain resistance. The inversion level estimated from
it reads higher for the same bias (``signoff sim signoff/rovfbb.toml bias
--corner tt`` on the schematic: 2.78 against 2.30 at code 0, and 2.69 on the
extracted core). The row ``ic_code0`` is judged on the terminal figure.

Layout of the RF cells
----------------------

- The gate's metal 3 island in ``rovfbb_cs`` sat 0.65 um from the MIM layer,
  under the 1.34 um that capm.11 asks of unrelated metal 3. Cex moved 0.74 um
  away.
- Magic's MIM procedure puts the bottom plate's metal 4 strip on the right
  side, where the gate route would short G to S. Cex and Cg2 are mirrored so
  that their top plates face the transistor.
- At L 0.15 the kit's MOS procedure contacts each finger at one end only,
  alternating, and neighbouring contacts then broke poly, li and metal 1
  spacing when both ends were asked for. M1 and M2 were placed with
  ``min_allc 0`` and their contact rows merged into bars, which contacts every
  finger at both ends. Since the cells were drawn again with short fingers
  (see "Gate resistance of the RF cells"), the procedure's own gate contacts
  are left out and the bars carry denser rows of their own.
- ``writeall force`` stopped at Magic's unnamed start-up cell. The scripts
  delete it before saving, and delete the last run's cell before loading, so
  a rebuild never keeps old drawing.
- Cg2 drawn as a 2 x 2 array extracted as two separate pairs, because the
  procedure joins plates only within a column. Cg2 is one column of three
  28.8 um units, and C4 one column of two 22.3 um units, each within 0.4 % of
  the first cut's single device.

Layout of the ladder
--------------------

- The VB track of the switch tree began at the centre of MT2_0 while the
  device's via sat 0.48 um to its left, so LVS found one switch without VB.
  The track now starts at that via.
- The procedure leaves the unused gate contact pads of the switches and
  inverters at 0.29 x 0.23 um, under the metal 1 minimum area. The script
  widens each one.
- The ladder's own testbench runs from VDD18 alone, and signoff refuses a deck
  that ignores the corner's core rail unless the row says why. The row
  ``vb7_alone`` gives that reason.
- The first folded drawing took the string's VSS end to the port only through
  the guard ring's local interconnect, about 75 ohm per um of its 0.17 um
  strip, and the plates of the VB capacitors the same way. LVS matched and
  every simulation held, because the extraction is capacitance only. The ring
  now carries a metal1 frame over its contacts, and a metal3 strap joins the
  string's VSS end, the plates and the VSS port.

S21 against the passive corner
------------------------------

The design review (R9) asks that S21 at a held code move 0.2 dB or less
between the res and cap corners at tt. Three attempts are recorded, and none
meets it.

- First cut, schematic: L5 retuned to 6.8 nH put the interstage in its flat
  region, and untrimmed S21 still moved -0.61 dB at ``tt_rc_high`` and
  -0.21 dB at ``tt_rc_low``.
- Extracted core, L4 of 7 nH: C4 alone raised by the 11.5 % of the high MIM
  corner moves S21 by only -0.08 dB, yet the whole amplifier moves -0.64 and
  +0.15 dB. Cex alone accounts for -0.28 dB and Cout for -0.13 dB (exploration
  sweeps, not kept). Cex sets most of the input capacitance, so Gm falls as
  the MIM corner rises.
- Extracted core, Cout detuned below its optimum so that the output match
  leans against the input match: 13.5 um reads +0.12 and -0.72 dB, 15 um
  -0.64 and +0.15 dB. The spread between the two corners stays near 0.8 dB
  at every Cout, and the most even split (about 14.25 um, near -0.27 dB each
  way) costs 0.35 dB of gain. Cout stays at 15 um.

The trim absorbs the shift: trimmed, the same dies read +0.01 and -0.03 dB
(row ``s21_spread``). The row stays in signoff/pending with its best figure.

On the assembled core, with Cout at 13.75 um (see "Output match on the
assembled core" below), the same dies read -0.32 and -0.24 dB untrimmed and
+0.07 and -0.06 dB trimmed (``signoff run signoff/rovfbb.toml``). That is the
best figure so far, and it still misses the 0.2 dB.

Model noise and distortion read through the cascade
---------------------------------------------------

The first cut of the model carried every internal source to the output
through the cascade that gives S21, in which M1's output admittance is gds1
with its capacitances and M2's drain sees y_dd alone. Currents inside a stage
do not see those. M1's channel noise reached the output 11 % high and M2's
12 % high, against a current injected across each device in a hand deck of
the whole amplifier at tt, code 2, and the model's NF read 0.24 dB over
``.noise`` (2.34 against 2.10 dB).

The fix solves each stage from its own node equations, the cell's measured Y
matrix plus what hangs on each node, and takes M1's output admittance with Ls
and the source at its gate. The same equations now give S21 and S11. The
transfers of the injected currents agree within 1 %, the model's NF is within
0.01 dB of ``.noise`` at every corner, and S21 within 0.05 dB (bench
``model`` in ``signoff run signoff/rovfbb.toml``).

Layout of the mirror
--------------------

- The first floor plan set the four Cfil units in one row with the chokes
  and the stack in a strip beneath them, 113 x 35 um (4,020 um2). It passed
  DRC and LVS, but ``make layout-png`` draws every cell 800 px wide, and the
  stack came out 85 px wide, with the fingers and dummies unreadable. The
  units now stand in one column, with the IREF bus and the chokes on their
  left and the stack under the lowest unit: 34.8 x 116.5 um (4,047 um2), with
  the stack some 220 px wide.
- Extraction gives each finger of Mr1 to Mr3 as its own device, as it does
  for M1, and the drawn mirror then reads 1.2 mV below its schematic at tt
  (0.7325 against 0.7337 V) and 3.1 mV below at ff_cold. With it, S21 at tt
  fell from 13.194 to 13.148 dB (``signoff sim signoff/rovfbb.toml sparam
  --corner tt`` before and after the mirror's layout was configured), and the
  row ``s21_typ_check`` read -0.046 dB against its 0.05 dB bound. ``make
  trim-target``, run once the core was assembled, set S21_TYP to 13.139 dB at
  code 2 from the extracted core.

Layout of the core
------------------

- The first core script saved with ``writeall force``, which wrote the leaves
  and the kit's MOS cells again from the core's session. The MOS cells came
  back without ``magscale 1 2``, their li and contact edges moved by 5 nm, and
  the next DRC found li widths of 0.16 um inside M1 and M2, in the core and in
  ``rovfbb_cs`` alone, since both read the same build folder. The script now
  writes only the core and its Cout cell, and a clean build passes.
- ``sideways`` after ``getcell`` turned no instance, so the mirror stayed the
  right way round with its gate ports facing away from the RF cells. The VG1
  route then ended on the mirror's far edge, and LVS reported RFIN shorted to
  VSS. The mirror is now placed mirrored by ``getcell``'s own orientation
  argument.
- A via4 onto the top plate of C4, Cg2 or Cout is refused, because it
  overlaps the MIM cell's own contacts. D1 and D2 met the top plates through
  the metal 4 strip that stands out of each MIM column. They now land beside
  the MIM on metal 4 pads that run onto the plate (see "Routes of the core"),
  and G2 lands on M2's gate port beside Cg2.
- The ladder's VSS strap runs on metal 3 along its left edge, and the first
  VSS drop ran 0.1 um beside it (met3.2). The drop now runs inside the strap.
  Cout then stood 1.3 um from that drop, under the 1.34 um of capm.11, and
  moved 1 um to the right.

Gate resistance of the RF cells
-------------------------------

The extraction is capacitance only and the kit's nfet cards set rgatemod 0,
so no simulation saw the resistance of the drawn gates. M1 was 16 fingers of
5 um with one licon a finger end and one cut at each level of its gate stack,
and M2 12 fingers of 5 um, about 28 and 18 ohm. Put at the devices' gates
behind Cex (24.6 ohm on M1's fingers and 3.4 ohm of route), they raised NF at
tt from 2.13 to 2.36 dB (``signoff sim signoff/rovfbb.toml noise --corner
tt`` with the old cells, not kept).

The fix draws M1 as 32 fingers and M2 as 24 fingers of 2.5 um with two rows
of licon on each gate bar at the minimum pitch, and gives the mirror's stack
the same finger. The drawn paths are now 4.5 ohm for M1 and 5.3 ohm for M2
(``lna/rovfbb_lna.sp``). Four steps failed on the way:

- At the mirror's old gate bias the 2.5 um fingers, which fall into another
  of the kit's model bins, drew 1.70 instead of 1.98 mA at ss_hot, and
  ``ft_cs`` read 10.89 GHz against 11.5 (``signoff run
  signoff/rovfbb_cs.toml``). The replica's segments take the same finger, so
  the mirror now sets the gate 14 to 16 mV higher, and the cell
  configurations take its new bias (0.746, 0.790 and 0.701 V). The row then
  reads 11.84 GHz at ss_hot.
- Metal 1 to 4 along both gate bars of M1 put 33.8 fF of wiring on G, and
  ``ft_cs`` read 10.65 GHz at ss_hot. M1's gate stays on metal 1 up to one
  via stack (27.8 fF). M2's gate is grounded at RF by Cg2, so its bars carry
  metal 1 to 4 along their length.
- One licon row a bar at the minimum pitch (88 cuts) left 1.73 ohm in the
  contacts alone. Each bar now holds two rows, 176 cuts on M1 and 132 on M2.
- In ``rovfbb_cg`` the generated finger ends overlapped the new bars, and
  Magic generated a second, offset set of cuts in the overlap (licon.2,
  ct.1_b, ct.2 and npc.2 in the kit's KLayout deck). M2 is placed without its
  gate contacts (``topc 0 botc 0``) and flattened into the cell.

Routes of the core
------------------

The core's routes between leaves were 0.5 to 1.6 um wide, and D1 and D2
climbed to metal 5 through single via2, via3 and via4 cuts. D1's current at
ff_cold reached its pin along the 0.5 um metal 4 strip over C4's top plates.
``tools/cut_check.py`` reported eight failures on that core, among them one
cut where seven are needed on D1's via2 and via3 and 0.6 um of metal 2 where
1.07 um are needed.

The redrawn core puts the D1, S1 and RFIN pins under their ports, so each DC
path in the core is one wide wire with no cut. C4 is reached from D1 by a
4.4 um metal 5 branch that carries no DC, and Cout stands under M2's drain
port. Two steps failed on the way:

- The first pad onto Cout's top plate stopped 0.3 um short of the plate's
  metal 4 (met4.2, met4.5b), and LVS found Cout off D2. The pad now runs onto
  the plate. The pad under Cout for RFOUT overlapped the top plate's metal 4
  instead of the bottom plate column, and LVS found RFOUT without its
  bottom plate. RFOUT now leaves the bottom plate on a 6 um metal 3 strap.
- The pad under C4 met the top plate through the 0.52 um strip that stands
  out of the column, and the strip sat within 0.4 um of the large plate
  (met4.5a). The pad now runs onto the plate.

Antenna check output
--------------------

Run as ``magic -dnull -noconsole``, ``antennacheck`` prints no line for a
violation. It ends with "antennacheck finished." either way and records each
violation as a feedback area. A check that read the output for violation
lines would pass a gate carrying a 100 x 97 um metal 1 plate, which the test
case ``tests/cases/antenna_gate_plate.tcl`` draws. ``tools/antenna.tcl`` clears
the feedback before the check and prints the count and each entry after it,
and ``tools/antenna_check.py`` fails on any entry, on a missing count and on a
run that did not finish.

Model IIP3 low at ff_cold
-------------------------

The model read IIP3 1.5 dB below the two-tone transients at ff_cold (-10.65
against -9.14 dBm at code 0, ``signoff sim benches/two_tone.toml two_tone
--corner ff_cold`` on the extracted leaves), 0.8 dB below at tt and level at
ss_hot. It fitted M1's current against VG alone and M2's against its source
voltage alone, with the other terminals held, and fed each stage's
second-order current back through its own controlling voltage only.

M2's drain swings 3.6 to 4.8 times its source, the most at ff_cold, and its
current has a term of -10.8 mA/V2 in the product of its source and drain
voltages (ff_cold, code 0) that the fit never saw. On the ff_cold block runs (an
exploration, not kept) the cross-stage products alone moved the model
0.6 dB further low, to -11.25 dBm, and adding M2's drain terms brought it
to -9.40 dBm. M1's drain terms then moved it 0.14 dB, to -9.26 dBm.

The fix fits each device's current to a polynomial in every terminal that
moves at RF, from a grid of DC sweeps, and solves the second-order currents
of both devices through one nodal matrix of the amplifier (``doc/model.rst``).
The model now reads 0.05 to 0.14 dB below the transients at tt, ss_hot and
ff_cold (``make two-tone``).

Output match on the assembled core
----------------------------------

Assembled, the core read nearly the S21 of its leaves at tt (13.14 against
13.17 dB at code 2, ff_cold 13.82 against 13.53 dB), but the corners spread
wider. Untrimmed, tt_rc_high read -0.80, tt_rc_low +0.45, ss_hot -1.21 and
ff_cold +0.69 dB, and eight of the nine corners picked code 0 or code 6, so
the trim kept no code in hand at either end (``signoff run
signoff/rovfbb.toml`` with Cout at 15 um). The core's extraction adds 21 fF
across Cout from the edges of its drawn plates, and 11 fF of route on D2
(``rovfbb/parasitics.py`` on the model's netlist), which pulled the output
match's centre below 2.44 GHz. The model, built from the leaves, read up to
0.29 dB from the transistors for the same reason, until it took in the
core's own extraction.

The fix draws Cout at 13.75 um, 0.39 pF and 0.41 pF with its plate edges. A
sweep of Cout on the extracted core (``signoff sim signoff/rovfbb.toml
sparam`` at every corner, in a scratch checkout, not kept), with the trim
target taken again at each size, gave:

.. list-table::
   :header-rows: 1

   * - Cout (um)
     - S21_TYP (dB)
     - trimmed S21 less S21_TYP (dB)
     - corners at code 0 or 6
   * - 15.0
     - 13.14
     - -0.62 to +0.50
     - 8 of 9
   * - 14.0
     - 13.12
     - -0.46 to +0.27
     - 0 of 9
   * - 13.75
     - 13.02
     - -0.32 to +0.36
     - 0 of 9

13.75 um gives the tightest spread and leaves one code or more at each end
at every corner, for 0.12 dB of typical gain. The coils are unchanged.

Range of the body-bias loop
---------------------------

Loop mode does not regulate at ff_cold and ff_rc_high. The plan expected
the settled VB at 0.09 to 0.20 V over the corners, with the gate lowered
about 20 mV in loop mode. On the whole amplifier (bench ``loop``, the
replica sensor from its schematic beside the extracted core), Ms carries
ISENSE with X at its reference for VB from about 0.01 V at ff_cold to 0.28 V
at ss_hot, a spread of 0.27 V. In the runs below, the amplifier holds X within
10 mV of its reference from an output of 0.36 V (ff_hot, 6.7 mV low) to 1.34 V
(ss_hot, 4.8 mV high), and loses it at 0.14 V (12.3 mV low) and at 1.48 V
(17.4 mV high). Through the 0.21 divider that window is VB of about 0.03 to
0.31 V, and the stops sit at 0 V and at 0.34 to 0.39 V.

The spread is the mirror's. Ms is a true replica of M1, but the gate bias
comes from the three-segment stack at IREF, and M1's current at a given VB
follows that stack less than proportionally over process and temperature.
ISENSE and IREF are both PTAT, so the temperature shows in the loop, where the
code mode trims it away at 27 C. The needed VB rises 0.09 to 0.13 V from 0 to
70 C at one process, and 0.16 to 0.20 V from ff to ss at one temperature.

Two lowerings of the gate were run, each with every corner of
``signoff run signoff/rovfbb.toml``:

.. list-table::
   :header-rows: 1

   * - loop stack in the mirror
     - gate lowered at tt
     - settled VB, ff_cold to ss_hot
     - corners out of regulation
   * - 3 fingers a segment
     - 22.5 mV
     - 0.021 to 0.316 V
     - ss_hot and ss_rc_low at the top (X 47.8 and 17.4 mV high), ff_cold
       and ff_rc_high at the bottom (24.4 and 12.3 mV low)
   * - 2 fingers a segment (kept)
     - 16.0 mV
     - 0.009 to 0.280 V
     - ff_cold and ff_rc_high at the bottom (63.8 and 46.3 mV low)

A lowering moves every corner together, and the sensor alone on the drawn
mirror with a 40 mV lowering still spread 0.20 to 0.41 V. The spread is as
wide as the whole window, so no lowering leaves 30 mV to each stop. We keep
two fingers, where the corners that fail rest at the bottom stop: there M1
runs a little above eight times ISENSE, and S21, NF, match and stability
hold. The rows that need regulation stay in ``signoff/pending`` at the two
ff cold corners. The remaining ways are a gate bias that tracks M1 over
process (a replica at M1's own length), or a loop reference that is not PTAT.

A single Ms written as one device of 10 um with four fingers read 7.7 to 8.6
times under M1's extracted current over the corners, against exactly 8.00
for four separate 2.5 um devices with the kit's default diffusion. The
schematic therefore holds Ms as four devices, as the drawing will extract.

Half spirals with the single-ended capacitors
---------------------------------------------

The first run of the differential variant kept C4 and Cout of the
single-ended circuit. Each side then sees only 3.6 nH of each spiral, and
``sparam`` at tt read Sdd21 of 2.99 dB at code 2, with Sdd22 at -1.0 dB. The
output tank and the interstage were both far off tune.

A search over added capacitance at D1, C4, S2, D2 and Cout (ideal capacitors
in a copy of the top level, Sdd21 maximised with Sdd11 at -12 dB or less)
added 1.27 pF at S2, 0.30 pF at D2 and 0.2 pF to Cout, and none at D1 or to
C4. These became CsP and CsN (25 um MIM), CdP and CdN (12 um) in
``rovfbb_cg2`` and a 17 um Cout, and ``sparam`` now reads 11.84 dB.

Spirals at 7.3 nH
-----------------

The plan allows spirals of up to 7.3 nH. With 20 fF per nH across the ends,
7.3 nH resonates at 4.874 GHz, 1.9975 f0, and the ``coils`` bench failed the
2 f0 row. The spirals are 7.2 nH (4.94 GHz).

A symmetric kick
----------------

The first ``make kick`` put only the 50 mV spike on VDD. The two sides are
exactly equal, so the differential output stayed at 1e-14 V, round-off that
the ratio of windows read as growing ringing (1.66). A 1 mA pulse into the P
gate now starts the differential mode at the same time, and the ringing check
fails on any window whose peak stays under 1 uV.

M2's deep n-well left floating
------------------------------

In ``layout/rovfbb_core.tcl`` the stack that ties the common-gate cell's deep
n-well to VDD stood at x = 2.4 um in the cell's frame, while the cell's NW
contact and port span x = 3.0 to 5.0 um. Its metal 1 missed the port by
0.3 um, and the well was a net of its own in the core's extraction
(``signoff extract signoff/rovfbb_core.toml rovfbb_core``), tied to nothing
but the extractor's floating-net resistor. It coupled 16.1 fF to VB and
25.3 fF to VSS. NW carries no device in either netlist, so LVS matched, and
no bench sees a well without its diode.

The stack now stands at x = 4.6 um, on the port and 0.5 um from the B riser
on metal 3. The same extraction has no floating net, and VB to VDD reads
42.5 fF (26.0 fF before). ``make wells`` (``tools/well_check.py``) now compares every
leaf port that reaches no device with the core's schematic on Magic's
hierarchical extraction. It failed on the old core with the common-gate
cell's NW on ``rovfbb_cg_0/NW``, and ``tests/faults/cg_nwell_off_port.patch``
keeps that case.

VB now couples 16.5 fF more to VDD, and the code-mode results table moves
by one in its last printed digit at most. The listed misses of loop mode at ff_cold and ff_rc_high move most in
the ``startup`` bench (``signoff sim signoff/rovfbb.toml startup`` on both
layouts): 5 us after a start from 0 V, VB is 4.03 % from its settled value
at ff_cold (3.70 % before) and 16.9 % at ff_rc_high (16.0 %). Each miss moves
by less than a tenth of its figure.

Loop gain read with the ports on and the gate open
--------------------------------------------------

The first ``loopgain`` bench read the body-bias loop's phase margin 10 to 20
degrees high, 90 to 99 degrees over the seven corners with a crossover. Two
faults added up:

- The deck was built on the S-parameter ports, whose sources carry ac 1. A
  plain ac analysis drives every AC source at once, and port 1 reaches X
  through the input DC block, Rchk1 and the mirror node on Ms's gate.
- The gate of MA1 was moved to an open net and driven through 1 F, so X
  returned into no load. Read from the two injection runs, MA1's gate is about
  0.23 pF and X sits at 5.7 kOhm (tt) to 7.5 kOhm (ss_rc_low), a pole near 90
  to 120 MHz that the bench did not see.

The fix keeps the ports as 50 ohm terminations at ac 0 and refuses a deck in
which any other source has an AC magnitude. The bench now joins X to MA1's
gate through a series voltage source, with a shunt current source into X, and
combines the two ac runs by Middlebrook's double injection, so the gate stays
on X. All rows are on the extracted core with the sensor's schematic. The
first is from the full run before the fix, the last from ``signoff run
signoff/rovfbb.toml`` with the deep n-well tie mended, and the middle row, like
the open-gate checks below, from scratch decks of the bench on the core before
that repair, not kept. The repair itself moves the margin by 0.03 degree or
less.

.. list-table::
   :header-rows: 1

   * - phase margin (degrees)
     - tt
     - ss_rc_low
     - ff_hot
   * - open gate, ports at ac 1 (first bench)
     - 93.3
     - 92.0
     - 98.6
   * - open gate, ports at ac 0
     - 85.5
     - 79.6
     - 93.8
   * - double injection, ports at ac 0 (kept)
     - 82.9
     - 73.5
     - 92.9

An open gate with 0.229 pF added on X reads 82.9 degrees at tt, and with
0.238 pF 73.5 at ss_rc_low, in line with the double injection. The known loop
``tests/cases/loop_known.sp`` has an analytic margin of 65.7 degrees, which
the bench's method reads. The first bench's method reads it as 90.1 degrees,
and double injection with the loop's port left at ac 1 reads 72.8.
