LITOS 1.2 V, 20 mA LDO regulator with offset calibration
========================================================

LITOS is a low-dropout regulator for IHP SG13G2 that makes 1.200 V at 1 to
20 mA from a 2.7 to 3.6 V rail, from -40 to 125 C. A PMOS pass device on
sg13_hv drives a 1 uF capacitor off chip through its bondwire. The output
holds within 1% without fuses, because the error amplifier's offset is
trimmed at every enable: a successive-approximation search in the
calibration logic (litos_cal), clocked at 1 MHz, sets a 5-bit current DAC on
the amplifier's first-stage load. The loop is compensated by a series Rz
(50 kOhm) and Cc (118 pF) from the pass gate to the output, whose zero lies
below crossover from 1 to 20 mA, and whose pole with the gate capacitance
lies above it.

.. code-block:: text

    IBIAS, VIN, VLOGIC, REF ─► litos_bias ─► pbias, nbias, vin_ok
    REF ─ 10 kΩ ─► ref ─┐
                        ├─► litos_erramp ─ out2 ─ gate switch ─ gate ─► litos_pass ─► VOUT
    fb (run = 1) ───────┘        ▲                      │                               │
     or ref (run = 0)            │                      └─► litos_downshift ─► cmp      └─ litos_divider ─► fb
                       litos_trimdac ◄─ litos_upshift × 5 ◄─ trim[4:0]
    CLK, EN, cmp, vin_ok ─► litos_cal (VLOGIC) ─► trim[4:0], run, READY

Every figure below names the run that made it. Run Z is `.ci/run` on a
clean clone of commit ec9a4ff, whose `signoff run signoff/litos.toml` took
litos_erramp, litos_trimdac, litos_upshift, litos_downshift, litos_divider
and litos_bias from their layout (capacitance only) and the pass device,
litos_ilimit and litos_pgood from their netlists. Its corners are tt (3.3 V,
27 C, VLOGIC 1.2 V), ss_cold (2.7 V, -40 C, worst-case passives, VLOGIC
1.08 V), ss_hot (2.7 V, 125 C, worst-case passives, VLOGIC 1.08 V) and
ff_hot (3.6 V, 125 C, best-case passives, VLOGIC 1.32 V). The mismatch
figures take the nominal device and 10 fixed seeds at each corner. Run T is
the same on commit 0f23c8e, at tt, ss_cold and ff_hot, before the bias
cascode and the slew clamps, and run P on commit e499d0b, with only the
amplifier core drawn. Figures of the behavioural model
are marked as such in the section on the model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Domain
     - Function
   * - VIN
     - supply
     - 2.7 to 3.6 V rail; supplies the pass device and every analog block
   * - VSS
     - ground
     - ground and substrate
   * - VLOGIC
     - supply
     - 1.2 V logic supply of litos_cal and the level shifters
   * - IBIAS
     - VIN
     - 5 uA bias current into the regulator; the pin sits two NMOS diodes
       above ground, 1.17 to 1.67 V, so the source feeding it keeps at
       least 1.0 V at VIN 2.7 V
   * - REF
     - VIN
     - 0.6 V reference, taken through 10 kOhm
   * - VOUT
     - VIN
     - regulated output, to the bondwire and the 1 uF capacitor
   * - SENSE
     - VIN
     - divider top, tied to VOUT
   * - EN
     - VLOGIC
     - enable, active high; may be tied high
   * - CLK
     - VLOGIC
     - 1 MHz calibration clock; needed while EN is high and READY is low
   * - READY
     - VLOGIC
     - high once calibration has ended and the loop regulates
   * - PGOOD
     - VLOGIC
     - power good, high while VOUT is above its threshold and run is high;
       low without VIN or VLOGIC

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 2.7
     - 3.3
     - 3.6
     - V
   * - VLOGIC
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Load current
     - 1
     -
     - 20
     - mA
   * - Output capacitor (ESL 2 nH, through a 1 nH bondwire of Q 20)
     -
     - 1
     -
     - uF
   * - Output capacitor ESR
     - 10
     -
     - 100
     - mOhm
   * - IBIAS
     -
     - 5
     -
     - uA
   * - REF, through 10 kOhm
     -
     - 0.6
     -
     - V
   * - CLK frequency
     -
     - 1
     -
     - MHz

Electrical characteristics
--------------------------

