Design review
=============

The plan was reviewed before design work began. Each failing case below was
worked by hand from the kit's model parameters and the reference paper. The
plan was then fixed, and the table names the row or run that now covers each
case. Figures are from the schematic, from ``signoff run signoff/rovfbb.toml``
unless another run is named. R1 to R11 are from the first review, C1 and C2
from a second review of the plan.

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
       L4 of 6 nH with C4 of 2 pF, M2 at 0.69 of M1's current
     - Row ``s21_spread`` at every corner: -0.40 to +0.31 dB. Held code at tt
       (``signoff sim signoff/rovfbb.toml sparam --corner tt --at temp=0,70``):
       +0.04 dB at 0 C, -0.15 dB at 70 C. Largest inner step (row
       ``trim_step``): 0.40 dB at ss_cold
   * - R2
     - M1 at IC 0.8 to 0.9 at code 0 with Q_in of 1.5 to 2 gives IIP3 of -12
       to -18 dBm, and equation (20) of the paper reads several dB high
     - serious
     - M1 at IC 2 or more at code 0, Q_in of 1.5, a model fit of both stages
       with Q_in squared
     - Row ``ic_code0``: IC 2.11 at ff_hot, 2.29 at most, 2.15 at tt. Bias
       bench at tt: Q_in 1.50. The IIP3 row and the two-tone check come with
       the model and are pending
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
     - Row ``s21_typ_check`` at tt: -0.00004 dB
   * - R5
     - A probe or an ammeter for the body current does not survive extraction
       and would void the power figure
     - serious
     - Body bench of its own, i_body = (V_open - V_B) / R_th, power from the
       supply currents alone
     - ``signoff sim signoff/rovfbb.toml body --corner ff_hot``: 0.42 nA at
       code 6, with R_th of 3.0 kOhm. The check on the extracted core comes
       with the layout
   * - R6
     - Sizing without Cgd's Miller term and the pad gives Re(Zin) of 11 to
       26 ohm and S11 of -4 to -7 dB
     - serious
     - Input capacitance with Cgd (1 + Av) and Cpad, Ls from gm1 Ls / C_in,
       and Cex across M1 (see doc/failures.rst)
     - Row ``s11`` at tt: -18.5 dB, ``s21_tt`` 13.95 dB. Bias bench at tt:
       gm1 20.0 mS, Cgs 43 fF, Cgd 1.7 fF, Cgg 55 fF, fT 58 GHz
   * - R7
     - Code 7 at 0.38 V reaches 0.399 V at 1.89 V, and resistor mismatch puts
       a quarter of ff dies over 0.4 V
     - minor
     - Code 7 at 0.371 V (20 of 97 equal units), wide 5.73 um units
     - Row ``vbs_max``: 0.390 V at ff_cold. Row ``vb7_mismatch``: 0.3907 V at
       most over 30 samples each at ff_cold and ff_hot
   * - R8
     - Mr of 3 um2 gives a ratio sigma of 4.5 to 4.8 %
     - minor
     - Mr of 7.5 um2 with M1's finger width
     - Rows ``ratio_cs`` 2.8 % and ``ratio_cg`` 2.5 % at tt
   * - R9
     - L4 of 2 nH with C4 of 1 pF moves A_int by -0.78 dB at the high
       capacitor corner
     - minor
     - L4 of 6 nH with C4 of 2 pF, L5 of 6.8 nH
     - Not met as written. At the typical code, untrimmed S21 moves by -0.61 dB
       at ``tt_rc_high`` and -0.21 dB at ``tt_rc_low`` against 0.2 dB. Trimmed,
       the same dies read -0.14 and -0.00 dB. Listed in signoff/pending
   * - R10
     - ``rovfbb_cs`` had no VSS port for its deep n-well junction
     - minor
     - VSS port added, with the ps2dn diode on it
     - The netlist has the port now. LVS comes with the layout
   * - R11
     - 0.8 uA of body current through a 15 kOhm tap droops VB by 12 mV
     - minor
     - Ladder at 50 uA, tap source resistance of 8 kOhm or less
     - Body bench at ff_hot: 0.59 mV of droop at code 7
   * - C1
     - Coarse outer steps near the ss pick leave dies between the tested
       corners up to 0.5 dB off target
     - serious
     - Steps of 0.5 dB or less over every code a corner picks (codes 0 to 6)
     - Row ``trim_step`` at every corner: 0.40 dB at most. The corners pick
       codes 0 to 6
   * - C2
     - The table never runs a slow die at high rails and low temperature, so
       a die can leave the window unseen
     - serious
     - Rail and temperature crossings for each process, and four corners with
       passives opposed to the transistors
     - Row ``s21_spread_crossings``: -0.54 dB at worst (ff, 70 C, 0.57 V,
       1.71 V). Row ``nf_crossings``: 3.31 dB at worst (ss, 70 C, 0.57 V).
       Row ``s21_spread`` at the four crossing corners: -0.29 to +0.31 dB.
       The ladder, mirror, bias, body and power benches were run once
       outside CI at the same crossings (``signoff sim ... --at vdd=0.57,0.63
       --at vdd18=1.71,1.89 --at temp=0,70``). Every block worked, the ladder
       stayed monotonic, VB at code 7 reached 0.3897 V at most, and power at
       tt reached 4.60 mW at 70 C with both rails high

Checked and found sound by the reviews: DC headroom at every corner, the deep
n-well reverse-biased by 0.12 V or more, either rail coming up first, a code
change while powered, and the CI time.
