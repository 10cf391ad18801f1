Error budget
============

Trim removes the process spread of S21 at 27 C, 0.60 V and 1.80 V. What is
left at a corner is the trim step (the distance from S21_TYP of the code that
the die picks), and the drift of the held code with supply and temperature.
NF is not trimmed, and spreads with process, supply and temperature, with the
code that the die picks.

We split both by running the bench ``model`` three times at each of the nine
corners, at the code picked there: at the corner's process and passives with
the trim conditions, then with the corner's own rails at 27 C, then at the
corner itself. Each run gives the model from the block simulations and the
whole amplifier on transistors at the same point, so every part of the split
is shown for both. ``make error-budget`` (``tools/error_budget.py``) makes the
runs into ``build/error_budget/`` and writes the tables below, and checks the
transistor totals against the rows ``s21_spread`` and ``nf`` of
``signoff run signoff/rovfbb.toml``. The cells ``rovfbb_cs``, ``rovfbb_cg``
and ``rovfbb_ladder`` are extracted and the mirror is a schematic.

Findings
--------

- The model's split follows the transistors' within 0.04 dB in every part, for
  S21 and NF.
- Process: held at the typical code, S21 moves -0.84 dB (ss) to +0.21 dB (ff)
  at the trim conditions on transistors, and -0.64 dB at tt_rc_high. The trim
  takes this out to a trim step of 0.11 dB or less.
- Supply: the low rails of the ss corners cost 0.09 to 0.13 dB, and the high
  rails of the ff corners add 0.11 to 0.14 dB. At the tt crossings of passives the rails
  do not move.
- Temperature: the held code loses 0.27 dB at 70 C on ss and gains 0.18 dB at
  0 C on ff with high passives. Heat and the low rails add up at ss_hot, which
  sets the worst trimmed figure, -0.50 dB.
- NF rises with temperature (+0.28 to +0.37 dB at 70 C) and with the slow
  process (+0.15 dB), and the worst corner, ss_hot, reads 2.65 dB against the
  4.5 dB limit.

.. include:: generated/error_budget.rst
