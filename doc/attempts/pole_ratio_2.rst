First-stage pole ratio, attempt 2 of 3
======================================

Change
  With attempt 1, the wire load between the side-by-side drawn cells
  (cwloada and cwloadb in spice/litos_core.sp) estimated again from the
  route's length, about 100 um at about 0.1 fF/um: 10 fF on each net in
  place of 40 fF. Kept.

Figure
  `signoff sim signoff/litos.toml loop --corner ss_cold --at iload=20e-3` on
  commit 800d2bf, core extracted: ratio 6.89 at 10 mOhm and 6.69 at
  100 mOhm, with 64.9 and 78.4 degrees of phase margin. This is the best
  figure.

Why it fell short
  What is left on load_a is mostly the Metal3 track's perimeter (about
  0.066 fF/um) and the pair's drains, which the pair's width (sized for an
  offset sigma near 1 mV, design review R17) sets.
