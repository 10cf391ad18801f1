Model
=====

The model in ``rovfbb/model.py`` gives S21, S11, NF and IIP3 of the amplifier
for every trim code at one corner. It is built from small simulations of each
block at the same process, passives, temperature and rails, so it follows the
design and the corner without fitted constants. The bench ``model``
(``python3 -m rovfbb.model``) runs it at every corner of
``signoff run signoff/rovfbb.toml``, beside the whole amplifier on transistors,
and prints the two rows ``iip3`` and ``model_s21``.

Block simulations
-----------------

``rovfbb/blocks.py`` writes one deck per block around ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the drawn leaves are simulated as extracted. Every
AC run uses one grid of 10 MHz steps up to 4.88 GHz, which holds f0, 2 f0 and
the 10 MHz tone spacing exactly.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - block
     - conditions
     - gives
   * - ``rovfbb_ladder``
     - alone on VDD18, each code
     - VB per code (open circuit)
   * - ``rovfbb_mirror``
     - PTAT reference scaled from the testbench's ``iref27``
     - gate bias VG, the choke's admittance and noise current at VG1
   * - coils and Cout
     - each ``rovfbb_coil`` of the top level, and the kit's MIM at the corner
       at the size of Cout in ``lna/rovfbb_core.sp``
     - admittance of each coil and its DC resistance, Cout as a two-port
   * - ``rovfbb_cs``
     - VG at the gate, VB, drain and source fed through the DC resistance of
       L5 and Ls, each code
     - operating point, Y matrix of G, D and S, drain and gate short-circuit
       noise, and drain current against VG over 100 mV either side at nine
       source and nine drain steps over 60 mV either side
   * - ``rovfbb_cg``
     - VG at the gate through an RF choke (Cg2 holds it), VB, S2 and D2 fed
       through L4 and Lload, each code
     - operating point, Y matrix of D1, S2 and D2, drain short-circuit noise,
       and drain current against the source voltage at nine drain steps over
       60 mV either side

The leaves' extractions leave out what the assembly adds: the routes between
leaves and Cout's plate edges as drawn. ``rovfbb/parasitics.py`` reads the
core's flat extraction from the same netlist and subtracts its leaves'
extractions, net by net. At tt this adds 6.4 fF at RFIN, 1.6 fF at S1,
13.1 fF at D1, 6.2 fF at D2 and 14.0 fF at RFOUT, all to ground, and 20.9 fF
from D2 to RFOUT, which joins Cout. Capacitance between D1 and S2 (22.2 fF)
joins C4, and between any other two RF nets (1.3 fF from D1 to D2, under
0.5 fF for the rest) it goes to ground at both ends. Before this was added,
the model read up to 0.29 dB from the transistors (ff_cold, with Cout at
15 um).

The extraction has no resistance, so the model takes the estimates of
``lna/rovfbb_lna.sp`` as the whole amplifier does. The leaves' netlists carry
the estimates at the terminals of M1 and M2 (``rovfbb/resistance.py``). The
route from M1's drain to C4's top plate stands in series with D1 in the
``rovfbb_cg`` deck, and the route from M2's drain to Cout's top plate in
series with Cout in the passives deck, so C4 and Cout enter the equations as
branch admittances with their resistance. The route of each RF pin of the
core stands between the core's node and what hangs outside the pin.

The RF terminals are driven through 1 F and fed through 1 H, so each block
sits at its own DC point while its admittances are read at RF. The body is
held at VB as an AC ground. In a hand deck of the whole amplifier at tt, code
2 (not kept as a bench), a 1 nF capacitor from VB to VSS moved S21 by
+0.02 dB, so the floating body is left out.

Equations
---------

The source, Cdc and the off-chip Lg of Q 30 form z_source = Rs + 1/(jwCdc) +
jwLg + w0 Lg / Q. The gate node carries the choke and, through RFIN's route,
1/z_source with the pad and wire capacitance. The output arm is Cout's
two-port into the output pad and 50 ohm through RFOUT's route, and D2 carries
Lload and the wire estimate through D2's route, the arm and M2's y_dd.

Each stage is solved from its node equations, the cell's own Y matrix plus
what hangs on each node:

- common gate: Y_in2 = y_ss - y_sd y_ds / (y_dd + Y_D2) at S2, in parallel with
  L4. The stage gain is y_ds / (y_dd + Y_D2).
