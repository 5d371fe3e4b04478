Design review
=============

The plan was reviewed against the specification before design work began,
and again by a second reading of the plan and the specification. The table
keeps each finding, its severity, the fix taken, and the bench, case or run
that covers it with its result today. Figures are from the schematic, in the
whole run `signoff run signoff/litos.toml` that `.ci/run` made on a clean
clone of commit 90c1e1d on 2026-12-25, unless another command is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result today
   * - R1
     - fb on the inverting side of out2 makes the loop positive and latches
       the output at a rail
     - high
     - fb drives the pair device on the mirror's output side; the mux is on
       the fb input; cmp sign and DAC steering follow
     - loop bench, row loop_polarity: out2 at 0.097 V for code 00000 and
       3.30 V for code 11111 at tt, met at all three corners
   * - R2
     - Rz*Cg pole at only 2*fc(20 mA) leaves about 25 degrees at 20 mA and
       10 mOhm
     - high
     - Rz*Cg pole at least 3*fc(20 mA), first-stage and switch poles at
       least 8*fc(20 mA)
     - row phase_margin at every corner, 1, 4.5 and 20 mA, 10 and 100 mOhm:
       at least 57.8 degrees at tt, 50.8 at ss_cold and 52.1 at ff_hot, met. `make size` puts the Rz*Cg pole at 3.55 to 3.72 MHz against
       fc(20 mA) of 0.42 to 0.72 MHz
   * - R3
     - Cc/Cg of 18 cannot span the spread of crossover over load and corner
     - high
     - Cg at most 1.3 pF, Cc about 76 pF, fc windows per corner
     - `make sweep P=rz` at ss_cold and ff_hot, 1 and 20 mA (doc/plots/rz_sweep.png): of seven Rz values from 25 to 151 kOhm only the chosen 50 kOhm keeps 45 degrees everywhere, with 50.8 degrees at least; 37.7 kOhm fails at ff_hot and 1 mA (41.6), 75 kOhm at ss_cold and 20 mA (36.5).
       Cg from `make size` is 0.89 pF
   * - R4
     - comparator trips at 0.6 V of out2 while regulation holds it at
       2.5 to 3 V, leaving 0.2 to 0.4% of error
     - medium
     - down-shifter input is a replica of a pass finger at mid-load density;
       A1*A2 at least 65 dB
     - block deck of litos_downshift: trips at 7.7 mA of pass current at tt
       (7.3 mA ss_cold, 8.0 mA ff_hot) against 10 mA aimed. reg bench
       offset_residual_mv: 0.016 mV at tt, 0.009 mV at ss_cold, 0.015 mV at ff_hot. The trip term at ss_cold and ff_hot
       is not shown yet (pending)
   * - R5
     - LSB fixed at tt is too coarse hot or the range too small cold
     - medium
     - unit current near 0.2 mV*gm1 at ff_hot; pair and mirror sized for
       sigma of at most 0.9 mV
     - reg bench code and lsb_mv: code 01111 at every corner, LSB 0.22 mV at tt, 0.17 mV at ss_cold and 0.30 mV at ff_hot. Offsets over 10 seeds at tt:
       untrimmed -2.48 to 4.25 mV, residual at most 0.88 mV (the 4.25 mV seed runs out of range at code 11111). Mismatch runs at ss_cold and ff_hot are not made yet
       (pending)
   * - R6
     - EN high before VIN: the search runs on an unpowered amplifier
     - high
     - vin_ok from litos_bias; the logic treats vin_ok low as en low
     - sequences bench, rows en_tied_high_ramp and vin_dip_clock_stopped at
       tt: 1.2000 V after a 50 us ramp with ready at 46.5 us; 1.2000 V after a 5 us dip to 1.5 V, met
   * - R7
     - VIN without VLOGIC: shifters undefined, the output may rise
     - high
     - run = 0 is the safe state; the hold PMOS is on unless run is asserted;
       up-shifters settle low without VLOGIC
     - sequences bench, row no_vlogic at tt: 0.28 mV, met. The cases at ss_cold
       and ff_hot are not run yet (pending)
   * - R8
     - a start state with a biased pull-up inside the loop leaves negative
       phase margin
     - high
     - no start state; slew clamps on load_a that conduct only out of the
       linear range
     - loop bench fall_clamp_v and rise_clamp_vsg: the clamps' mirror nodes
       0 to 0.11 V above ground and 0.28 to 0.65 V below VIN at the
       operating point, so both are off. startup bench overshoot_mv: at
       most 5.8 mV (run Z, named in the README)
   * - R9
     - start-up too slow at ss_cold, or overshoot at ff_hot and 1 mA
     - high
     - pass device sized for at least 60 mA at ss_cold with the gate at
       0.2 V; soft start on fb; current limit
     - row startup_time: 78.1 to 83.2 us at tt, ss_cold and ff_hot, open
       at ss_hot (102.4 to 103.3 us, signoff/pending). startup_overshoot
       at most 5.8 mV, startup_inrush at most 37.3 mA (run Z)
   * - R10
     - en falling and rising again must return to off and search again
     - medium
     - asynchronous reset to off
     - sequences bench, row reenable at tt: 1.2000 V, met. tests/test_logic.py
       toggles en mid-search and in regulation
   * - R11
     - driver in triode at a 0.4 V gate floor at ss_cold cuts A2 and
       supply rejection
     - high
     - pass device carries 20 mA at ss_cold with VSG at most 1.8 V
     - loop bench at ss_cold and 20 mA: gate at 1.08 V, A2 45.2 dB. Rows psrr_1k and
       psrr_100k: at least 68.4 dB at 1 kHz and 34.4 dB at 100 kHz over the three corners, met
   * - R12
     - the start state was missing from the start-up sum
     - high
     - no start state; every state has a line in the budget
     - startup bench t_ready_us (sync and search) and t_settle_us: ready 11.5 us after enable, within 1% by 35.0 us (tt) and 43.1 us (ss_cold, 20 mA)
   * - R13
     - about 850 core-minutes for one signoff run
     - high
     - only startup runs the whole power-up; search-alone benches; the
       Verilator library built once
     - .ci/run prints the run's time and count of bench runs: 6 min 19 s on 8 cores and 85 bench runs in that run (an earlier CI run took 15 min 55 s, 9 min of it in the planted fault)
   * - R14
     - the booked DAC current gives an LSB of 1.0 to 1.3 mV
     - medium
     - unit current taken from the bias by a fixed ratio; divider
       resistors 1 um wide
     - reg bench lsb_mv: 0.17 to 0.30 mV over the three corners. The range at ss_cold is not shown yet
       (pending)
   * - R15
     - fc(1 mA) and fc(20 mA) windows cannot both hold; undershoot bound
       depends on fc(1 mA)
     - medium
     - fc windows of the plan's loop budget; loadstep bench decides
     - row undershoot at every corner: at most 8.5 mV at tt, 6.5 mV at ss_cold, 20.6 mV at ff_hot, met. loop bench fc_khz at
       1 and 20 mA: 109 kHz and 445 kHz at tt, 146 and 551 kHz at ss_cold, 73 and 294 kHz at ff_hot (10 mOhm)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result today
   * - C1
     - VLOGIC rises after VIN with EN tied high: the logic wakes at random,
       possibly in regulate with any code, and is never reset
     - high
     - a VLOGIC power-on reset that holds litos_cal in off until VLOGIC is
       valid
     - vin_ok waits for VLOGIC, so the logic is held in off; rows
       vlogic_late_reset and vlogic_late at every corner; a VLOGIC dropout
       is R28
   * - C2
     - a brown-out with the clock stopped leaves the output off for good
     - high
     - ready falls asynchronously with run (as litos_cal already did); the
       clock must run whenever en is high and ready is low
     - sequences bench, row vin_dip_clock_stopped at tt: 1.2000 V after the dip, the search ran again 16.5 us after it, met. tests/test_logic.py shows run and ready falling with the clock stopped
   * - C3
     - REF rising after VIN lets the search run with both inputs near 0 V
       and keep a wrong code
     - high
     - let vin_ok rise only with REF above about 0.5 V
     - vin_ok waits for REF above 3/7 of VLOGIC; rows ref_late and
       ref_late_level at every corner; REF ramping with VIN is R26