Min and max are taken over tt, ss_cold, ss_hot and ff_hot and, where a
mismatch count is given, over 11 devices at each corner. Typ is the nominal
device at tt, at the worst of its conditions. All are from run Z, with six
blocks extracted. Enable to within 1% fails the specification's 100 us at
ss and 125 C at both ends of the supply range, as listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 26 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Output error after calibration
     - line 2.7 to 3.6 V, load 1 to 20 mA, 44 devices
     -
     - 0.02
     - 0.20
     - 1
     - %
   * - Output error, code kept from 27 C
     - -40 and 125 C, 1 and 20 mA, 33 devices
     -
     - 0.02
     - 0.24
     - 1
     - %
   * - Input offset before trim
     - 44 devices
     - -3.55
     - -0.45
     - 1.15
     -
     - mV
   * - Input offset after trim
     - 44 devices
     -
     - 0.13
     - 0.48
     - 1 (stretch)
     - mV
   * - Trim step (LSB)
     - 44 devices
     - 0.37
     - 0.55
     - 0.97
     -
     - mV
   * - Phase margin
     - 1 to 20 mA, ESR 10 and 100 mOhm
     - 52.7
     - 64.9
     -
     - 45 min (50, own row)
     - deg
   * - Loop crossover
     - 1 and 20 mA, tt
     - 62.4
     -
     - 250
     -
     - kHz
   * - Rz-Cc zero
     -
     - 21.8
     - 26.9
     - 32.5
     -
     - kHz
   * - Pole of Rz with the gate capacitance
     - 1 to 20 mA, from the gate's admittance
     - 2.80
     - 3.05
     - 3.44
     -
     - MHz
   * - Same pole over the crossover
     - 1 to 20 mA, ESR 10 and 100 mOhm
     - 8.61
     - 12.3
     -
     - 2 min (own row)
     -
   * - Supply rejection at 1 kHz
     - 20 mA
     - 57.5
     - 61.6
     -
     - 50 min
     - dB
   * - Supply rejection at 100 kHz
     - 20 mA
     - 30.0
     - 33.1
     -
     - 25 min
     - dB
   * - Undershoot
     - 1 to 20 mA in 1 us
     -
     - 12.1
     - 26.7
     - 50
     - mV
   * - Output noise
     - 10 Hz to 100 kHz, 1 and 20 mA, from .noise
     -
     - 30.8
     - 37.2
     - 60 (stretch)
     - uVrms
   * - Enable to output within 1%
     - calibration included, 1 and 20 mA, 0 and 3 Ohm of supply
     - 78.1
     - 82.1
     - 103.3
     - 100
     - us
   * - Enable to READY
     - CLK at 1 MHz
     -
     - 11.5
     -
     -
     - us
   * - Ground current
     - 1 mA, after calibration, CLK stopped
     - 118.0
     - 121.4
     - 124.3
     - 150 at tt
     - uA
   * - Peak supply current at start-up
     - 1 and 20 mA, resistor or 20 mA sink
     - 29.2
     - 54.4
     - 54.4
     - 60 (own row)
     - mA
   * - vin_ok hysteresis
     - VIN ramp of 3 mV/us, 40 devices
     - 186
     -
     - 199
     - 150 to 200
     - mV

The least phase margin lies at ff_hot and 1 mA, where the crossover
(43.0 kHz, run Z) is nearest the zero. The pole of Rz with the gate capacitance is
read on the transistors: a second AC run of the loop bench drives the gate,
and the first run's response removes the second stage's answer, so the
admittance of the gate node is taken with the loop open, and the pole is
where it turns 45 degrees capacitive. At tt it lay at 3.25 MHz at 1 mA and
2.98 MHz at 20 mA on commit 00a4b10 (3.05 to 3.20 MHz in run Z), against 4.02 and 3.67 MHz from the kit's Rz (50.0 kOhm)
and the pass device's own gate capacitance (0.79 and 0.87 pF, `make size`
tables). The gate node carries about 0.2 pF more: the gate switch, the hold
and pull-up drains, the driver and its load behind the switch, and the
wiring.

On a load step the first stage drives load_a far from its balance, and two
clamps on load_a take over beyond dead bands that the loop's small signals
never reach, so they leave the loop figures alone. Above balance, the fall
clamp, a PMOS whose gate sits a PMOS drop below the input pair's tail,
conducts as load_a nears the tail, where the pair's fb side would leave
saturation. The current it takes from the first stage is mirrored sixteen
times onto out2 and bounded at 10 uA by a sink from nbias, which steps the
gate by about 0.5 V through Rz. The bound keeps the pull-down near a
twentieth of what the current limiter can pull up at ss_hot, so the
limiter still holds the gate in a short. Below balance, the rise clamp, an
NMOS whose gate is a replica of the second stage at balance lifted 0.2 V by
a resistor, conducts once load_a falls far enough below balance that the
driver is nearly off, and its current is mirrored 64 times onto out2 as
pull-up. Both currents grow smoothly with the error, so the gate settles
after a step without switching.

