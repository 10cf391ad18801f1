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
with the resistance estimates of the drawing (``signoff run
signoff/rovfbb.toml``):

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - over the corners
     - specification
   * - S21 at 2.44 GHz
     - 12.63 dB
     - 12.14 to 13.08 dB
     - 8 dB or more
   * - S21 less typical, after trim
     - 0.00 dB
     - -0.48 to +0.45 dB
     - within 1 dB
   * - NF at 2.44 GHz
     - 2.35 dB
     - 1.73 to 3.02 dB
     - 4.5 dB or less
   * - S11, 2.40 to 2.48 GHz
     - -14.5 dB
     - -11.5 dB at worst
     - -7 dB or less
   * - IIP3, least over the codes (model)
     - -8.6 dBm
     - -9.5 dBm at worst
     - -13 dBm or more
   * - Rollett K, 0.1 to 10 GHz, every code
     - 2.66
     - 2.23 at least
     - above 1
   * - S12, 0.1 to 10 GHz, every code
     - -39.5 dB
     - -35.2 dB at worst
     - -20 dB or less
   * - total power, code picked at tt
     - 2.07 mW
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
   * - LOOP
     - in
     - 1.8 V logic, high for loop mode
   * - PD
     - in
     - 1.8 V logic, high for standby
   * - ISENSE
     - in
     - loop mode's reference current into the sensor, 0.22 mA at 27 C,
       proportional to absolute temperature, from a source on the 1.8 V rail

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - LOOP
     - PD
     - VB set by
     - figures (``signoff run signoff/rovfbb.toml``)
   * - code
     - low
     - low
     - the ladder code, trimmed once at 27 C
     - S21 12.14 dB or more, NF 3.02 dB or less, 2.07 mW at tt
   * - loop
     - high
     - low
     - the replica sensor, at eight times ISENSE through M1
     - S21 11.58 dB or more with no trim, NF 2.99 dB or less, 2.39 mW at tt
       with ISENSE and the loop amplifier
   * - standby
     - any
     - high
     - pulled to VSS
     - 0.074 uA at ff_hot with LOOP low, from every rail and pin, wake-up
       4.44 us or less

In standby the chip turns IREF and ISENSE off. With LOOP high in standby, the
sensor's enable NOR holds the whole 1.8 V rail across its off pfet MNP2, and
that leakage adds to the standby figure, which is run with LOOP low only. The wake-up time is set by the
input DC block through Rchk1, as in "Input DC block" below, so the 11 pF bound
on that block holds for it too. In loop mode the sensor's current (about
18 uA with its divider) and ISENSE come from the 1.8 V rail, and the ladder's
string is off. At ff_cold and ff_rc_high the loop rests at its bottom stop,
where M1 runs a little above eight times ISENSE. The RF figures hold there,
but the loop does not regulate (``doc/modes.rst``).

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
   * - VDD, VDD18 and VSS
     -
     - ideal at the pins
     -

VDD, VDD18 and VSS are ideal at the IP's pins, on the ground that the RF
ports share. Every figure, Rollett K among them, is taken so, and the IP
carries no supply decoupling of its own.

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
nearest 12.63 dB. Codes 0 to 6 form the trim range, with steps of 0.29 dB at
most. Code 7 lies above the trim range, 0.41 to 0.87 dB over code 6, and no
corner picks it. The corners pick codes 2 to 6. The ff dies pick code 6, the
top of the range, and land 0.12 dB below the target at 27 C, so a die faster
than the ff corners has no code in hand above. ``doc/trim.rst`` gives the
procedure, the code table per corner and the codes left at each end of the
range, and ``doc/error_budget.rst`` splits what is left after trim.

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
at tt, ss_hot and ff_cold, at code 0 and code 2, and the model reads 0.06 to
0.13 dB below them (``doc/model.rst``).

.. include:: generated/iip3_code.rst

.. image:: iip3_code.png

Power
-----

All figures here are from ``signoff run signoff/rovfbb.toml`` on the
extracted core. At tt with code 2, the core rail carries 1.79 mA in M1 and
1.23 mA in M2 (1.81 mW, block runs of the bench ``model``, in its
``model_params.csv``), and the 1.8 V rail carries the 0.10 mA reference and
the ladder's 50 uA (0.27 mW). The bench ``power`` reads 2.07 mW in all. The
reference current is counted, although on a chip it comes from a shared PTAT
generator. Body current at the picked code is below 1 nA at 70 C (bench
``body``). With code 7 held, the highest forward bias, it is 0.043 uA at
ss_hot and 0.107 uA at ff_hot (row ``body_current_code7``), which is
negligible against the supply currents.

Layout
------

