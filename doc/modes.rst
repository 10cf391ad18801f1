Standby and loop mode
=====================

In loop mode (LOOP high) the replica sensor ``rovfbb_sense`` sets VB, the
p-wells of M1 and M2, in place of the ladder code. Ms, one eighth of M1, sits
on M1's gate voltage and carries ISENSE, a PTAT reference of 0.22 mA at 27 C
from the chip. A single-stage amplifier on VDD18 holds Ms's drain X at an
RC-filtered copy of D1 by moving VB through a res_high_po divider of 0.21, so
M1 runs at eight times ISENSE. The sensor is a schematic for now
(``xschem/rovfbb_sense.sch``, typed out by ``xschem/gen_sense.py``) and sits
beside the drawn core in ``lna/rovfbb_lna.sp``. It takes its gate from the
core's IREF pin, the mirror's filtered gate node, and its reference from D1 at
L5. The core brings VB, LOOP and PD out to pins at its top edge. In loop mode
the mirror switches in a second stack (Mr4 to Mr6) that lowers the gate by
16.0 mV at tt, and the ladder opens its string and its output switch.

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

Standby
-------

PD high pulls the mirror's gate node, VB and X to VSS, switches off the
ladder's string and the sensor's amplifier, and the chip turns IREF and ISENSE
off. The bench ``standby`` reads the current from both rails and every logic
pin with LOOP low, worst of codes 0 and 7. The bench ``wakeup`` starts from that state and
lets PD fall with the references switching on, and times M1's current to
within 2 % of its final value. The input DC block through Rchk1 sets the time,
as in the ``settle`` bench, so the datasheet's bound of 11 pF on that block
holds here too.

Benches
-------

Every bench runs the whole amplifier in ``benches/rovfbb_tb.sp`` with the
extracted core, its resistance estimates and the sensor's schematic, through
``signoff sim`` or ``signoff run signoff/rovfbb.toml``.

.. list-table::
   :header-rows: 1

   * - bench
     - command or deck
     - prints
   * - ``loop``
     - ``python3 -m rovfbb.bench loop``
     - S21, S11, K, mu and S12, NF and power in loop mode, S21 again with ISENSE 12 % low and 17 % high, VB and the amplifier's output settled and railed both ways by ISENSE, and the margins to those stops
   * - ``loopgain``
     - ``python3 -m rovfbb.loop gain``
     - loop gain at the break between X and the gate of MA1, phase margin and crossover
   * - ``startup``
     - ``python3 -m rovfbb.bench startup``
     - both rail orders (one rail 1 us after the other), VB from 0 V and from its top stop, judged at 5 us
   * - ``loop_top``
     - ``benches/loop_top.sp``
     - VB with ISENSE raised threefold, over 30 mismatch samples at ff_cold and ff_hot
   * - ``standby``
     - ``python3 -m rovfbb.bench standby``
     - current from every rail and pin in standby
   * - ``wakeup``
     - ``python3 -m rovfbb.bench wakeup``
     - wake-up time from PD falling, in code and loop mode
   * - ``model_loop``
     - ``python3 -m rovfbb.model --loop``
     - the model's blocks at the loop's settled VB and lowered gate, against the transistors

The loop-gain bench copies the extracted netlist with the gate of MA1 moved to
a new port (``rovfbb.loop.open_gate``) and joins that port to X through a
series voltage source, with a shunt current source into X. Both are 0 V and
0 A at DC, so the operating point is the closed loop's. Two ac runs drive the
voltage source and then the current source, and the two ratios are combined
by Middlebrook's double injection. The gain is thus read with MA1's gate still
loading X (design review R30). The RF ports stay in the deck as 50 ohm
terminations at ac 0, and the bench refuses a deck in which any other source
has an AC magnitude. ``tests/cases/loop_known.sp`` is a loop with a known
answer that the measurement must read within 0.3 degrees.

Results
-------

