Gain trim
=========

The gain of rovfbb is set once per die by the 3-bit ladder code on B2, B1 and
B0. The code selects a tap of the res_high_po ladder on VDD18, and the tap
voltage VB lifts both RF p-wells above their sources. A higher code lowers the
threshold of M1 and M2, so current, gm and S21 rise with the code. The IP has
no trim logic and no storage. The chip drives the code pins from its own fuses
or register at 1.8 V logic levels, and holds them for the life of the die.

Procedure
---------

The die is trimmed on the tester at 27 C, with VDD at 0.60 V, VDD18 at 1.80 V
and IREF at 0.10 mA. The input is matched with the application circuit
(off-chip Lg of 13.2 nH and Q 30, 10 pF DC block), and both ports see 50 ohm.

1. Apply code 0 and measure S21 at 2.44 GHz.
2. Repeat for codes 1 to 7.
3. Keep the code whose S21 is nearest S21_TYP = 13.19 dB. When two codes are
   equally near, keep the lower one.
4. Program that code and hold it over supply and temperature.

S21_TYP is the S21 of the typical die at its own pick. ``make trim-target``
writes it, with the typical code (2), into ``rovfbb/trim.py`` and
``rovfbb/trim_code.sp`` from the tt trim sweep, and the project row
``s21_typ_check`` fails when the constant no longer matches the design
(within 0.05 dB). The pick is ``rovfbb.pick.trim_pick``, which every bench
uses, so the benches trim a die exactly as the tester does.

Code table per corner
---------------------

The table below is the trim sweep of the extracted core at each corner's
process and passives, measured at the trim conditions above. The picked code
is in bold. The last two columns are taken at the corner's own rails and
temperature with the picked code held, and with the typical code held
(untrimmed). Corners that share a process and passives trim alike, and differ
only after the code is held.

.. include:: generated/trim_table.rst

The figures come from ``signoff run signoff/rovfbb.toml`` (folders
``build/signoff/rovfbb/spec/sparam/CORNER/``), and ``make doc-tables``
(``tools/doc_tables.py``) writes the table from that run. The cells
``rovfbb_cs``, ``rovfbb_cg`` and ``rovfbb_ladder`` are extracted, and the
mirror is a schematic.

Codes left at each end
----------------------

The corners use the trim range to both ends. The table below counts, for
each corner, the codes of the range left below and above the pick, and gives
the S21 change that the end code makes from the pick. It comes from the same
run and is written by the same ``make doc-tables``.

.. include:: generated/trim_ends.rst

Four corners pick code 6 (ss_cold, ss_hot, tt_rc_high and ff_rc_high), and
three pick code 0 (ff_hot, ff_cold and tt_rc_low). At ff, code 0 still reads
0.06 dB over S21_TYP, so a die faster than the ff corner has no code left to
lower its gain and keeps what it reads at code 0. At the top, a die slower
than ss can still pick code 7, but only once code 6 leaves it 0.49 dB or
more below S21_TYP (half of the 0.98 dB step at ss), and code 7 is an
extrapolation of the device models (``doc/datasheet.rst``). Note that tt
leaves 0.19 dB below its pick and 0.62 dB above it, so the typical die is
not centred in the range.

Untrimmed and trimmed spread
----------------------------

Held at the typical code, S21 spreads from -1.09 dB (ss_hot) to +0.42 dB
(ff_cold) about S21_TYP over the nine corners. After trim it spreads from
-0.50 dB (ss_hot) to +0.40 dB (ff_rc_high), inside the 1 dB window of the
specification. The largest step between adjacent codes 0 to 6 is 0.33 dB
(ss_cold), so a die between the tested corners trims to within 0.17 dB of
S21_TYP at 27 C. What is left after trim is the drift of the held code with
supply and temperature, which ``doc/error_budget.rst`` splits by cause.

Code 7
------

Code 7 lies above the trim range. Its tap is the top of the ladder (0.371 V at
tt, 0.390 V at ff_cold with VDD18 at 1.89 V), and its S21 sits 0.72 to 0.97 dB
above code 6 at the trim conditions (0.86 dB at tt), while the inner steps at
the corners are 0.18 to 0.33 dB. A die would pick code 7 only if code 6 left
it more than half that step (0.36 to 0.49 dB) below S21_TYP, and no corner
does. Codes 0 to 6 are the trim range. Code 7 stays usable, and every row that
covers all codes (K, S12, the VB bound ``vbs_max`` and the model's IIP3)
includes it.
