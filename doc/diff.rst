Differential variant
====================

``rovfbb_diff`` is the LNA for a zero-IF receiver, whose I and Q mixers take a
balanced signal. Each side is the single-ended half circuit (M1, Cex, C4, M2
and Cout) at the single-ended currents. The two sides share one mirror, one
ladder and one sensor, so one code or one loop sets both. The input comes
from an off-chip 50 to 100 ohm balun, and the output drives the mixers or,
for characterisation, 100 ohm differential.

This is the first cut: the whole circuit at tt on schematic leaves. The
leaves carry estimated wire loads, taken from the single-ended core's
extraction, and every testbench puts the single-ended macro's resistance
estimates on each side (``rovfbb/resistance.py`` with the values of
``lna/rovfbb_lna.sp``). The corners, mismatch and the drawn pair leaves are
not built yet and stand in ``signoff/pending``.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 35 35

   * - cell
     - view
     - ports
     - contents
   * - ``rovfbb_cs2``
     - xschem
     - GP GN DP DN SP SN B NW VSS
     - M1P and M1N, each as M1 (32 fingers of 2.5 um), in one p-well on B;
       CexP and CexN
   * - ``rovfbb_cg2``
     - xschem
     - D1P D1N S2P S2N G DP DN B NW VSS
     - M2P and M2N in one p-well; C4, CsP/CsN and CdP/CdN for each side; one
       Cg2 on the shared gate
   * - ``rovfbb_mirror2``
     - xschem
     - IREF VG1P VG1N VG2 VSS LOOP PD
     - the single-ended mirror with one choke to each M1 gate and one to VG2
   * - ``rovfbb_ladder``, ``rovfbb_sense``
     - xschem
     - as in the single-ended core
     - the sensor's D1 input is the mean of D1P and D1N through two 57 kOhm
       res_high_po, so the signal cancels there
   * - ``rovfbb_diff_core``
     - SPICE
     - RFINP RFINN S1P S1N D1P D1N S2P S2N D2P D2N RFOUTP RFOUTN VDD VDD18
       VSS IREF ISENSE B2 B1 B0 LOOP PD
     - the leaves, the averaging resistors, Cout for each side and the wire
       loads of VB and the outputs
   * - ``rovfbb_diff``
     - SPICE
     - RFINP RFINN RFOUTP RFOUTN VDD VDD18 VSS IREF ISENSE B2 B1 B0 LOOP PD
     - the core, the two source coils, the three centre-tapped spirals and
       the route estimates of each side

Coils
-----

L5, L4 and Lload are each one centre-tapped spiral (``lna/rovfbb_coil_ct.sp``).
Each half is L_ab / (2 (1 + k)) with mutual coupling k, so the inductance from
end to end is L_ab for every k, and only the common mode moves with k. Each
half has a series resistance of w0 L_ab / (2 Q) with Q 10, and the winding
capacitance of 20 fF per nH of the whole spiral sits across the ends. We use
L_ab of 7.2 nH, which resonates at 4.94 GHz end to end (2.03 f0). The taps of
L5 and Lload are on VDD and that of L4 on VSS, so each side keeps the DC
split. Ls stays two coils of the single-ended model (2.13 nH, 16.7 GHz)
joined at VSS, so each source coil stays inductive over the whole stability
band.

Each side sees 3.6 nH of each spiral in the differential mode, against 7 nH
in the single-ended circuit. The interstage and the output match were chosen
again at tt, code 2, with k = 0, by a search over added capacitance at D1,
C4, S2, D2 and Cout that maximised Sdd21 with Sdd11 at -12 dB or less. It
kept C4 and added nothing at D1. Each side gets 1.27 pF from S2 to VSS (CsP,
CsN), 0.30 pF from M2's drain to VSS (CdP, CdN) and a Cout of 0.59 pF
(17 x 17 um).

Testbenches
-----------

The application circuit ``benches/rovfbb_diff_tb.sp`` gives each side its own
10 pF DC block, 13.2 nH off-chip gate coil (Q 30) and 100 fF pads. Supplies,
references and mode pins are those of ``benches/rovfbb_tb.sp``, which
``rovfbb/diff.py`` reads up to its input section.

* S-parameters come from a 4-port ``.sp`` at 50 ohm a port (P in, N in, P
  out, N out) and are reduced to Sdd, Sdc, Scd and Scc by ``rovfbb/mixed.py``.
* Differential NF comes from ``.noise`` with a 100 ohm source through the
  bench balun and the output taken across RFOUTP and RFOUTN, each in a
  noiseless 50 ohm. The balun is an ideal transformer built from a pair of
  voltage-controlled voltage sources and a pair of current-controlled current
  sources, so each side sees 50 ohm. Its tap is grounded.