All figures are from one ``signoff run signoff/rovfbb.toml`` of this
revision, on the extracted core with the sensor's schematic. The start-up
figures are the worst of the four runs at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt_rc_high
     - tt_rc_low
     - ss_rc_low
     - ff_rc_high
   * - VB (V)
     - 0.164
     - 0.186
     - 0.280
     - 0.075
     - 0.009
     - 0.175
     - 0.156
     - 0.260
     - 0.011
   * - amplifier output (V)
     - 0.779
     - 0.883
     - 1.337
     - 0.357
     - 0.042
     - 0.829
     - 0.739
     - 1.240
     - 0.051
   * - X less its reference (mV)
     - -2.2
     - -1.4
     - 4.8
     - -6.7
     - -63.8
     - -1.5
     - -2.9
     - 2.8
     - -46.3
   * - VB top stop (V)
     - 0.370
     - 0.354
     - 0.336
     - 0.371
     - 0.394
     - 0.370
     - 0.370
     - 0.337
     - 0.394
   * - margin to the nearer stop (mV)
     - 164
     - 168
     - 56
     - 75
     - 9
     - 175
     - 156
     - 77
     - 11
   * - S21 (dB)
     - 12.59
     - 12.51
     - 12.30
     - 11.58
     - 12.03
     - 12.31
     - 12.37
     - 12.53
     - 12.12
   * - S21 less S21_TYP (dB)
     - -0.03
     - -0.12
     - -0.33
     - -1.05
     - -0.60
     - -0.32
     - -0.25
     - -0.10
     - -0.50
   * - same, ISENSE 12 % low (dB)
     - -0.48
     - -0.62
     - -0.79
     - -1.20
     - -0.62
     - -0.79
     - -0.68
     - -0.53
     - -0.53
   * - same, ISENSE 17 % high (dB)
     - +0.47
     - +0.44
     - -0.10
     - -0.66
     - -0.37
     - +0.20
     - +0.23
     - +0.20
     - -0.18
   * - NF (dB)
     - 2.37
     - 2.39
     - 2.99
     - 2.54
     - 1.96
     - 2.60
     - 2.19
     - 2.52
     - 2.34
   * - worst S11 (dB)
     - -14.4
     - -11.9
     - -11.6
     - -18.8
     - -19.7
     - -11.8
     - -18.4
     - -18.0
     - -12.2
   * - least K
     - 3.04
     - 2.91
     - 3.12
     - 2.75
     - 2.62
     - 3.10
     - 2.98
     - 2.98
     - 2.71
   * - worst S12 (dB)
     - -40.8
     - -43.8
     - -43.4
     - -37.0
     - -36.8
     - -41.6
     - -40.1
     - -41.7
     - -38.1
   * - power (mW)
     - 2.39
     - 2.07
     - 2.62
     - 2.86
     - 2.40
     - 2.41
     - 2.37
     - 2.58
     - 2.40
   * - phase margin (degrees)
     - 82.9
     - 75.6
     - 80.3
     - 92.9
     - none
     - 84.2
     - 81.0
     - 73.5
     - none
   * - crossover (MHz)
     - 5.59
     - 6.41
     - 6.56
     - 3.31
     - none
     - 4.55
     - 7.04
     - 9.78
     - none
   * - start-up, VB peak (V)
     - 0.371
     - 0.354
     - 0.336
     - 0.372
     - 0.395
     - 0.371
     - 0.371
     - 0.338
     - 0.395
   * - start-up, X less reference at 5 us (mV)
     - 2.3
     - 1.6
     - 5.1
     - 6.8
     - 66.2
     - 1.7
     - 2.9
     - 2.8
     - 62.4
   * - start-up, VB from settled at 5 us (%)
     - 0.33
     - 0.33
     - 0.28
     - 0.68
     - 25.3
     - 0.72
     - 0.10
     - 0.03
     - 141.9
   * - wake-up, code mode (us)
     - 3.83
     - 4.30
     - 4.28
     - 3.29
     - 3.29
     - 4.36
     - 3.27
     - 3.21
     - 4.40
   * - wake-up, loop mode (us)
     - 3.84
     - 4.27
     - 4.24
     - 3.34
     - 3.33
     - 4.37
     - 3.27
     - 3.17
     - 4.44
   * - model S21 error (dB)
     - 0.08
     - 0.08
     - 0.08
     - 0.08
     - 0.08
     - 0.07
     - 0.09
     - 0.11
     - 0.06
   * - model IIP3 (dBm)
     - -8.36
     - -8.92
     - -7.77
     - -7.03
     - -7.96
     - -7.98
     - -8.60
     - -8.75
     - -7.69

Standby draws 0.074 uA at ff_hot with LOOP low (code 7, 0.021 uA at code 0),
against 1 uA. With LOOP high, the sensor's enable NOR holds the whole 1.8 V
rail across its off pfet MNP2, and its off current adds to that figure.
With ISENSE raised threefold, VB reaches 0.395 V at most over 30 mismatch
samples at ff_cold and ff_hot, against 0.4 V. The model takes loop mode as one
more case and reads NF and S21 within 0.11 dB of the transistors.

Range
-----

At ff_cold and ff_rc_high the loop rests at its bottom stop. Ms there carries
more than ISENSE at VB of 0 V, so M1 runs above eight times ISENSE, X sits
46 to 64 mV below its reference and the loop gain stays under 1. The RF rows
hold there, but the rows that ask for regulation (margin to the stops, phase
margin, start-up) are open in ``signoff/pending``. The cause is the spread of
the gate bias against M1 over process and temperature, which is wider than the
amplifier's regulating window (``doc/failures.rst``, "Range of the body-bias
loop"). Loop mode also does not hold the 1 dB window with no trim at ff_hot
(-1.05 dB), and with ISENSE following a res_high_po reference it moves a
further -0.8 to +0.5 dB.
