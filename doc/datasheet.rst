rovfbb datasheet
================

rovfbb is a 2.44 GHz low-noise amplifier for the receive path of a low-power
2.4 GHz ISM radio on SKY130. It runs from a 0.60 V core rail at about 2 mW. A
common-source nfet_01v8_lvt with inductive source degeneration drives a
common-gate nfet_01v8_lvt through a series MIM capacitor, so the two devices
do not stack on the rail (a DC-split cascode). Both RF p-wells sit in deep
n-well and are lifted above their sources by a 3-bit ladder on the 1.8 V
rail, and the ladder code trims the gain once per die.

::

   port 1 -- Cdc -- Lg (off-chip) -- RFIN --[M1]-- D1 --[C4]-- S2 --[M2]-- D2 --[Cout]-- RFOUT -- port 2
                                       |      |      |           |     |     |
                               mirror chokes  Ls     L5 to VDD   L4    Cg2   Lload to VDD
   IREF --> mirror --> RF gate bias          VDD18 --> ladder (B2 B1 B0) --> VB --> p-wells of M1 and M2

Typical performance
-------------------

At tt, 27 C, VDD 0.60 V, VDD18 1.80 V, typical code 2, on the extracted core
(``signoff run signoff/rovfbb.toml``):

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - over the corners
     - specification
   * - S21 at 2.44 GHz
     - 13.02 dB
     - 12.70 to 13.39 dB
     - 8 dB or more
   * - S21 less typical, after trim
     - 0.00 dB
     - -0.32 to +0.36 dB
     - within 1 dB
   * - NF at 2.44 GHz
     - 2.13 dB
     - 1.60 to 2.75 dB
     - 4.5 dB or less
   * - S11, 2.40 to 2.48 GHz
     - -16.3 dB
     - -13.1 dB at worst
     - -7 dB or less
   * - IIP3, least over the codes (model)
     - -9.2 dBm
     - -9.7 dBm at worst
     - -13 dBm or more
   * - Rollett K, 0.1 to 10 GHz, every code
     - 3.03
     - 2.70 at least
     - above 1
   * - S12, 0.1 to 10 GHz, every code
     - -41.1 dB
     - -39.2 dB at worst
     - -20 dB or less
   * - total power, code picked at tt
     - 2.01 mW
     -
     - 5 mW or less

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RFIN
     - in
     - RF input and M1 gate, biased by the mirror, AC-coupled on the board
   * - RFOUT
     - out
     - RF output through Cout, into 50 ohm
   * - VDD
     - supply
     - core rail, 0.60 V
   * - VDD18
     - supply
     - ladder rail, 1.80 V
   * - VSS
     - ground
     - ground and substrate
   * - IREF
     - in
     - reference current into the mirror, 0.10 mA at 27 C, proportional to
       absolute temperature
   * - B2, B1, B0
     - in
     - trim code, 1.8 V logic, B2 is the MSB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
   * - VDD
     - 0.57 V
     - 0.60 V
     - 0.63 V
   * - VDD18
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - IREF at 27 C (PTAT)
     -
     - 0.10 mA
     -
   * - source and load
     -
     - 50 ohm
     -

The application circuit is ``benches/rovfbb_tb.sp``: a 10 pF DC block and an
off-chip gate coil Lg of 13.2 nH with Q 30 at the input, and 100 fF pads at
RFIN and RFOUT. The on-chip coils are lumped models of Q 10 at 2.44 GHz with
20 fF per nH across the winding (Ls 2.13 nH, L5, L4 and Lload 7 nH), placed
outside the drawn core. Every coil self-resonates at 2.08 f0 or above (bench
``coils``).

Results per corner
------------------

Each die is trimmed at 27 C, 0.60 V and 1.80 V and then run at its corner
with the code held. The table is written by ``make doc-tables`` from
``signoff run signoff/rovfbb.toml``, in which every whole-circuit bench
simulates the flat extraction of the drawn core ``rovfbb_core`` (capacitance
only). The model rows come from the bench ``model`` of the same run
(``doc/model.rst``), at the code that each corner picks.

.. include:: generated/corner_results.rst

.. image:: s21_corners.png
.. image:: s11_corners.png
.. image:: nf_corners.png

Trim
----

The die is trimmed once at 27 C, 0.60 V and 1.80 V to the code whose S21 is
nearest 13.02 dB. Codes 0 to 6 form the trim range, with steps of 0.32 dB at
most. Code 7 lies above the trim range, 0.76 to 0.98 dB over code 6, and no
corner picks it. Every corner picks a code from 2 to 5, so one code or more
is left at each end of the range. ``doc/trim.rst`` gives the procedure, the code table per
corner and the codes left at each end of the range, and
``doc/error_budget.rst`` splits what is left after trim.

The kit documents the nfet_01v8 and nfet_01v8_lvt models as valid for VBS
from +0.3 V to -1.95 V (SkyWater PDK documentation, "Device details"). Codes
0 to 6 hold VB at 0.18 V or less at every corner (0.175 V at most, bench
``ladder``), inside that range. Code 7 puts VB at 0.35 to 0.39 V, so every
figure at code 7 (S21, K, S12, ``vbs_max``, the body current and the model's
IIP3) is an extrapolation of the device models.