The first-stage pole lies 8.28 to 18.2 times above the 20 mA crossover
with the blocks extracted, least at ss_cold and 100 mOhm (run Z). It stood
at 7.34 at ss_cold in run T. The amplifier's mirror, 12/3 um in place of
16/4 um, raised it, and the tail at its sized 80 uA would otherwise have
lowered it. The slew clamps' diffusions on load_a lower it from 8.41 to
8.28 at ss_cold (see the design failures).

Calibration
-----------

At enable, a switch opens the path from the amplifier to the pass gate, a
PMOS holds the gate at VIN, and both amplifier inputs are tied to the
reference. The second-stage output then reads the amplifier's offset, and
the down-shifter passes its sign to litos_cal as cmp. The search sets each
trim bit from the MSB down, keeps it when cmp is low, and clears it when cmp
is high, because the offset falls as the code rises. The found code is held
until EN or vin_ok falls.

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - run
     - trim
     - Duration
   * - off
     - EN or vin_ok low (asynchronous)
     - 0
     - 10000
     - while either is low
   * - sync
     - EN and vin_ok high
     - 0
     - 10000
     - 2 clocks
   * - search
     - after sync
     - 0
     - bit 4 to bit 0
     - 10 clocks, 2 a bit
   * - regulate
     - after bit 0
     - 1
     - found
     - until EN or vin_ok falls

READY rises with run and falls with it, asynchronously. CLK must run while
EN is high and READY is low, and may stop once READY is high; it must start
again after a brown-out for the search to repeat. At 1 MHz, READY rises
11.5 us after EN at every corner, and the output is then within 1% after
78.1 to 83.2 us at tt, ss_cold and ff_hot and after 102.4 to 103.3 us at
ss_hot, the soft start's ramp included (run Z). The trim spans codes 00000 to 11111 about
mid-scale 10000, so about 16 LSB either way, 5 to 13 mV of input offset over
the corners. An offset beyond either end leaves the search at the end code.

litos_cal holds 12 flip-flops on one asynchronous reset (EN and vin_ok).
Its self-checking testbench, around a model of the offset, the trim step and
the comparator, runs offsets across and beyond the trim range, offsets on
every code boundary, EN changing on a clock edge, vin_ok dips in every
search clock and in regulation, and a stopped clock restarted after a
brown-out: 1685 checks with no failure, and no unknown output after reset
(`signoff sim signoff/litos.toml logic` on commit 4d2466d). Through the
kit's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5% derate, it routes with no violation, and its worst
slack is 0.39 ns at slow and 0.14 ns at fast, both in hold
(`signoff sim signoff/litos.toml flow` on commit a72812f).

.. figure:: plots/startup.png

   Start-up at tt from EN, at 1 and 20 mA (`make plots`, startup bench).

Power sequencing
----------------

VIN, VLOGIC, EN and REF may come up in any order. vin_ok, the logic's reset
and the regulator's supply flag, rises about 4 to 6 us after all of these hold:
VIN above 2.41 V, REF above 3/7 of VLOGIC, VLOGIC above about 0.9 V and
IBIAS present. It falls once VIN drops below 2.23 V, so about 190 mV of
hysteresis rides out the regulator's own inrush through a few ohms of
supply resistance. Each case below is a row at every corner, from run T.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Behaviour
   * - EN tied high, VIN ramped slowly
     - READY rises once, at VIN 2.48 to 2.49 V, and the output regulates at 2.7 and
       3.6 V with the same code
   * - VIN first, VLOGIC later, EN high
     - the logic starts from off; vin_ok rises 5.7 to 6.4 us after VLOGIC
       passes half its value, then the search runs
   * - VLOGIC absent
     - the up-shifters hold run low and the pass gate off, but VOUT is not
       held at 0 V: the soft start's current into fb flows through the
       divider into VOUT, so a light load lets VOUT rise toward its
       regulated level while run is low
   * - REF late
     - vin_ok waits for REF, then the search runs and the output
       regulates (1.199 to 1.200 V)
   * - VIN dip with CLK stopped (brown-out)
     - READY falls and the pass gate is held off; the search repeats once
       VIN and CLK return, and the output regulates again
   * - EN low, then high again
     - the search repeats and the output regulates
   * - IBIAS lost while regulating
     - vin_ok falls 1.4 to 3.4 us later, the output stays below 1.212 V and
       READY stays low

