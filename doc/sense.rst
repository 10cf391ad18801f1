Replica sensor
==============

In loop mode (LOOP high) the replica sensor ``rovfbb_sense`` sets VB, the
p-wells of M1 and M2, in place of the ladder code. Ms, one eighth of M1, sits
on M1's gate voltage and carries ISENSE, a PTAT reference of 0.22 mA at 27 C
from the chip. A single-stage amplifier on VDD18 holds Ms's drain X at an
RC-filtered copy of D1 by moving VB through a res_high_po divider of 0.21, so
M1 runs at eight times ISENSE. The sensor is a schematic for now
(``xschem/rovfbb_sense.sch``, typed out by ``xschem/gen_sense.py``), and every
figure below is from that schematic around the drawn mirror. The integration
into the core and the whole-circuit rows of loop mode are not part of this
page.

Ports
-----

======  =========  ==============================================================
port    direction  description
======  =========  ==============================================================
VG      in         M1's DC gate voltage, the mirror's gate node
D1      in         M1's drain, filtered inside to the reference REF
X       out        Ms's drain, for probing only
VB      out        the RF p-wells, driven through the divider in loop mode
VDD18   supply     1.8 V rail of the amplifier, its bias and its logic
VSS     ground     ground and substrate
LOOP    in         1.8 V logic, high for loop mode
PD      in         1.8 V logic, high for standby
ISENSE  in         PTAT reference current from the chip's 1.8 V rail
======  =========  ==============================================================

Circuit
-------

EN, the NOR of LOOP's complement and PD, is the supply of the amplifier and its
bias, so in code mode and in standby they draw nothing, the output and X are
held at VSS, ISENSE is blocked and the divider switch is open. The bias is a
self-biased reference with its own start-up. The amplifier is a pfet pair with
an nfet mirror load. A resistor string on the mirror's diode side draws the
current that the divider draws at mid-range, so X's error stays within a few
millivolts over the whole regulated output range. A MIM capacitor across the
divider's top part compensates it for the load on VB. While REF is below about
0.3 V, which is the case while the core rail is absent, the amplifier's output
is held low, so the loop cannot drive VB up with no drain voltage to
regulate. The size of every device and its reason stand beside it in the
schematic.

Benches
-------

The harness ``benches/sense_tb.sp`` feeds the sensor from the drawn
``rovfbb_mirror`` with IREF, a 20 mV source between the mirror's gate node and
VG for the loop-mode lowering of the gate, D1 from VDD less eight times ISENSE
through 11.5 ohm, and ISENSE. VB carries the ladder's four MIM units and 0.6 pF
for the core's wiring and the junctions of M1, M2 and Ms.

=================  ==============================================  ==============================================
bench              kind                                            prints
=================  ==============================================  ==============================================
``sense``          deck ``benches/sense.sp``                       the loop's operating point, the stops with the
                                                                   amplifier overdriven both ways, code mode and
                                                                   standby
``sense_loop``     command ``python3 -m rovfbb.loop gain``         loop gain broken at MA1's gate, with 4, 5.7, 7
                                                                   and 10 pF on VB
``sense_start``    deck ``benches/sense_start.sp``                 start-up from VB at 0 V and at its top stop in
                                                                   both rail orders, judged at 5 us
=================  ==============================================  ==============================================

The loop-gain bench copies the cell netlist with the gate of MA1 moved to a
new port (``rovfbb.loop.open_gate``), closes the loop at DC through a 1 GH
inductor and injects through 1 F, so its operating point is the closed
loop's, and prints that VB beside the margins. Where the loop gain stays under
1 it prints the gain and no margin.

Results
-------

Each figure comes from ``signoff sim signoff/rovfbb.toml BENCH --corner
CORNER`` on the schematic of ``rovfbb_sense`` (signoff ends with "Schematic
of rovfbb_sense"), one corner at a time.

======================================  ======  =======  =======  ========  =======
figure                                  tt      ss_cold  ss_hot   ff_cold   ff_hot
======================================  ======  =======  =======  ========  =======
VB (V)                                  0.196   0.218    0.286    0.023     0.098
amplifier output (V)                    0.931   1.037    1.358    0.108     0.465
X less REF (mV)                         -0.61   +0.39    +5.33    -21.18    -5.37
Ms current and ISENSE (uA)              220.0   200.2    251.5    200.2     251.5
sensor current from VDD18 (uA)          18.2    13.1     17.7     20.1      23.6
VB top stop (V)                         0.376   0.357    0.355    0.395     0.391
VB bottom stop (V)                      0.000   0.000    0.000    0.000     0.000
margin to the top stop (mV)             180     139      70       373       294
margin to the bottom stop (mV)          196     218      286      23        98
code mode, current from VDD18 (nA)      0.4     0.03     0.5      1.2       56
code mode, ISENSE let through (nA)      0.01    0.002    0.05     0.01      0.4
code mode, X (V)                        0.000   0.000    0.000    0.000     0.000
standby, current from VDD18 (nA)        1.2     0.03     1.2      4.3       150
phase margin, worst load (degrees)      82.4    73.9     79.6     none      91.2
crossover at that load (MHz)            7.81    9.87     9.90     none      4.15
loop gain at low frequency (dB)         30.4    33.8     25.6     -4.0      23.1
start-up, VB peak (V)                   0.377   0.358    0.356    0.396     0.392
start-up, X less REF at 5 us (mV)       -0.80   +0.46    +6.07    -25.19    -5.49
start-up, VB from settled at 5 us (%)   +0.09   +0.17    +0.23    +17.8     +0.09
======================================  ======  =======  =======  ========  =======

The worst load is 4 pF at every corner; 10 pF reads 84 to 97 degrees. The
start-up rows are the worst of the four runs, and the peak is the top stop
that the run with VB charged starts from.

Range
-----

ff_cold does not regulate. With VG 20 mV below the mirror's gate node, Ms
carries ISENSE with X at D1 for VB of 0.011 V at ff_cold and 0.274 V at
ss_hot (a dc sweep of Ms against the extracted ``rovfbb_cs`` at the five
corners), a spread of 0.26 V between the corners. The amplifier holds X within
10 mV of REF from an output of 0.46 V (ff_hot) to 1.36 V (ss_hot), VB of 0.10
to 0.29 V. At ff_cold its output sits at 0.11 V with the mirror load out of
saturation: X is 21 mV below REF, the loop gain stays under 1, VB keeps 23 mV
to the bottom stop, and a start from the top stop is still 18 % off at 5 us.
A different lowering of the gate moves every corner together: the same sweep
with 40 mV still spreads 0.20 to 0.41 V. The stops themselves are set by the 0.4 V bound on VB and do
not move.