- interstage: C4 in series into S2, against L5, the wire and C4's plate
  capacitance at D1. This is the current divider of the reference paper's
  equation (7) with the winding capacitance of L4 and L5 and the full
  admittance of M2 in place of gm2 and Cgs2.
- input stage: the 3 x 3 node equations of G, S1 and D1 with the gate node,
  Ls and the interstage load, driven by the source's Norton current.

S11 follows from the source current, S21 from the output voltage, and A_int
is M2's drain current over M1's. The first-cut figures of the design are
printed beside them in the bench's ``model_params.csv``: C_in = Cgs1 + Cgb1 + Cgd1 (1 +
Av) + Cpad, Q_in = 1 / (2 w0 Rs C_in) and Gm = wT / (2 w0 Rs) with wT = gm1 /
C_in. In ``signoff run signoff/rovfbb.toml`` at tt, code 2, they read C_in
395 fF, Q_in 1.65 and Gm 34.0 mS, where the node equations give Q_in 1.39 and
Gm 27.4 mS, because the match is not lossless and Av is 0.83.

Noise
-----

Each source is a current at its node, with its transfer to the output from
the same node equations: M1's channel (D1 to S1) and M2's channel (D2 to S2)
from the block noise runs, the gate short-circuit noise of M1, the choke at the
gate, Lg's series loss, the thermal noise 4kT Re(Y) of Ls, L5, L4 and
Lload at the corner temperature, and that of the pin routes (RFOUT's route,
a fraction of an ohm against the 50 ohm load after the gain, is left out).
The device estimates are inside the block noise runs. The noise factor is the sum of their output
powers over that of the 50 ohm source at 290 K. The port-2 load is noiseless,
as in the ``noise`` bench. Gate noise of the kit's nfet_01v8_lvt is about
4e-27 A2/Hz at tt, so its correlation with the drain noise is left out, and
so is the choke of M2, whose noise reaches the output through Cg2's 13 ohm.
The bench writes each source's share of the source's noise into
``model_params.csv``. In ``signoff run signoff/rovfbb.toml`` at tt, code 2,
they are 0.27 for M1 and 0.20 for M2, 0.14
for Lg, 0.016 to 0.033 for the coils, 0.014 for the choke and 0.003 for the
routes. On the extracted leaves, before the core was assembled, a hand deck
of ``.noise`` on the whole amplifier at the same point with ngspice's summary
per device (not kept as a bench) gave 0.18 for M1 and 0.14 for M2 where the
model then read 0.21 and 0.18, and the same figures as the model for Lg, the
coils and the choke.

IIP3
----

Each device's drain current is fitted about its operating point by a
polynomial of degree 6 in the voltages of the terminals that move at RF:
gate, source and drain for M1 (the body is held at VB), source and drain for
M2 (gate and body held). The fit keeps the grid points within 60 mV of the
operating point on every axis. Its second and third-order terms give, for
each device, a matrix H and a tensor C over its terminal voltages u.

The whole amplifier is one nodal matrix of G, S1, D1, S2 and D2, built from
the same Y matrices and loads as the S21 equations. For two tones of EMF A,
the second-order currents of both devices (u.H.u* at the tone spacing and
u.H.u / 2 at 2 f0) flow from drain to source, and the matrix at each of those
frequencies gives the second-order voltage v at every terminal. Each device
then carries a current at 2 f1 - f2 of

    A^3 ((3/4) C(u, u, u*) + u.H.v(dw) + u*.H.v(2w)),

with u and v per volt of EMF. Both currents go back into the matrix at f0,
and the intercept is the EMF at which the third-order output A^3 vout3 is as
large as the fundamental A vout. IIP3 is the available power A^2 / (8 Rs).

This holds each stage's own second-order feedback, the mixing of one stage's
second-order voltage with the other's fundamental, and the drain-voltage
terms of both devices. The drain terms matter for M2, whose drain swung 3.6
(ss_hot) to 4.8 (ff_cold) times its source at f0 in the core before its
resistance was counted, so they move the model most at ff.
``model_params.csv`` also gives each stage alone, with the other device
linear. In ``signoff run signoff/rovfbb.toml`` at tt, code 2, M1 alone would
give -3.7 dBm and M2 alone -6.4 dBm, and both together read -8.4 dBm.
The reference paper's equation (20), (2/3) (g1/g3) / Re(Zin) for M1 alone,
reads +4.1 dBm, 12 dB high, because it leaves out Q_in squared (1.39 here)
and the second stage.

