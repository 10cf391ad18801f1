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
     - each ``rovfbb_coil`` of the top level, the kit's MIM at the corner
     - admittance of each coil and its DC resistance, Cout as a two-port
   * - ``rovfbb_cs``
     - VG at the gate, VB, drain and source fed through the DC resistance of
       L5 and Ls, each code
     - operating point, Y matrix of G, D and S, drain and gate short-circuit
       noise, and drain current against VG over 100 mV either side with drain
       and source held
   * - ``rovfbb_cg``
     - VG at the gate through an RF choke (Cg2 holds it), VB, S2 and D2 fed
       through L4 and Lload, each code
     - operating point, Y matrix of D1, S2 and D2, drain short-circuit noise,
       and drain current against the source voltage

The RF terminals are driven through 1 F and fed through 1 H, so each block
sits at its own DC point while its admittances are read at RF. The body is
held at VB as an AC ground. In a hand deck of the whole amplifier at tt, code
2 (not kept as a bench), a 1 nF capacitor from VB to VSS moved S21 by
+0.02 dB, so the floating body is left out.

Equations
---------

The source, Cdc and the off-chip Lg of Q 30 form z_source = Rs + 1/(jwCdc) +
jwLg + w0 Lg / Q. The gate node carries 1/z_source, the pad and wire
capacitance and the choke. The output arm is Cout's two-port into the output
pad and 50 ohm, and D2 carries Lload, the wire estimate, the arm and M2's
y_dd.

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
C_in. In ``signoff run signoff/rovfbb.toml`` at tt, code 2, they read C_in 377 fF, Q_in 1.73 and Gm 35.2 mS, where the
node equations give Q_in 1.42 and Gm 27.9 mS, because the match is not
lossless and Av is 0.84.

Noise
-----

Each source is a current at its node, with its transfer to the output from
the same node equations: M1's channel (D1 to S1) and M2's channel (D2 to S2)
from the block noise runs, the gate short-circuit noise of M1, the choke at the
gate, Lg's series loss, and the thermal noise 4kT Re(Y) of Ls, L5, L4 and
Lload at the corner temperature. The noise factor is the sum of their output
powers over that of the 50 ohm source at 290 K. The port-2 load is noiseless,
as in the ``noise`` bench. Gate noise of the kit's nfet_01v8_lvt is about
4e-27 A2/Hz at tt, so its correlation with the drain noise is left out, and
so is the choke of M2, whose noise reaches the output through Cg2's 13 ohm.
The bench writes each source's share of the source's noise into
``model_params.csv``. In ``signoff run signoff/rovfbb.toml`` at tt, code 2,
they are 0.19 each for M1 and M2, 0.14
for Lg, 0.016 to 0.032 for the coils and 0.014 for the choke.
A hand deck of ``.noise`` on the whole amplifier at the same point, with
ngspice's summary per device (not kept as a bench), gave 0.18, 0.14, 0.016 to
0.032 and 0.014.

IIP3
----

A polynomial of degree 6 over 60 mV either side of the bias point gives g1,
g2 and g3 of M1's drain current against VG and of M2's against its source
voltage. Each stage's second-order current flows back through its own
network, at the tone spacing and at 2 f0, which gives

    g3,eff = g3 + (2/3) g2^2 (2 F(dw) + F(2w)),

where F is the controlling voltage (M1's VGS, M2's source voltage) per ampere
of channel current. The IM3 currents of both stages are carried to the output
and added as phasors,

    IM3 = (3/4) (g3,eff1 |vgs|^2 vgs T1 + g3,eff2 |vs2|^2 vs2 T2),

with vgs and vs2 per volt of source EMF and T1, T2 the output volts per ampere
of channel current. The EMF of each tone at the intercept is A^2 = (4/3)
|vout| / |IM3|, and IIP3 is the available power A^2 / (8 Rs).

``model_params.csv`` also gives each stage alone. In the same run at tt, code
0, M1 alone
would give -3.5 dBm and M2 alone -9.2 dBm. M2's IM3
is mostly its g2 at 2 f0 against the 50 ohm of S2 at 4.88 GHz, so the second
stage sets IIP3 and the sum reads -9.9 dBm. The reference paper's equation
(20), (2/3) (g1/g3) / Re(Zin) for M1 alone, reads +4.6 dBm, 14 dB high,
because it leaves out Q_in squared (1.44 here) and the second stage.

Agreement with the transistors
------------------------------

From ``signoff run signoff/rovfbb.toml``, on the extracted core:

- Row ``model_s21``: the largest |model S21 - transistor S21| at 2.44 GHz over
  the eight codes is 0.041 dB (ss_rc_low), 0.034 dB at tt, against 0.75 dB.
- Row ``iip3``: the least model IIP3 over the eight codes is -10.65 dBm
  (ff_cold, code 0), -9.88 dBm at tt, against -13 dBm. Code 0 is the lowest at
  every corner.
- At the picked code, the model's NF is within 0.01 dB of ``.noise`` on the
  whole amplifier, and its S11 at 2.44 GHz within 0.27 dB of the transistors'
  (ss_rc_low).

The per-corner table is in ``doc/datasheet.rst``, and ``make plots`` draws
IIP3 against code (``doc/iip3_code.png``).

Two-tone check
--------------

``make two-tone`` runs ``signoff sim benches/two_tone.toml two_tone --corner tt
--schematic`` and then ``signoff sim signoff/rovfbb.toml model --corner tt
--schematic``, both on the schematic at tt. The two-tone bench
(``rovfbb/two_tone.py``) drives tones at 2.435 and 2.445 GHz from a 50 ohm
source at -55 to -35 dBm per tone, settles 100 ns and reads a 200 ns coherent
window. It uses the weaker fundamental and the stronger IM3 product at each
level. A run 20 dB lower puts the numerical floor 60 dB under the smallest IM3
used. Transient devices are noiseless in ngspice, which does not matter for
this check.

.. list-table::
   :header-rows: 1

   * - code
     - two-tone IIP3 (dBm)
     - IM3 slope
     - fundamental slope
     - model IIP3 (dBm)
     - model less two-tone (dB)
   * - 0
     - -9.56
     - 3.006
     - 0.997
     - -10.34
     - -0.78
   * - 2 (typical)
     - -9.32
     - 3.007
     - 0.997
     - -10.15
     - -0.83

The model reads 0.8 dB low at both codes, which is within the 1 dB that the
design review asks, and on the safe side of the ``iip3`` row. The fit leaves
out the drain-voltage swing of both devices (Av of M1 is 0.84) and the body
node. We also evaluated M1's second-order current at 2 f0 carried through C4
into M2's g2, from the block runs of the extracted core at tt, code 0. Added
alone it moves the model 0.7 dB further down, so it is left out until the
drain-swing terms are fitted with it.

Planted fault
-------------

``tests/faults/iref_decade_low.patch`` enters the reference as 0.01 mA where
0.10 mA is meant. Its ``[[fault]]`` reruns row ``iip3``, which must fail. At tt
the bench ``model`` (``signoff sim signoff/rovfbb.toml model --corner tt``,
extracted leaves) then reads -18.1 dBm at code 0, with M1 at 0.20 mA.
