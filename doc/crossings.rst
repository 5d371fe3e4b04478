Crossings
=========

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI. The four crossings are defined in
benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Passives
   * - ss_hot
     - ss
     - 2.7
     - 125
     - worst case
   * - ff_cold
     - ff
     - 3.6
     - -40
     - best case
   * - tt_wcs
     - tt
     - 3.3
     - 27
     - worst case
   * - tt_bcs
     - tt
     - 3.3
     - 27
     - best case

`make crossings` runs the block decks through `python3 -m litos.crossings`,
then `signoff sim benches/crossings.toml loop startup` at the four
crossings, with the drawn core extracted.

Block decks
-----------

`make crossings` on commit 800d2bf: 20 runs (bias_tb, divider_tb,
downshift_tb, trimdac_tb and upshift_tb at each crossing), none failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - tt_wcs
     - tt_bcs
   * - VIN-ok rising trip (V)
     - 2.417
     - 2.412
     - 2.415
     - 2.413
   * - VIN-ok hysteresis (mV)
     - 184
     - 176
     - 180
     - 178
   * - Divider total (kOhm), ratio error (%)
     - 134.7, -0.0001
     - 107.0, -0.0001
     - 132.0, -0.0001
     - 108.0, -0.0001
   * - Down-shifter trip (mA of pass current)
     - 7.48
     - 6.63
     - 7.08
     - 7.08
   * - DAC unit (nA), units moved by the code
     - 132.3, 31
     - 114.5, 31
     - 124.3, 31
     - 124.3, 31
   * - Up-shifter output without VLOGIC (V)
     - 1.1e-7
     - 1.3e-8
     - 2.8e-8
     - 2.8e-8

The test criteria of tests/test_blocks.py were not applied to these runs.
The figures above were read from the printed values.

Loop and start-up
-----------------

`make crossings` on commit 800d2bf, whose small-signal benches take their
fallback operating point in steps of at most 100 ns: 24 loop runs (three
loads and two ESRs at each crossing) and 16 start-up runs (1 and 20 mA,
each with and without 3 Ohm of supply resistance). That design had neither
the soft start nor the current limit, so its start-up figures below are not
those of the present design, whose start-up takes longer than 100 us at
ss_hot (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop: phase margin (deg), first-stage pole ratio at 20 mA
     - Start-up: output (V), enable to 1% (us), ground current (uA)
   * - ss_hot
     - 55.5 to 78.7; 14.7 and 14.8
     - 1.2002 to 1.2003; 60.5 to 69.1; 112.6 to 118.1
   * - ff_cold
     - 58.8 to 81.1; 9.59 and 9.84
     - 1.2001; 23.8 to 42.1; 141.1 to 142.3; the run at 1 mA through
       3 Ohm stopped in its operating point (below)
   * - tt_wcs
     - 64.2 to 79.9; 9.12 and 9.29
     - 1.2002; 33.3 to 41.9; 127.0 to 127.9
   * - tt_bcs
     - 53.4 to 78.6; 10.9 and 11.1
     - 1.2002; 32.2 to 44.3; 129.6 to 130.5

Every loop run found its operating point (op_ok 1 in all 24) and its
polarity, every phase margin lies above 45 degrees, every output within 1%
and, on that design before the soft start, every start-up within 100 us,
with ready rising once. The ground
current reaches 142.3 uA at ff_cold, against the 150 uA that the
specification states at the typical corner.

The start-up run at ff_cold, 1 mA and 3 Ohm stopped with "Transient op
failed, timestep too small": the bench began from an operating point with
VIN already up. The start-up bench now ramps VIN from 0 V in 1 us and
enables at 20 us, as reg does. `signoff sim benches/crossings.toml startup
--corner ff_cold,ss_hot` on the tree with that change (committed after
800d2bf): all 8 runs gave their figures; at ff_cold, 1 mA and 3 Ohm,
1.2002 V, 40.2 us from enable to 1% and ready rising once; the other seven
runs repeat the enable-to-1% figures above
within 0.1 us.

Load step
---------

`signoff sim signoff/litos.toml loadstep --corner tt,ss_hot,ff_hot --at
vdd=2.7,3.6 --at temp=-40,125` on commit 44d322c, with the six blocks
extracted and the slew clamps in litos_erramp: the 1 to 20 mA step at every
crossing of the supply and temperature ranges with tt, ss and ff
transistors (ss with worst-case and ff with best-case passives). The gate's
turns are those of more than 50 mV after the step and after the release.

.. list-table::
   :header-rows: 1

   * - Transistors
     - Undershoot (mV), 2.7 / 3.6 V at -40 C
     - Undershoot (mV), 2.7 / 3.6 V at 125 C
     - Release overshoot (mV)
     - Gate turns, step / release
   * - tt
     - 9.7 / 8.2
     - 25.6 / 18.9
     - 8.4 to 8.8
     - 0 to 1 / 1 to 3
   * - ss
     - 10.0 / 8.2
     - 26.7 / 19.2
     - 8.8 to 9.4
     - 0 to 1 / 1 to 3
   * - ff
     - 9.5 / 8.2
     - 24.7 / 18.7
     - 7.9 to 8.3
     - 0 to 1 / 1 to 3

On commit d8c563d, before the clamps, the same command (with ss_cold added) gave 78.7, 90.7 and
68.0 mV at 2.7 V and 125 C with tt, ss and ff transistors, and 35.1, 38.4
and 32.2 mV at 3.6 V and 125 C.
