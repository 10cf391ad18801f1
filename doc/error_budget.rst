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

- The model's split follows the transistors' within 0.06 dB in every part of
  S21 (the trim step at ss_rc_low), and within 0.02 dB for NF.
- Process: held at the typical code, S21 moves -0.22 dB (ss_rc_low) to
  -0.39 dB (ss) at the trim conditions on transistors, and every corner reads
  below the typical die. The trim takes this out to a trim step of 0.08 dB or
  less.
- Supply: the low rails of the ss corners cost 0.10 to 0.12 dB, and the high
  rails of the ff corners add 0.12 to 0.13 dB. At the tt crossings of
  passives the rails do not move.
- Temperature: the held code loses 0.19 to 0.24 dB at 70 C and gains 0.13 to
  0.15 dB at 0 C. Heat and the low rails add up at ss_hot, which sets the
  lowest trimmed figure, -0.32 dB, and cold, the high rails and the trim step
  add up at ff_rc_high, +0.36 dB.
- NF rises with temperature (+0.28 to +0.37 dB at 70 C) and with the slow
  process (+0.21 dB), and the worst corner, ss_hot, reads 2.75 dB against the
  4.5 dB limit.

.. include:: generated/error_budget.rst
