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
``signoff run signoff/rovfbb.toml``, on the flat extraction of the drawn
core.

Findings
--------

- The model's split follows the transistors' within 0.01 dB in the supply
  and temperature parts of S21. Its trim step reads 0.07 to 0.09 dB high at
  every corner, which is the model's own S21 error at the picked code, and
  its NF is within 0.02 dB.
- Process: held at the typical code, S21 moves -0.16 dB (ss_rc_low) to
  -0.45 dB (ss) at the trim conditions on transistors, and every corner reads
  below the typical die. The trim takes this out to a trim step of 0.12 dB or
  less (ff, which has no code left above).
- Supply: the low rails of the ss corners cost 0.10 to 0.12 dB, and the high
  rails of the ff corners add 0.12 to 0.13 dB. At the tt crossings of
  passives the rails do not move.
- Temperature: the held code loses 0.24 to 0.41 dB at 70 C and gains 0.18 to
  0.29 dB at 0 C. Heat and the low rails add up at ss_hot, which sets the
  lowest trimmed figure, -0.48 dB, and cold and the high rails add up at
  ff_rc_high, +0.45 dB.
- NF rises with temperature (+0.34 to +0.41 dB at 70 C) and with the slow
  process (+0.23 dB), and the worst corner, ss_hot, reads 3.02 dB against the
  4.5 dB limit.

.. include:: generated/error_budget.rst