.. image:: s21_code.png

IIP3 against code
-----------------

IIP3 comes from the model, because two-tone transients at every corner and
code are too long for CI. ``make two-tone`` runs them on the extracted core
at tt, ss_hot and ff_cold, at code 0 and code 2, and the model reads 0.09 to
0.15 dB below them (``doc/model.rst``).

.. include:: generated/iip3_code.rst

.. image:: iip3_code.png

Power
-----

All figures here are from ``signoff run signoff/rovfbb.toml`` on the
extracted core. At tt with code 2, the core rail carries 1.72 mA in M1 and
1.17 mA in M2 (1.73 mW, block runs of the bench ``model``, in its
``model_params.csv``), and the 1.8 V rail carries the 0.10 mA reference and
the ladder's 50 uA (0.27 mW). The bench ``power`` reads 2.01 mW in all. The
reference current is counted, although on a chip it comes from a shared PTAT
generator. Body current at the picked code is below 1 nA at 70 C (bench
``body``). With code 7 held, the highest forward bias, it is 0.046 uA at
ss_hot and 0.117 uA at ff_hot (row ``body_current_code7``), which is
negligible against the supply currents.

Layout
------

The IP is one drawn macro, ``rovfbb_core``, of 195.3 by 119.0 um (23,246 um2
from LVS, against a budget of 30,000 um2). ``layout/rovfbb_core.tcl`` places
the four drawn leaves and Cout and joins them with straight routes on metal 3
and 4, and on metal 5 over the MIMs. The coils, the off-chip gate coil, the
DC block and the pads are outside it.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area
   * - ``rovfbb_cs``
     - M1 (80 um, 16 fingers, L 0.15) and Cex, in deep n-well
     - 424 um2
   * - ``rovfbb_cg``
     - M2 (60 um, 12 fingers) in deep n-well, C4 (2 x 22.3 um) and Cg2
       (3 x 28.8 um)
     - 5,707 um2
   * - ``rovfbb_mirror``
     - Mr1 to Mr3 (3 x 20 um, L 0.15), the chokes (2 x 57 kOhm) and Cfil
       (4 x 25 um)
     - 4,047 um2
   * - ``rovfbb_ladder``
     - 97 res_high_po units and 23 dummies in 8 rows, a tree of 14 nfet
       switches, three inverters and the VB capacitor (4 x 25 um) over the
       rows
     - 9,123 um2
   * - ``rovfbb_core``
     - the four cells above and Cout (13.75 um)
     - 23,246 um2

``make layout`` writes ``build/layout/rovfbb_core.gds`` and
``build/layout/rovfbb_core.lef`` from the scripts. Neither is committed. The
LEF marks every pin on its metal and covers the rest of the cell with
obstructions on each layer, and signoff's LEF check reads it. Metal fill and
density are left to the chip, and signoff's density rules are not run on the
core. signoff does not check antennas, and Magic's antenna check (``make
antenna``) reports no violation on the core.

.. include:: generated/core_pins.rst

VSS is a metal 2 bar along the bottom edge, and it is the only ground: every
leaf's substrate ring is tied to it, and the deep n-wells of M1 and M2 are on
VDD. The table is written by ``make pins`` (``tools/pin_table.py``) from the
LEF.

.. image:: rovfbb_core.png

Input DC block
--------------

The gate bias reaches RFIN through the 57 kOhm choke Rchk1, so the off-chip
DC block at the input sets how fast the bias settles after the references
switch on. The bench ``settle`` starts with every capacitor empty, as after
standby with the gate node at VSS, and times M1's current to within 2 % of
its final value (``signoff run signoff/rovfbb.toml``, rows ``gate_settle``
and ``gate_settle_bound``).

.. list-table::
   :header-rows: 1

   * - DC block
     - tt
     - slowest corner
   * - 10 pF (the application circuit)
     - 3.82 us
     - 4.44 us (ff_rc_high)
   * - 11 pF
     - 4.18 us
     - 4.86 us (ff_rc_high)

The DC block must be 11 pF or less for the bias to settle within 5 us at
every corner. The slowest corners are those with high resistors, where the
choke is largest.

Logic
-----

The design has no logic. The ladder's three inverters are transistors inside
a drawn analog cell, and the code is held by the chip outside the IP, so there
is no RTL, no Icarus reset test and no OpenROAD flow.

System simulation
-----------------

``make touchstone`` writes a Touchstone file for every corner and code, from
0.1 to 10 GHz, into ``build/touchstone/`` from the last signoff run.

Open items
----------

One review target is not met. The design review asks that untrimmed S21 at
the typical code move 0.2 dB or less between the passive corners. It moves
-0.32 dB at tt_rc_high and -0.24 dB at tt_rc_low, and the trim absorbs it
(+0.07 and -0.06 dB trimmed). Three recorded attempts in
``doc/failures.rst`` show it out of reach with this interstage, and it stays
in ``signoff/pending``.
