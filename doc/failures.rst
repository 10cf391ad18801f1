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
1.50 at tt.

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
no real current. The deep n-well to substrate diode (ps2dn) does not show the
effect and stays. When the cells are drawn, extraction will show which
junctions Magic reports.

Mirror budget and the inversion level of M1
-------------------------------------------

The plan gives Mr 0.25 mA with 7.5 um2 of gate and M1 at IC 2 or more at
code 0. These cannot all hold. Mr has M1's length (0.15 um) and finger width, so
7.5 um2 is 50 um of width. At code 0, M1 runs at the density of Mr, and IC 2
needs about 20 uA/um (gm/ID of 12.9 with the kit's slope factor of 1.5). That is
1 mA in Mr, not 0.25 mA. Mr's diode connection (VDS of 0.73 V against 0.60 V on
M1) adds about 15 % more density through DIBL at this length.

We kept Mr at 7.5 um2 and M1 at IC 2.15, and set IREF to 1.15 mA at 27 C. The
reference then costs 2.07 mW on the 1.8 V rail, and the total is 3.81 mW at tt
(``power`` bench). The limit of 5 mW is met. The budget of 2.8 mW is missed.
M1 and M2 were cut to 16 and 12 fingers to hold the RF current to 2.7 mA.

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
which is 0.371 V at 1.80 V. The ``vb7_mismatch`` row reads 0.3907 V at most over
60 samples at ff_cold and ff_hot.

Doubled labels in the ladder schematic
--------------------------------------

The first ladder drawing placed two labels on each inverter output. With
``-q``, xschem then exits with status 10 and no message, yet still writes a
netlist, so the failure was easy to miss. The generator now places exactly one
label on each pin point and stops on a clash, and ``make netlists`` stops on
any non-zero exit of xschem.