* Stability is Kdd, mu and Kcc from 0.1 to 10 GHz at every code. The bench
  also prints the real part of the impedance into each M1 gate at 10 GHz,
  read across the route estimate at each core input with a balanced drive.
* The variant trims to its own S21_typ and typical code, which
  ``make trim-target`` writes into ``rovfbb/trim_diff.py`` from its tt sweep.

Results at tt
-------------

Figures are from ``signoff run signoff/rovfbb_diff.toml`` of this revision,
which ends SIGNOFF PASS, on the schematic leaves (signoff labels them
schematic figures). Code mode is at code 2, the code that the trim picks.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - row limit
     - code mode
     - loop mode
     - bench
   * - Sdd21 at 2.44 GHz (dB)
     - 8 or more
     - 11.84
     - 11.73
     - ``sparam``, ``loop``
   * - Sdd21 less the variant's S21_typ of 11.8445 dB
     - within 0.05
     - 0.000
     - 
     - ``sparam``
   * - differential NF, 100 ohm source (dB)
     - 4.5 or less
     - 2.21
     - 2.25
     - ``noise``, ``loop``
   * - Sdd11, 2.40 to 2.48 GHz (dB)
     - -7 or less
     - -12.2
     - -12.1
     - ``sparam``, ``loop``
   * - Kdd, 0.1 to 10 GHz, every code
     - above 1
     - 15.6
     - 19.8
     - ``sparam``, ``loop``
   * - mu, 0.1 to 10 GHz, every code
     - above 1
     - 1.0001
     - 1.0001
     - ``sparam``, ``loop``
   * - Kcc, 0.1 to 10 GHz, every code
     - above 1
     - 10.0
     - 12.8
     - ``sparam``, ``loop``
   * - Sdd12, 0.1 to 10 GHz, every code (dB)
     - -30 or less
     - -43.7
     - -44.8
     - ``sparam``, ``loop``
   * - power (mW)
     - 5 or less
     - 3.98
     - 4.21
     - ``power``, ``loop``
   * - Re(Z) into each M1 gate at 10 GHz (ohm)
     - printed
     - 15.6
     - 
     - ``sparam``
   * - self-resonance: source coils, spirals (GHz)
     - 16, and 2 f0
     - 16.7, 4.94
     - 
     - ``coils``

mu is least at 0.1 GHz, where Cout and the DC blocks make both ports reflect
nearly everything (Sdd22 0.9999), so it tends to 1 from above there. It is
3.8 in the band. Loop mode runs with no trim, so its gain is not held to
S21_typ. The two sides are exactly equal in these runs, so there is no mode
conversion to report until the mismatch runs are built.

Coupling and the supply kick
----------------------------

``make coupling`` runs the 4-port sweep at tt, code 2, with the spirals'
halves coupled by k of 0, 0.3, 0.5 and 0.7. Sdd21 at 2.44 GHz reads
11.845 dB at every k (spread under 1e-10 dB), and the least Kcc from 0.1 to
10 GHz is 12.5, 28.1, 56.6 and 173 in that order. k = 0 is therefore the
worst common-mode case, and it is the one that every other bench uses.

``make kick`` runs a transient at ff_cold, code 2, with the balun's tap
floating and both outputs in 50 ohm. VDD takes a 50 mV spike of 100 ps at
20 ns, and a 1 mA pulse of the same shape goes into the P gate, because the
spike alone moves only the common mode of an exactly symmetric pair. The
largest deviation of the differential output in the last 20 ns, over that in
the first 20 ns after the kick, is 5.3e-12, and that of the common-mode
output is 6.3e-8. Both decay, with no growing ringing.

Open items
----------

These are listed in ``signoff/pending`` with their reasons:

* every row at ss_cold, ss_hot, ff_hot, ff_cold and the crossings;
* the mismatch rows, Scd21 30 dB below Sdd21 and output imbalance of 0.2 dB
  and 2 degrees, each the worst of 30 samples;
* differential IIP3 from the model, and the 4-port Touchstone files;
* the drawn pair leaves and core, with the core's area and the P and N swap
  that LVS must catch.

The planted fault ``tests/faults/diff_gates_one_choke.patch`` labels M1N's
gate GP, so both gates hang on one choke and the P input. The ``[[fault]]``
entry runs the ``sparam`` bench with it, Sdd21 falls to -5.4 dB at the
code that the trim then picks, and the row ``sdd21_tt`` fails.