Power good
----------

PGOOD is asserted while the output is within a few percent of 1.2 V and the
loop regulates. litos_pgood compares a fraction of VOUT with REF, so its
threshold is set by a resistor ratio and not by a comparator offset. A string
of 45 rppd units of about 52 kOhm runs from VOUT to ground and draws 0.5 uA.
While PGOOD is high the comparator reads the tap 24 units above ground, which
trips at 93.75% of 1.2 V. While PGOOD is low it reads the tap half a unit
lower, at 95.7%, which gives the hysteresis. REF reaches the comparator's
gate through 13 kOhm and 1 pF, so neither REF nor fb carries DC current. The
comparator is a PMOS pair (10/4 um, in its own well) on an NMOS mirror
(2/16 um) with about 1.4 uA of tail from pbias, followed by a second stage at
the mirror's current density. Below the threshold the comparator empties a
1 pF filter at once. Above it, about 0.13 uA from pbias charges the filter,
which sets the rise delay. The filter is also emptied while run is low.

PGOOD is driven from VLOGIC by a NAND of the filter's state and run, so it is
low while run is low (off, sync and search), and a low VIN cannot lift it. A
pull-down from the VIN side holds it low while VLOGIC is still below one
threshold, and without VLOGIC it has no supply.

The figures below come from the block bench, which drives VOUT through
1 kOhm with litos_bias for the bias (`signoff sim signoff/litos.toml pgood
--corner tt,ss_cold,ff_hot --samples 10 -j 2`). Min and max are over the
nominal device and 10 seeds at each corner, 33 devices in all, and Typ is
the nominal device at tt, from run T (`.ci/run` on a clean clone of commit
0f23c8e), whose litos_bias is extracted. The thresholds are read on a
1 mV/us ramp, the falling one at PGOOD and the rising one at the comparator,
since PGOOD itself waits for the rise delay. The delays run from the
crossing of each threshold to PGOOD at half of VLOGIC.

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Falling threshold
     - VOUT falling at 1 mV/us, in percent of 1.2 V
     - 93.22
     - 93.60
     - 93.76
     - 92 to 95
     - %
   * - Rising threshold
     - VOUT rising at 1 mV/us
     - 95.43
     - 95.84
     - 95.99
     -
     - %
   * - Hysteresis
     - rising less falling threshold
     - 2.21
     - 2.24
     - 2.26
     - 1 to 3
     - %
   * - Fall delay
     - VOUT from 1.2 to 1.0 V in 1 us
     - 0.32
     - 0.34
     - 0.36
     - 5
     - us
   * - Rise delay
     - VOUT from 1.0 to 1.2 V in 1 us
     - 8.95
     - 10.26
     - 11.31
     - 5 to 20
     - us
   * - Supply current
     - from VIN, VOUT and VLOGIC, VOUT at 1.2 V, PGOOD high
     - 1.92
     - 2.21
     - 2.32
     -
     - uA

