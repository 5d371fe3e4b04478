First-stage pole ratio, attempt 3 of 3
======================================

Change
  With attempt 2, a weaker second-stage driver (0.5/2 um) to lower its gate
  capacitance on load_a.

Figure
  `signoff sim signoff/litos.toml loop --corner ss_cold --at iload=20e-3`:
  the crossover rose from 424 to 486 kHz, because the second stage's gain
  rose with the smaller device, and the ratio fell to 6.36. Reverted.

Why it fell short
  The pole moved up less than the crossover did. A higher ratio asks a
  larger tail current or a shorter pair, against the offset and matching
  that design review R17 and R23 sized them for; the row stays open with
  the figure of attempt 2.
