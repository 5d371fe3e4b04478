First-stage pole ratio, attempt 1 of 3
======================================

Row first_stage_pole_ratio (a project row: the first-stage pole at load_a at
least 8 times the loop crossover at 20 mA, 10 and 100 mOhm).

Change
  Free tracks beside load_a and load_b in the amplifier's row order
  (ERRAMP_ORDER in layout/litos_amp.py), so that the two nets no longer run
  between neighbouring tracks over the whole row.

Figure
  `signoff sim signoff/litos.toml loop --corner ss_cold --at iload=20e-3`
  with the core extracted: the in-cell wire on load_a fell from 38 to 28 fF
  and on load_b from 65 to 52 fF; the ratio rose from 5.18 to 5.73 at the
  worst point.

Why it fell short
  With the top-level route still budgeted at 40 fF on each net, the pole
  stayed near 2.5 MHz against a crossover near 424 kHz.
