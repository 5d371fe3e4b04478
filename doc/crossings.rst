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
crossings. The runs below were made on the schematic (the drawn core was
not yet merged), with `--schematic` added to the signoff command.

Block decks
-----------

`python3 -m litos.crossings` on the tree of commit d75f28e, before the
VIN-ok detector took its REF threshold from VLOGIC: 20 runs (bias_tb,
divider_tb, downshift_tb, trimdac_tb and upshift_tb at each crossing), none
failed.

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

`signoff sim benches/crossings.toml loop startup --corner
ss_hot,ff_cold,tt_wcs,tt_bcs --schematic -j 3` on the tree of commit
f18f2ae, whose small-signal benches then took their fallback operating
point in 10 ns steps (15 min 25 s, 3 cores).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop, phase margin (deg)
     - Start-up, output (V)
   * - ss_hot
     - 55.2 to 76.8 over the six load and ESR cases, but every case failed
       its operating point, and 10 of the 24 runs of the crossing set
       stopped with "timestep too small" in the fallback transient; the
       polarity runs stopped at node cmp
     - 1.2001 and 1.2002 at 20 mA and at 1 mA through 3 Ohm; the runs at
       1 mA and at 20 mA through 3 Ohm stopped in their operating point
   * - ff_cold
     - 57.9 to 76.9; four cases needed the fallback transient
     - 1.2001 at 1 and 20 mA and at 1 mA through 3 Ohm; 20 mA through
       3 Ohm stopped in its operating point
   * - tt_wcs
     - 63.3 to 75.7
     - 1.2001 and 1.2002, all four runs
   * - tt_bcs
     - 52.8 to 75.9
     - 1.2001 and 1.2002, all four runs

Every phase margin that was measured is above 45 degrees, and every output
that was measured lies within 1%. The failures are failures of ngspice to
find an operating point, not misses of a row, and they remain open in
signoff/pending (crossing_operating_points). The same loop bench with 1 ns
fallback steps had measured ss_hot and ff_cold in an earlier run, but at
tt_wcs one case ran for more than 10 minutes. The benches now use 1 ns steps
again and a 1 TOhm shunt on every node, and the crossings have not been run
again with them.