Findings on the first regulator
-------------------------------

A review of the first built regulator found R16 to R25, and a second reading
of the as-built netlists found R26 to R29. Figures name the command that
made them. Commands with --schematic ran before the drawn core was merged.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R16
     - vin_ok and ready rise near 0.5 V of VIN on a slow ramp, and a dip
       that stops between 0.5 and 1.5 V leaves ready high
     - high
     - new detector in litos_bias: vin_ok rises only through a charge path
       whose every gate (VIN against REF, REF, VLOGIC, IBIAS) must be driven
       high, so it is low by default
     - block deck bias_tb.sp at the three corners (tests/test_blocks.py):
       vin_ok below 0.1 of VLOGIC on the ramp below the trip and in dips to
       1.5, 1.0, 0.7 and 0.5 V; rows ramp_ready_vin, ramp_ready_once,
       dip_ready_falls and dip_ready_rises at every corner
   * - R17
     - trim range of 1.4 to 1.8 sigma; a seed at ss_cold ends at code 11111
       with 1.60 mV left
     - high
     - 80u/0.7u pair, 16u/4u mirror, 1.5u/5.5u DAC units; reg prints the
       MSB step
     - `signoff sim signoff/litos.toml reg --corner ss_cold,ff_hot --samples
       10 --schematic`: untrimmed -2.95 to 1.96 mV, residual at most
       0.74 mV (ff_hot), LSB 0.34 to 0.57 mV at ss_cold (range at least
       +-5.3 mV), MSB step 0.34 to 0.76 mV; rows msb_step and offset_residual
       on every seed at every corner
   * - R18
     - loop bench stops at ff, -40 C, 3.6 V, 1 mA and 100 mOhm
     - medium
     - a 1 TOhm shunt on every node of the small-signal benches lets the
       operating point settle
     - `signoff sim signoff/litos.toml loop --corner ff_hot --at temp=-40
       --at iload=1e-3 --at esr=0.1 --schematic`: op_ok 1, 61.0 degrees, in
       20 s; the crossings in doc/crossings.rst
   * - R19
     - trip from 1.86 to 2.61 V over corners
     - medium
     - the trip is a ratio of rppd units against REF: 2.41 V rising,
       2.23 V falling at every corner
     - row ramp_code_shift: the code found at the trip equals the code at
       2.7 and 3.6 V at every corner; rows vinok_hysteresis and
       vinok_headroom over 10 seeds at every corner
   * - R20
     - inrush of 64 to 108 mA while 1 uF charges
     - information
     - stated in the datasheet (section Inrush)
     - startup bench prints peak_supply_ma: 54 to 106 mA over the corners
       in `signoff run signoff/litos.toml` on a clean clone of commit
       18d46f1, and 157 mA at the ff_cold crossing (doc/crossings.rst)
   * - R21
     - a rail code or a dead search passes every gating row
     - high
     - row search_code_miss on reg: codes between the one found and the
       code that nulls the offset, placed from its two neighbours
     - row search_code_miss: 0 to 1 on every seed at every corner with the
       core extracted (`signoff run signoff/litos.toml` on a clean clone of
       commit 18d46f1); the fault tests/faults/comparator_node.patch (the
       comparator reads load_a) fails the same figure on the nominal device
       of each corner (row search_code_miss_nominal), in the same run
   * - R22
     - no hysteresis, so the inrush through 2 Ohm restarts the regulator
     - high
     - 180 mV of hysteresis and a 4 us filter
     - rows startup_supply_resistance and startup_supply_ready_once (3 Ohm,
       1 and 20 mA) at every corner
   * - R23
     - first-stage pole only about five times fc(20 mA)
     - high
     - 80 uA tail, pair at L 0.7 um; 40 fF budgeted on load_a and load_b;
       with the core drawn, free tracks beside load_a and load_b and a
       top-level route of about 10 fF
     - row first_stage_pole_ratio (at least 8 at 20 mA): 8.15 on the
       schematic, 6.89 at best on the extracted core after three recorded
       attempts (design failures), so it stays open in signoff/pending;
       phase_margin met on the extracted core
   * - R24
     - devices of 20 and 40 um length
     - medium
     - series devices of at most 10 um
     - every sg13_hv device in spice/ has L at most 10 um and at most 10 um
       a finger (read from the netlists)
   * - R25
     - reg stops at ss_cold on two seeds at the down-shifter's first stage
     - high
     - the down-shifter's 20 um stack split into 10 um devices; REF reaches
       the detector's comparators through 13 kOhm and 1 pF
     - `signoff sim signoff/litos.toml reg --corner ss_cold,ff_hot --samples
       10 --schematic`: all 22 runs gave their figures
   * - R26
     - VIN and REF ramping together: both detector conditions are ratios
       of VIN, so vin_ok rose at 1.04 to 1.13 V and the search kept code
       00000 (+1.09 to +1.57% at the output)
     - high
     - REF is compared against 3/7 of VLOGIC, which does not follow VIN
     - bias_tb.sp at the three corners with REF following the VIN ramp:
       vin_ok rises at VIN 2.79 V and REF 0.466 V at ss_cold (3.10 V and
       0.517 V at tt, 3.41 V and 0.570 V at ff_hot)
   * - R27
     - IBIAS lost while regulating at ss_cold: vin_ok stays high for
       2.4 ms and the output reaches 2.60 V
     - high
     - a bias-absent detector in litos_bias: a weak PMOS pull-up (two
       0.3/10 um from VIN) against a 20/1 um sink mirrored from nbias; with
       no bias the node rises and empties the VIN-ok filter
     - bench bias_loss (5 uA of IBIAS taken away at 80 us) in `signoff run
       signoff/litos.toml` on a clean clone of commit 18d46f1, core
       extracted: vin_ok falls 1.02, 1.79 and 0.83 us after the loss at tt,
       ss_cold and ff_hot, the output peaks at 1.201, 1.200 and 1.199 V and
       ready stays low; rows bias_loss_vin_ok, bias_loss_vout and
       bias_loss_ready at every corner
   * - R28
     - a VLOGIC dropout under about 5 us gave the logic no reset
     - medium
     - a VLOGIC-absent detector on VIN, as in the up-shifter, empties the
       filter
     - bias_tb.sp at the three corners: vin_ok stays low 12.3 to 13.1 us
       after a 1 us dropout, 8.3 to 9.1 us after 5 us and 3.3 to 4.3 us after
       20 us
   * - R29
     - search_code_miss clamped the null to the DAC's range, so an offset
       beyond it scored no miss
     - medium
     - the null is not clamped
     - `make range-case`: reg at tt on a copy with the planted patch
       tests/faults/pair_halved.patch (one pair side at half its width)
       gave code 00000, untrimmed offset -79.3 mV, residual 69.8 mV and
       code_miss 118; the target fails unless code_miss is at least 2