Agreement with the transistors
------------------------------

From ``signoff run signoff/rovfbb.toml``, on the extracted core:

- Row ``model_s21``: the largest difference between model and transistor S21
  at 2.44 GHz over the eight codes is 0.110 dB (ss_rc_low), 0.085 dB at tt,
  against 0.75 dB. The model reads high by about that much at every code.
- Row ``iip3``: the least model IIP3 over the eight codes is -9.52 dBm
  (ss_cold, code 0), -8.55 dBm at tt, against -13 dBm. Code 0 is the lowest at
  every corner.
- At the picked code, the model's NF is within 0.02 dB of ``.noise`` on the
  whole amplifier, and its S11 at 2.44 GHz within 0.18 dB of the transistors'
  (ff_cold).

The per-corner table is in ``doc/datasheet.rst``, and ``make plots`` draws
IIP3 against code (``doc/iip3_code.png``).

Loop mode is one more case (``python3 -m rovfbb.model --loop``, bench
``model_loop``). The blocks run at the loop's settled VB, taken from an
operating point of the whole amplifier in loop mode, and at the mirror's
lowered gate with LOOP high, and the same equations give S21, NF and IIP3.
Against the transistors in loop mode the model reads S21 within 0.06 to
0.11 dB and NF within 0.02 dB at every corner, and IIP3 -8.36 dBm at tt and
-8.92 dBm at worst (ss_cold), in ``signoff run signoff/rovfbb.toml``
(stretch row ``loop_model_s21``). No two-tone run checks loop mode yet.

Two-tone check
--------------

``make two-tone`` runs the two-tone bench (``rovfbb/two_tone.py``) on the
flat extraction of the drawn core at tt, ss_hot and ff_cold, then the bench
``model`` at the same corners, and sets the two side by side with ``python3 -m rovfbb.two_tone
--compare``, which fails when they differ by more than 1 dB. The corners are
run one at a time, with two transients in parallel (about 30 minutes in all).

The bench drives tones at 2.435 and 2.445 GHz from a 50 ohm source at -55 to
-35 dBm per tone, settles 100 ns and reads a 200 ns coherent window. It uses
the weaker fundamental and the stronger IM3 product at each level, and fails
when the IM3 slope is more than 0.05 from 3 or the fundamental's more than
0.02 from 1. The fundamental compresses near -25 dBm a tone (slope 0.92 to
0.94 in design review R31), so the sweep stops at -35 dBm. A run 20 dB lower puts the numerical floor 60 dB
under the smallest IM3 used. Transient devices are noiseless in ngspice,
which does not matter for this check.

.. include:: generated/two_tone.rst

The model reads 0.06 to 0.13 dB below the transients at all three corners and
both codes, on the safe side of the ``iip3`` row. On the extracted leaves,
before the core was assembled, the same check read 0.05 to 0.14 dB. It has no nonlinear
capacitance, and the fit's degree and span move it little. Degrees 5 to 8
over 60 mV, and 5 and 6 over 45 mV, moved the model by 0.06 dB at most at
ff_cold (exploration runs on the same block sweeps, not kept).

Planted fault
-------------

``tests/faults/iref_decade_low.patch`` enters the reference as 0.01 mA where
0.10 mA is meant. Its ``[[fault]]`` reruns row ``iip3``, which must fail. In
the fault run of ``signoff run signoff/rovfbb.toml`` on the extracted core,
M1 runs at 0.22 mA at tt, code 0, and the row fails at two corners of the
nine, at -13.05 dBm (ff_cold, code 3) and -13.02 dBm (ss_rc_low, code 0),
and the other seven read -12.64 to -10.30 dBm. At tt it reads -11.23 dBm
(code 7). There M1 alone would give -15.9 dBm at code 0, and M2's IM3 partly
cancels it, so the fault fails by a smaller margin than M1 alone suggests. On the extracted leaves, before the
core was assembled, it failed at five corners, down to -14.96 dBm. The
margin is thin, but the run is deterministic, and
``tests/faults/cout_dropped_digit.patch`` moves the model's S21 as well,
since the model reads Cout's size from the core's netlist.
