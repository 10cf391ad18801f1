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
3. Keep the code whose S21 is nearest S21_TYP = 12.63 dB. When two codes are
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
(``tools/doc_tables.py``) writes the table from that run, on the flat
extraction of the drawn core.

Codes left at each end
----------------------

The table below counts, for each corner, the codes of the range left below
and above the pick, and gives the S21 change that the end code makes from the
pick. It comes from the same run and is written by the same ``make
doc-tables``.

.. include:: generated/trim_ends.rst

The corners pick codes 2 to 6. The slow dies and tt_rc_high pick code 5 and
keep code 6 (+0.21 to +0.27 dB), and the dies that pick code 4 keep two codes
above (+0.33 and +0.42 dB). The three ff corners pick code 6, the top of the
range, and keep no code above it. At 27 C the ff dies read 12.12 to 12.51 dB
over codes 0 to 6, all below S21_TYP, and land 0.12 dB under it at code 6.
The typical die sits at code 2, with 0.15 dB below its pick and 0.49 dB above
it, so it is not centred in the range, and the corners, whose untrimmed S21
lies below S21_TYP at the trim conditions, use the upper codes. Before the
cells were drawn again with short fingers and the resistance of the drawing
was counted, every corner picked a code from 2 to 5 and kept one code or more
at each end. The change took 0.39 dB from the typical die at code 2 (13.02 to
12.63 dB) and 0.53 dB from the ff die (12.74 to 12.21 dB), and it halved the
ff die's steps (0.04 to 0.13 dB, against 0.08 to 0.23 dB), so the ff dies now
run out of codes. Before Cout was
drawn again at 13.75 um on the assembled core, eight corners picked code 0 or
code 6 (``doc/failures.rst``).

Untrimmed and trimmed spread
----------------------------

Held at the typical code, S21 spreads from -0.78 dB (ss_hot) to +0.07 dB
(ff_rc_high) about S21_TYP over the nine corners. After trim it spreads from
-0.48 dB (ss_hot) to +0.45 dB (ff_rc_high), inside the 1 dB window of the
specification. The largest step between adjacent codes 0 to 6 is 0.29 dB
(ss_cold), so a die between the tested corners trims to within 0.15 dB of
S21_TYP at 27 C, unless it is faster than the ff corners. What is left after
trim is the drift of the held code with supply and temperature, which
``doc/error_budget.rst`` splits by cause.

Code 7
------

Code 7 lies above the trim range. Its tap is the top of the ladder (0.371 V at
tt, 0.390 V at ff_cold with VDD18 at 1.89 V), and its S21 sits 0.41 to 0.87 dB
above code 6 at the trim conditions (0.67 dB at tt), while the inner steps at
the corners are 0.12 to 0.27 dB at most. A die would pick code 7 only if code 6
left it more than half that step (0.21 to 0.43 dB) below S21_TYP. The ff dies
come nearest, 0.12 dB below, and no corner picks it. Codes 0 to 6 are the trim range. Code 7 stays usable, and every row that
covers all codes (K, S12, the VB bound ``vbs_max`` and the model's IIP3)
includes it.