With the bias block from its netlist the falling threshold spread by 0.20%
rms over 30 seeds at tt (`signoff sim
signoff/litos.toml pgood --corner tt --samples 30 -j 2`), that is 1.3 mV rms
at the compared node, string mismatch included, or 3.9 mV at three sigma. On
a ramp ten times slower the nominal device at tt reads 93.71% and 95.74%
(a scratch copy of the block bench's deck at 0.1 mV/us), so the comparator's
lag adds about 0.2% to the hysteresis at 1 mV/us.

During start-up at tt, PGOOD rises 40.4 us after EN at 1 mA and 41.6 us
after EN at 20 mA, about 10 us after VOUT passes 1.15 V (a scratch copy of
the startup deck that also times PGOOD).

In the regulator the block adds 2.2 uA to the ground current at tt and 1 mA.
`signoff sim signoff/litos.toml startup --corner tt --at iload=1e-3` gives
131.27 uA with it and 129.05 uA on commit c6ed9a6, before it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - PGOOD
   * - VIN at 0, VLOGIC and run high, VOUT at 1.2 V
     - below 3 uV at every corner (block bench)
   * - VIN up, VLOGIC at 0
     - below 41 mV at tt, ss_cold and ff_hot, a transient while VIN rises
       (sequences_order)
   * - VLOGIC rising after VIN, run low
     - below 2 uV at tt, ss_cold and ff_hot (sequences_order)
   * - From EN until READY, through the search
     - below 1 uV at tt, ss_cold and ff_hot, 1 and 20 mA (startup)
   * - 118 to 128 us after EN, output in regulation
     - at VLOGIC at tt, ss_cold and ff_hot, 1 and 20 mA (startup)

Protection
----------

Current limit
~~~~~~~~~~~~~

A sense finger of the same size as the 55 pass fingers sits in the pass
array with its drain on VOUT. Every pass finger and the sense finger has a
116 Ohm rppd unit in its source, so the sense finger carries 1/55 of the
pass current at any gate drive and any output voltage down to a short, and
its source node (isense) drops 100 mV at about 47 mA of load. litos_ilimit
compares isense with a trip node, about 4 uA from nbias through four
25 kOhm rppd units (two in series of two in parallel), in a common-gate
comparator (20/8 um PMOS, sinks of four in series of eight 8/1 um NMOS
fingers, so they keep the bias diode's length). The
limit is therefore a resistor ratio times the IBIAS mirror ratio, and does
not follow the sheet resistance. Below the limit the comparator holds its
output at isense and the pull-up on the pass gate (10/0.4 um with a 5 kOhm
source resistor) is off. Above it, the pull-up lifts the gate against the
amplifier's driver and holds the pass current at the limit. The sense
current returns into VOUT, so it is part of the load current.

The limit is taken as the load current at which VOUT has fallen 2% from
its value at 19 mA, from a DC sweep of a current-sink load (limit bench).
The pass gate at that point shows that the limiter, not the pass device's
own drive, sets it. The limit loop's margin is taken with the pin shorted
through 0.1 Ohm, from two AC injections (the sense node, then the gate),
whose transfers multiply to the loop gain (limit_loop bench, nominal
device at each corner).

Figures are from run Z, over tt, ss_cold, ss_hot and ff_hot and, for the
limit, 10 seeds at each corner. Typ is the nominal device at tt; the limit
bench runs the seeds alone, so its two rows have none. At ss_hot the pass
gate reaches the limit at 0.05 to 0.16 V, under the project's 0.2 V, so the
pass device's own drive and not the limiter sets the limit there (listed in
signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Current limit
     - VOUT 2% low, 40 devices
     - 41.4
     -
     - 50.4
     - 40 to 55
     - mA
   * - Pass gate at the limit
     - 40 devices
     - 0.05
     -
     - 1.47
     - at least 0.2
     - V
   * - Limit loop phase margin
     - pin shorted through 0.1 Ohm
     - 68.5
     - 68.5
     - 85.5
     - at least 45
     - deg

.. figure:: plots/limit.png

   VOUT against load current, tt (`make plots`).

Output short
~~~~~~~~~~~~

The short bench powers the regulator up with the logic in d_cosim, stops
the clock at READY, shorts the pin (after the bondwire) to ground through
0.1 Ohm for 100 us at 1 mA of load, and releases it. READY stays high and
the trim code is kept, so the output recovers at the limit without a new
search. PGOOD falls once VOUT passes its threshold and rises again after
the recovery.

From run Z, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Supply current in a short
     - mean of the last 50 us, 1 mA load
     - 45.2
     - 47.7
     - 49.3
     - at most 60
     - mA
   * - Peak supply current
     - from the short's onset
     - 50.2
     - 86.6
     - 86.6
     - at most 100
     - mA
   * - Ripple in a short
     - peak to peak against the mean
     - 0.00
     - 0.00
     - 0.00
     - at most 10
     - %
   * - Recovery
     - release to VOUT within 1%
     - 24.5
     - 25.3
     - 27.9
     - at most 50
     - us
   * - PGOOD fall
     - after VOUT passes 93.6%
     - 0.17
     - 0.17
     - 0.20
     - at most 5
     - us

.. figure:: plots/short.png

   VOUT, PGOOD and the supply current through a 100 us short at the pin,
   tt (`make plots`).

Soft start and inrush
~~~~~~~~~~~~~~~~~~~~~

While run is low, the soft start puts about 24 uA into fb, four times the
current of a replica branch. When run rises and the loop closes, that
current holds VOUT near 0 V. A 0.2 uA current from pbias then charges a
10.3 pF ramp capacitor, the injector's gate rises with it, and the injected
current falls linearly to nothing in about 60 us, so the closed loop takes
VOUT up a ramp of about 20 mV/us and approaches 1.2 V without a step. The
injector is off (its gate at VIN) once the ramp ends, so fb carries no DC
current in regulation. The soft start sets the ramp and its end. The
current limit bounds the current drawn at the start of the ramp, while the
gate falls from VIN and the loop catches up with the ramp; the peak there can
pass the limit for a few microseconds while the limit loop settles. On the
ramp itself, 20 mA of charging current and a 20 mA load stay under the
limit, so the end of the ramp is the loop's and not the limit's.

From run Z, at every corner. Enable to within 1% fails the specification's
100 us at ss and 125 C at both ends of the supply range, as listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Peak supply current
     - from enable, 1 and 20 mA in a resistor
     - 29.2
     - 32.7
     - 37.3
     - at most 60
     - mA
   * - Peak supply current
     - 20 mA current sink
     - 47.8
     - 54.4
     - 54.4
     - at most 60
     - mA
   * - Overshoot
     - 1 and 20 mA in a resistor
     - 0.9
     - 5.0
     - 5.8
     - at most 12
     - mV
   * - Overshoot
     - 20 mA current sink
     - 1.1
     - 2.0
     - 2.4
     - at most 12
     - mV
   * - Enable to VOUT within 1%
     - 1 and 20 mA, resistor or sink, with and without 3 Ohm of supply
     - 78.1
     - 82.1
     - 103.3
     - at most 100
     - us

.. figure:: plots/inrush.png

   Supply current from VIN during start-up at 1 and 20 mA in a resistor and
   into a 20 mA current sink, tt (`make plots`).

Ground current
--------------

At tt and 1 mA, once calibration has ended and CLK has stopped, the
regulator draws 121.4 uA beyond its load, against 150 uA and the project's
own aim of 125 uA (row ground_current_aim). The error amplifier's tail is
about two thirds of it, at the 80 uA it is sized for. The NMOS that feeds
the PMOS bias diode has a cascode whose gate sits on IBIAS, above a matched
diode stacked on the IBIAS diode, so its drain sits at the IBIAS diode's
voltage and the bias diode carries 5.00 to 5.01 uA for the 5 uA of IBIAS
from 2.7 to 3.6 V and -40 to 125 C. Every PMOS mirror of pbias therefore runs at its
sized current, among them the tail, the second stage (2.5 uA), the
soft start's ramp current and the tails of the VIN-ok and power-good
comparators. Before the cascode, the bias diode carried 6.12 uA at tt and
the regulator drew 139.3 uA (see the design failures).

Each line below is the current that its devices carry into ground, averaged
over the window in which the startup bench reads its ground current (168 to
188 us, with READY high and the soft start ended). A branch is therefore
counted where it returns to ground. The tail appears as the mirror's share
and the trim DAC's share, and the pass device's current beyond the load as
the divider's 10 uA. The sense finger's current returns into VOUT, so it is
load current and has no line. IBIAS is fed from VIN, so the IBIAS diode is
part of the ground current, and its cascode diode and the pbias cascode
return through xmnd and xmnp. The bench lines are outside the regulator:
the kit buffers that drive the trim and run inputs from VLOGIC, and the
output capacitor.

.. list-table::
   :header-rows: 1

   * - Block
     - Branch
     - Devices
     - Current (uA)
   * - litos_bias
     - IBIAS diode
     - ``xmnd``
     - 5.00
   * - litos_bias
     - PMOS bias diode
     - ``xmnp``
     - 5.00
   * - litos_bias
     - VIN-ok detector, VIN divider string
     - ``xrd*``
     - 1.15
   * - litos_bias
     - VIN-ok detector, REF threshold divider on VLOGIC
     - ``xrt*``
     - 1.68
   * - litos_bias
     - VIN-ok detector, comparators
     - ``xmla xmma xmlb xmmb``
     - 1.22
   * - litos_bias
     - VIN-ok detector, filter path
     - ``xmc* xmg* xmnn``
     - 1.49
   * - litos_bias
     - VIN-ok detector, IBIAS and VLOGIC loss detectors
     - ``xmb* xml*``
     - 0.94
   * - litos_bias
     - VIN-ok detector, inverters and VLOGIC reader
     - ``xmi* xmo* xmr* xmv*``
     - 0.15
   * - litos_erramp
     - amplifier tail, through the mirror
     - ``xmnb xmna``
     - 74.29
   * - litos_erramp
     - amplifier tail, through the fall clamp's reference
     - ``xcs``
     - 1.00
   * - litos_erramp
     - second stage load
     - ``xmd``
     - 2.58
   * - litos_erramp
     - rise clamp's replica of the second stage
     - ``xqd``
     - 2.57
   * - litos_erramp
     - slew clamps' mirrors, idle
     - ``xcd xcb``
     - 0.00
   * - litos_trimdac
     - trim DAC units, from the amplifier tail
     - ``xu*``
     - 3.84
   * - litos_downshift
     - down-shifter
     - every device
     - 0.04
   * - litos_upshift
     - up-shifters
     - every device
     - 0.16
   * - litos_divider
     - divider
     - every device
     - 10.00
   * - litos_ilimit
     - limit reference, trip string and sink
     - ``xnr*``
     - 3.95
   * - litos_ilimit
     - limit comparator, sense-side sink
     - ``xns*``
     - 4.11
   * - litos_ilimit
     - soft start, replica and injector
     - ``xmpre xnpre* xppre xmi* xmc``
     - 0.00
   * - litos_pgood
     - power-good string from VOUT
     - ``xru* xrh* xrd*``
     - 0.52
   * - litos_pgood
     - power-good comparator
     - ``xmnd xmnm xmsn``
     - 1.38
   * - bench
     - kit buffers on VLOGIC
     - ``xb*``
     - 0.00
   * - bench
     - output capacitor, still charging
     - ``cload``
     - -0.00

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - litos_bias
     - 16.63
   * - litos_erramp
     - 80.44
   * - litos_trimdac
     - 3.84
   * - litos_downshift
     - 0.04
   * - litos_upshift (6)
     - 0.16
   * - litos_divider
     - 10.00
   * - litos_ilimit
     - 8.06
   * - litos_pgood
     - 1.90
   * - litos_core
     - 0.00
   * - litos_pass
     - 0.00
   * - bench
     - 0.00
   * - Sum of the lines
     - 121.07
   * - Startup bench, iq_ua
     - 121.35
   * - Difference
     - -0.28

The tables are from `make budget` on commit 44d322c, with every block from
its netlist. The slew clamps' mirrors carry nothing at rest, and the rise
clamp's replica of the second stage adds 2.57 uA. The startup bench with
six blocks extracted gives 121.4 uA at tt, 118.3 uA at ss_cold, 118.0 uA
at ss_hot and 124.3 uA at ff_hot (run Z).

The branches that are left could shrink further, at the costs below. These
are hand estimates, not simulated.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
     - Cut
     - Cost
   * - amplifier tail
     - 79.1
     - 40 uA saved with a 40 uA tail
     - the first-stage pole falls to about half, and with it the pole
       ratio and the margin at 20 mA
   * - divider
     - 10.0
     - 7.5 uA saved with 120 kOhm units
     - four times the area for the same matching, and a lower pole at fb
   * - limiter comparator sinks
     - 8.1
     - 4 uA saved at half the current, with the trip string doubled
     - the sinks' mismatch in weaker inversion widens the limit's spread,
       which set their present current
   * - IBIAS diode and pbias branch
     - 10.0
     - none
     - the 5 uA of IBIAS and its one mirror are the reference of every bias
   * - VIN-ok detector
     - 6.7
     - 1.4 uA with dividers of twice the resistance
     - dividers of twice the length, and slower trip nodes
   * - power good
     - 1.9
     - under 1 uA
     - a slower comparator against the 5 us fall delay

Curves
------

`make plots` runs the loop, supply-rejection, start-up, load-step,
current-limit and short benches at tt and writes the curves below and those
of the protection section, here on the design of commit 0f23c8e, with six
blocks extracted. The code found against input offset
comes from the behavioural model (records from the model, above).

.. figure:: plots/loop.png

   Loop gain and phase at 1 and 20 mA, ESR 10 mOhm, tt.

.. figure:: plots/psrr.png

   Supply rejection at 20 mA, tt.

.. figure:: plots/loadstep.png

   Output during a 1 to 20 mA load step with a 1 us edge, tt.

.. figure:: plots/cc_sweep.png

   Least phase margin over ESR, and crossover, against Cc in 75 um squares,
   at 1 and 20 mA, ss_cold and ff_hot, with the zero and the Rz-Cg pole
   from the kit's sheet values (`python3 -m litos.sweep cc --workers 2`,
   which `make sweep P=cc` runs with four workers, on commit 00a4b10).

Behavioural model
-----------------

model/litos.va describes the core in continuous-time Verilog-A, one module
a block: the first stage (gm1, output resistance and capacitance, input
offset, and the trim DAC's current per code), the second stage and gate
node, the pass device's gm, gds and gate capacitances as power laws of load
current, Rz and Cc, the divider, and the comparator as a tanh of its input.
`make model` compiles it with OpenVAF. At each corner the model bench
measures every parameter on the transistors, with the drawn core extracted,
and runs the model's loop and the transistors' loop at 1 mA and 10 mOhm in
the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model phase margin (deg)
     - Transistor phase margin (deg)
     - Difference (deg)
     - Crossover, model and transistors (kHz)
   * - tt
     - 68.67
     - 67.67
     - 1.00
     - 73.1, 73.0
   * - ss_cold
     - 74.93
     - 73.28
     - 1.65
     - 101.9, 101.8
   * - ff_hot
     - 56.40
     - 55.82
     - 0.57
     - 48.5, 48.5

These are from the model bench on commit 00a4b10, before the source
resistors and the protection blocks; run Z gives 0.87, 1.29, 0.77 and 0.69
degrees of difference at tt, ss_cold, ss_hot and ff_hot. The limit on the difference is
5 degrees.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

`make model-records` runs the model at tt from the parameters that the
model bench wrote, with litos_cal in d_cosim driving a model core whose trim
and run come from the logic (model/litos_core_trim.sp). The figures below
are from `make model-records` on the tree of commit 055d8c2, whose Makefile
runs the model bench at tt first. They are model figures.

The search ran for 121 untrimmed input offsets from -15 to +15 mV in
0.25 mV steps, at 1 mA. With a trim step of 0.527 mV the trim spans
+-8.17 mV. Inside that span every residual lies within one step (worst
0.513 mV, at +0.25 mV), and beyond it every search ends at the end code,
00000 or 11111. READY rose 11.5 us after EN at every offset. The residual
is read from the operating point in regulation with the code found, because
the model of that commit had no path that lifts the gate on an overshoot,
and its start-up transient had not settled within 200 us.

.. figure:: plots/model_code_offset.png

   Code found and residual offset against untrimmed input offset (model, tt).

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Phase margin (deg)
     - Crossover (kHz)
     - Supply rejection at 1 kHz (dB)
     - Supply rejection at 100 kHz (dB)
   * - 1
     - 60.3
     - 77.6
     - 66.4
     - 37.0
   * - 4.5
     - 71.2
     - 154.3
     - 66.4
     - 34.2
   * - 20
     - 73.7
     - 322.1
     - 66.4
     - 34.1

.. figure:: plots/model_loop_load.png

   Loop gain and phase of the model at 1, 4.5 and 20 mA, 10 mOhm, tt.

Layout
------

Six cells are drawn by one script, layout/litos_amp.py, and each passes the
kit's DRC, matches its netlist in LVS, meets the project's latch-up reach
and wide-line spacing check, and is extracted for capacitance (`make
layout`). The pass device with Rz and Cc, litos_ilimit and litos_pgood are
simulated from their netlists.

In litos_erramp the input pair is a common-centroid quad with dummies and
the mirror is interdigitated. The DAC units form one array with each binary
group spread about its centre, a dummy ring and a substrate-tie ring.
litos_divider places its four units a b b a between two dummies, all of one
size and upright, inside a substrate-tie ring. Power good takes its
threshold from its own string in litos_pgood, so the divider has no tap.
litos_bias interleaves the IBIAS diode, the pbias branch and the nobias sink
finger by finger, with the two cascodes on either side of them in the same
order, between dummies, and places each comparator's pair and
load between dummies. Its VIN divider (56 units) and VLOGIC divider (14
units) form one array of equal 0.5/100 um rppd units between dummies inside
a substrate-tie ring. In litos_downshift the long stacks are series devices
of 10 um each, upright side by side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - litos_erramp
     - 67.44 x 105.40
     - 7108.2
     - 440.1
   * - litos_trimdac
     - 73.84 x 90.98
     - 6718.3
     - 197.2
   * - litos_upshift (six are used)
     - 69.26 x 28.34
     - 1963.2
     - 80.7
   * - litos_downshift
     - 37.37 x 86.36
     - 3227.3
     - 264.1
   * - litos_divider
     - 17.78 x 125.92
     - 2238.9
     - 124.5
   * - litos_bias
     - 139.20 x 257.93
     - 35903
     - 1931.6

The sizes are those that `make gds` prints, and the areas and the wiring,
the sum of the extracted capacitors of each cell including those of the
rppd bodies to the substrate, are from run Z.

.. figure:: plots/litos_layout.png

   The drawn cells (`make layout-plot`).