Findings on the drawn amplifier and the protection plan
-------------------------------------------------------

A review of the landed regulator with its drawn core found R30 to R35, and a
reading of the protection plan against the as-built netlists found R36 to
R40 (hand estimates, nothing simulated). Run T is `.ci/run` on a clean clone
of commit 0f23c8e (litos_erramp, litos_trimdac, litos_upshift,
litos_downshift, litos_divider and litos_bias extracted, the other blocks
from their netlists); figures name it or another command.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R30
     - a short at the pin through 0.1 Ohm drew 74 to 141 mA for as long as
       it lasted
     - high
     - litos_ilimit: a sense finger in the pass array, a common-gate
       comparator against a trip drop made from nbias, and a pull-up on the
       pass gate
     - short bench, rows short_current (at most 60 mA), short_peak (at most
       100 mA), short_ringing, short_recovery, short_ready_held and
       short_code_kept at every corner: 45.0 to 48.9 mA mean, 57.1 to 74.6 mA peak, no ripple, back within 1% 26.9 to 32.8 us after the release, READY held and the code kept (run T); planted
       tests/faults/sense_width.patch fails short_current
   * - R31
     - start-up drew 54 to 106 mA and overshot by 19 to 26 mV
     - medium
     - a soft start injects a falling current into fb after run rises, so
       the closed loop follows a ramp of about 60 us; the limit bounds what
       the ramp's start draws
     - rows startup_inrush, startup_overshoot, startup_inrush_sink,
       startup_overshoot_sink and startup_time_sink at every corner:
       peak 39.6 to 47.2 mA and overshoot at most 8.4 mV in a resistor, 48.9 to 53.5 mA and at most 1.7 mV into a 20 mA current sink, enable to 1% in 78.2 to 81.3 us (run T)
   * - R32
     - 46.5 degrees of phase margin at ff_hot, 1 mA, 10 mOhm, with the Rz-Cc
       zero near the light-load crossover
     - medium
     - Cc of fourteen 75 um squares (118 pF), so the zero falls to 22 to
       33 kHz; the source resistors of the pass fingers take a few percent
       off the pass device's gm
     - row phase_margin_aim (at least 50 degrees over the grid at every
       corner): 55.5 to 82.3 degrees, least at ff_hot, 1 mA, 10 mOhm (run T)
   * - R33
     - the pole of Rz with the gate capacitance had only a hand estimate
     - medium
     - the loop bench takes the gate's admittance with the loop open and
       finds where it turns 45 degrees capacitive
     - row rz_pole_ratio (at least 2): 7.52 to 71.8 times the crossover (run T)
   * - R34
     - ground current near its limit with no budget
     - medium
     - `make budget` tabulates the current of every device into ground from
       the startup bench's own transient window, by block and branch
     - datasheet, section Ground current: 119.3 uA at tt and 1 mA, the lines within 0.01 uA of the bench's figure (`make budget` on commit f4336e5); row ground_current_aim holds it at 125 uA
   * - R35
     - every regulator row is met on the schematic, the amplifier core aside
     - information
     - the divider, the bias block and the down-shifter are drawn by the
       layout script with their matching, and each has a configuration with
       its locked row on its extraction; the pass device and the protection
       blocks are still simulated from their netlists
     - signoff/litos_divider.toml, litos_bias.toml and litos_downshift.toml
       in run T: SIGNOFF PASS each (DRC, LVS, extraction, row regulates,
       and the divider's ratio error -0.11 to 0.13% over 10 seeds);
       tests/faults/divider_dummy.patch fails LVS of litos_divider and
       tests/faults/divider_unit.patch the ratio row
   * - R36
     - a sense drain held at a mirror's input voltage reads about 10% low
       in a short
     - high
     - the sense finger's drain is on vout and its source on its own 116 Ohm
       unit, the same unit that sits in the source of every pass finger, so
       it sees the pass finger's drain, gate and source voltages at every
       output voltage
     - limit bench: the limit at the 2% point, 42.0 to 50.0 mA over 33 devices
       (row current_limit), and the mean current in the short
       45.0 to 48.9 mA (run T)
   * - R37
     - a limiter idling at microamps answers too late for the gate's fall at
       enable and at a short's onset
     - high
     - the soft start keeps the gate's fall under the loop's control at
       enable; the comparator's node swings only 0.8 V to turn the pull-up
       on, and its capacitor (0.6 pF) and the pull-up's 5 kOhm source
       resistor set the limit loop's margin
     - short_peak 57.1 to 74.6 mA; row limit_loop_margin (at least 45 degrees with
       the pin shorted, two-injection loop gain): 70.0 to 81.7 degrees (run T)
   * - R38
     - a limit under 40 mA cannot start 1 uF into a 20 mA current sink in
       time, and one above the pass device's own current never acts at
       start-up
     - medium
     - limit window 40 to 55 mA; the soft start, not the limit, sets the end
       of the ramp
     - rows current_limit and current_limit_by_limiter (pass gate at least
       0.2 V at the limit, 0.37 V at least), startup_time_sink and
       startup_overshoot_sink (run T)
   * - R39
     - a sense branch returned to ground costs 9 to 18 uA
     - medium
     - the sense current returns into vout; the limiter's standing branches
       are its reference and comparator sinks, 4 uA each since they were
       widened for the limit's spread
     - datasheet, section Ground current: litos_ilimit 8.07 uA,
       litos_pgood 2.21 uA at tt and 1 mA (`make budget` on commit 0f23c8e)
   * - R40
     - a power-good threshold from a comparator offset drifts out of its
       window with temperature, and fb must carry no DC load
     - medium
     - litos_pgood compares a tap of its own VOUT string with REF through a
       13 kOhm filter (gates only), with switched taps for the hysteresis
     - pgood bench over 33 devices: rows pgood_fall_threshold
       (93.22 to 93.76% of 1.2 V), pgood_hysteresis (2.21 to 2.26%), pgood_fall_delay (0.32 to 0.36 us);
       short bench: pgood_short_response 0.16 to 0.17 us after VOUT passes 93.6% (run T)
   * - R54
     - the 1 to 20 mA step undershot 78.7 mV at tt and 68.0 mV at ff_hot, at 2.7 V and 125 C
     - high
     - slew clamps on load_a, pull-down bounded at 10 uA
     - row undershoot_low_supply_hot: 25.6 and 24.7 mV (run Z)

Changes to the plan
-------------------

The design departs from the plan in the points below. A reading of the
as-built netlists against the specification, with simulations of its own,
found R26 to R29 above in them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Plan
     - Design
     - Reason
   * - first-stage tail 10 uA, second stage 50 uA
     - tail 80 uA, second stage 2.5 uA
     - with 76 pF of Cc the zero needs Rz near 50 kOhm, and the crossover
       then asks for gm2 of some tens of uS; the tail puts the first-stage
       pole near 3.5 to 4 MHz (see the design failures)
   * - A1 about 30 dB, A2 about 35 dB
     - A1 47 to 49 dB, A2 39 to 48 dB (loop bench)
     - follows from the currents above
   * - DAC unit 15 to 22 nA
     - 124 nA at tt (1.5/5.5 um, trimdac_tb.sp)
     - the unit follows gm1 of the larger tail, and the range must cover
       four offset sigmas at ss_cold
   * - litos_pass ports vin gate vout
     - vin gate vout vss
     - the rppd of Rz has a body terminal
   * - VIN-ok from the down-shifter, about 2.4 V, IBIAS present
     - litos_bias compares a VIN divider with REF, with hysteresis and a
       filter, and waits for REF and VLOGIC
     - R16, R19, R22 and the two cases of the second review
   * - litos_downshift without a rule for VIN absent
     - a VIN-absent detector on VLOGIC pulls the output low
     - without VIN its output read high (see the design failures)