The IP is one drawn macro, ``rovfbb_core``, of 195.3 by 122.5 um (23,928 um2
from LVS, against a budget of 30,000 um2). ``layout/rovfbb_core.tcl`` places
the four drawn leaves and Cout and joins them with straight routes. The RFIN,
S1 and D1 pins stand under the ports of M1, D2 and RFOUT under M2's drain and
Cout, and S2 above M2's source, so every RF route is 2.2 to 6 um wide and
every DC path in the core is one wire with at most one cut array. LOOP and PD
run on metal 2 in a strip over the leaves from the mirror to the ladder and
leave at the top edge with VB. The coils, the off-chip gate coil, the DC
block, the pads and, until it is drawn, the replica sensor are outside it.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area
   * - ``rovfbb_cs``
     - M1 (80 um, 32 fingers of 2.5 um, L 0.15) and Cex, in deep n-well
     - 497 um2
   * - ``rovfbb_cg``
     - M2 (60 um, 24 fingers of 2.5 um) in deep n-well, C4 (2 x 22.3 um) and
       Cg2 (3 x 28.8 um)
     - 5,762 um2
   * - ``rovfbb_mirror``
     - Mr1 to Mr3 (3 x 20 um, 8 fingers of 2.5 um, L 0.15), the chokes
       (2 x 57 kOhm) and Cfil
       (4 x 25 um)
     - 4,047 um2
   * - ``rovfbb_ladder``
     - 97 res_high_po units and 23 dummies in 8 rows, a tree of 14 nfet
       switches and its output switch, four inverters, the two pfet string
       switches (143 um each), the VB pull-down and the VB capacitor
       (4 x 25 um) over the rows
     - 9,123 um2
   * - ``rovfbb_core``
     - the four cells above and Cout (13.75 um), and the strip of the mode
       pins over them
     - 23,928 um2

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
VDD, which ``make wells`` (``tools/well_check.py``) checks on Magic's
hierarchical extraction in CI. The table is written by ``make pins`` (``tools/pin_table.py``) from the
LEF.

.. image:: rovfbb_core.png

Resistance and current density
------------------------------

The extraction gives capacitance only, and the kit's nfet models carry no
gate resistance, so every testbench and the model add the resistance of the
drawing as lumped estimates. Each is counted from the drawn fingers, cuts and
wires with the kit's sheet and cut resistances, and its arithmetic stands
beside it in ``lna/rovfbb_lna.sp``. The device estimates sit in series with
their terminal of every finger or plate in the extracted netlist
(``rovfbb/resistance.py``), the route estimates between each RF pin of the
core and the top level.

.. list-table::
   :header-rows: 1

   * - estimate
     - path
     - ohm
   * - M1 gate
     - gate port (where Cex joins) to the channel
     - 4.5
   * - M1 drain, source
     - columns and straps to the drain port, and to Cex's bottom plate
     - 0.6, 0.7
   * - M2 gate
     - Cg2's top plate to the channel
     - 5.3
   * - M2 drain, source
     - columns and straps to the drain port, and to the source riser
     - 1.0, 0.5
   * - C4, Cout
     - drain port of M1 to C4's top plate, of M2 to Cout's top plate
     - 0.85, 0.3
   * - pins
     - RFIN, S1, D1, S2, D2, RFOUT, from each port to its pin
     - 0.2, 0.1, 0.2, 0.5, 0.3, 0.3

Every DC path of the core is sized for the largest current of its branch over
the eight codes at any corner: 3.0 mA for M1's drain and source (2.95 mA at
ff_cold, code 7) and 2.0 mA for M2's (1.97 mA at ff_hot). The row
``dc_current`` of ``signoff run signoff/rovfbb.toml`` holds every branch at or
below that current at every corner, 0.986 of it at worst. ``make cuts``
(``tools/cut_check.py``) counts each cut group and measures each strap
section of those paths in the core's GDS against the Tj 90 C limits of the
kit's technology LEF (``sky130_fd_sc_hd__max.tlef``), fails on any cut group
of a branch that the table does not list, and runs in CI. IREF, VDD18 and VSS
carry 0.174 mA or less, below one via cut (0.29 mA) and a minimum metal 1
wire. The LEF gives no limit for li and licon, so the diffusion and poly
contacts are not checked. The table below is written by ``make cut-table``
from ``layout/rovfbb_core_em.toml``.

.. include:: generated/current_density.rst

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
     - 4.40 us (ff_rc_high)
   * - 11 pF
     - 4.19 us
     - 4.82 us (ff_rc_high)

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

Loop mode does not regulate at ff_cold and ff_rc_high, where the needed VB
lies below the loop's regulating window, so its rows on the margin to the
stops, phase margin and start-up are open there. The replica sensor is not
drawn yet, so every whole-circuit figure is labelled a schematic one. Both
stand in ``signoff/pending``.

One review target is not met. The design review asks that untrimmed S21 at
the typical code move 0.2 dB or less between the passive corners. It moves
-0.32 dB at tt_rc_high and -0.20 dB at tt_rc_low, and the trim absorbs it
(-0.02 and -0.06 dB trimmed). Three recorded attempts in
``doc/failures.rst`` show it out of reach with this interstage, and it stays
in ``signoff/pending``.
