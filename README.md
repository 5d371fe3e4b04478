# LITOS

LITOS is a 1.2 V, 20 mA low-dropout regulator for IHP SG13G2. A PMOS pass
device on sg13_hv runs from a 2.7 to 3.6 V rail between -40 and 125 C and
drives a 1 uF capacitor off chip through its bondwire. The output holds
within 1% without fuses: at every enable, a successive-approximation search
in SystemVerilog, clocked at 1 MHz, trims the error amplifier's offset through
a 5-bit current DAC. The compensation is a series Rz and Cc from the pass gate
to the output, whose zero sits below crossover and whose pole with the gate
capacitance sits well above it, from 1 to 20 mA.

```
 IBIAS, VIN, VLOGIC, REF ─► litos_bias ──► pbias, nbias, vin_ok (VLOGIC level)
                                                                     VIN
 REF ─ 10 kΩ ─► ref ─┐                                                │
                     ├─► litos_erramp ─ out2 ─ gate switch ─ gate ─► litos_pass ─► vout ─┬─ 1 nH ─ 2 nH ─ ESR ─ 1 µF
 fb (run = 1) ───────┘      ▲   load_a, load_b      │   hold PMOS (run = 0)    (Rz, Cc to vout)    ├─ load, 1 to 20 mA
  or ref (run = 0)          │                       └─► litos_downshift ─► cmp                 └─ litos_divider ─► fb
                    litos_trimdac ◄─ litos_upshift × 5 ◄─ trim[4:0]
 clock, en, cmp, vin_ok ─► litos_cal (VLOGIC) ─► trim[4:0], run ─► litos_upshift ─► run, runb (VIN)
 isense (sense finger) ─► litos_ilimit ─► pull-up on gate (limit), current into fb (soft start)
 vout, ref, run ─► litos_pgood ─► pgood (VLOGIC level)
```

## Blocks

| Cell | Contents | Ports |
| --- | --- | --- |
| litos_pass | pass PMOS (55 fingers of 10/0.4 um), one sense finger of the same size, a 116 Ohm rppd unit in the source of each finger, Rz (rppd, about 50 kOhm) and Cc (fourteen 75 um squares of cap_cmim, 118 pF) from gate to vout | vin gate vout vss isense |
| litos_ilimit | current limit: the sense node against a trip drop made from nbias in a common-gate comparator, a pull-up on the pass gate; soft start: a falling current into fb after run rises | vin vss pbias nbias isense gate fb runh runhb |
| litos_erramp | PMOS pair (80/0.7 um) on an NMOS mirror (12/3 um), 80 uA tail, NMOS driver with PMOS load (2.5 uA), input mux, gate switch, hold PMOS, fall and rise clamps on load_a mirrored onto out2 (pull-down bounded at 10 uA) | vin vss pbias nbias ref fb out2 gate load_a load_b run runb |
| litos_bias | two stacked NMOS diodes fed by IBIAS, PMOS bias diode on a cascoded NMOS branch, VIN-ok detector (VIN divider of 56 rppd units against REF with hysteresis, REF against a VLOGIC divider of 14 units of the same size, filter, VLOGIC reader) | vin vss vlogic ibias ref pbias nbias vin_ok |
| litos_divider | four 30 kOhm rppd units, 1 um wide, a b b a between two dummies | vout fb vss |
| litos_trimdac | 31 NMOS unit sinks (1.5/5.5 um) steered between load_a and load_b | vss nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b |
| litos_upshift | VLOGIC to VIN shifter whose output is low without VLOGIC | vin vss vlogic in out outb |
| litos_downshift | replica-of-pass input stage on VIN, VLOGIC output, low without VIN | vin vss vlogic nbias in en out |
| litos_pgood | VOUT string (45 rppd units) against REF with switched taps for hysteresis, rise-delay filter, VLOGIC output gated by run | vin vss vlogic pbias ref vout run runb pgood |
| litos_core | instances of the above with estimated wire loads for the runs between blocks | vin vss vlogic ibias ref vout sense trim4 to trim0 run cmp vin_ok pgood |
| litos_cal (rtl/) | synchroniser for en and vin_ok, 5-bit search, sequencer | clk en vin_ok cmp trim[4:0] run ready |

sense is the divider top. Every bench ties it to vout except the loop bench,
which injects its test signal there.

## Results

Run Z is `HOME= bash .ci/run` on a clean clone of commit ec9a4ff. Its `signoff run
signoff/litos.toml` took litos_erramp, litos_trimdac, litos_upshift,
litos_downshift, litos_divider and litos_bias from their extraction (Magic,
capacitance only) and the pass device, litos_ilimit and litos_pgood from
their netlists. The mismatch figures are over the nominal device and 10
fixed seeds at each corner. Every configuration ended as it must, exit 0 after 93 min 40 s on 8 cores with the unit tests (283 passed) beside it: litos SIGNOFF OPEN with only the four rows of signoff/pending open (startup_time, startup_supply_resistance, startup_time_sink and current_limit_by_limiter, each at ss_hot), litos_amp, litos_bias, litos_divider and litos_downshift SIGNOFF PASS, and the 7 planted faults caught. The specification's CI aims at 30 minutes; run Z took 93 min 40 s and run Y 57 min 38 s, so that aim is missed: the regulator's 303 bench runs fill the 8 cores for the whole time. The schematic column repeats the
first figures with the whole regulator from netlists.

| Figure | Limit | Schematic | Extracted, tt | Extracted, ss_cold | Extracted, ss_hot | Extracted, ff_hot | Model, tt / ss_cold / ss_hot / ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Output error over line and load, 11 devices (%) | at most 1 | at most 0.19 (reg A) | 0.02 to 0.16 | 0.02 to 0.13 | 0.02 to 0.20 | 0.02 to 0.19 |  |
| Output error at -40 and 125 C with the code found at 27 C, 11 devices (%) | at most 1 |  | 0.02 to 0.23 | 0.02 to 0.24 | no run | 0.02 to 0.23 |  |
| Input offset before trim, 11 devices (mV) | stretch, none | -2.95 to 1.96 (reg A) | -3.33 to 1.15 | -3.31 to 1.11 | -3.55 to 0.92 | -3.55 to 1.03 |  |
| Residual offset after trim, 11 devices (mV) | stretch, at most 1 | at most 0.74 (reg A) | at most 0.46 | at most 0.41 | at most 0.48 | at most 0.43 |  |
| Step at the MSB, 11 devices (mV) | at least 0 | 0.34 to 0.76 (reg A) | 0.44 to 0.73 | 0.37 to 0.66 | 0.62 to 0.97 | 0.59 to 0.88 |  |
| Codes between the one found and the best, 11 devices | at most 1 | at most 1 (reg A) | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 |  |
| Divider ratio error, 10 seeds, litos_divider.toml (%) | -0.25 to 0.25 (own row) |  | -0.11 to 0.13 | -0.11 to 0.13 | -0.11 to 0.13 | -0.11 to 0.13 |  |
| Phase margin, 1 to 20 mA, 10 and 100 mOhm (deg) | at least 45, and 50 (own row) |  | 64.9 to 82.0 | 70.4 to 81.2 | 62.8 to 81.7 | 52.7 to 79.5 | 0.87 / 1.29 / 0.77 / 0.69 degrees from the transistors at 1 mA, 10 mOhm (row model_pm) |
| Pole of Rz with the gate capacitance over crossover, 1 to 20 mA | at least 2 (own row) |  | 12.3 to 51.3 | 8.6 to 33.9 | 17.6 to 67.5 | 19.9 to 80.0 |  |
| First-stage pole over crossover, 20 mA | at least 8 (own row) |  | 11.87 and 11.95 | 8.28 and 8.43 | 16.56 and 16.58 | 18.21 and 18.22 |  |
| Supply rejection at 1 kHz, 100 kHz (dB) | at least 50, 25 |  | 61.6, 33.1 | 62.8, 35.9 | 57.5, 31.4 | 59.8, 30.0 |  |
| Undershoot, 1 to 20 mA step (mV) | at most 50 |  | 12.1 | 10.0 | 26.7 | 18.7 |  |
| Undershoot at 2.7 V and 125 C (mV) | at most 50 (own row) |  | 25.6 | no run | no run | 24.7 |  |
| Overshoot on the 20 to 1 mA release (mV) | at most 12 (own row) |  | 8.7 | 8.8 | 9.4 | 8.2 |  |
| Gate turns after the step / the release | at most 4 (own rows) |  | 1 / 3 | 0 / 3 | 1 / 1 | 1 / 1 |  |
| Output noise at 1 and 20 mA (uVrms) | stretch, at most 60 |  | 30.6 to 30.8 | 27.4 to 27.6 | 35.8 to 37.2 | 34.3 to 35.2 |  |
| Enable to within 1%, 1 and 20 mA, resistor or sink, with and without 3 Ohm of supply (us) | at most 100 |  | 81.6 to 82.1 | 78.1 to 78.5 | 102.4 to 103.3, open | 82.6 to 83.2 |  |
| Ground current at 1 mA (uA) | at most 150 at tt |  | 121.4 | 118.3 | 118.0 | 124.3 |  |
| Peak supply current at start-up, resistor / 20 mA sink (mA) | at most 60 (own row) |  | 31.4 to 32.7 / 54.4 | 34.5 to 36.1 / 50.6 | 29.2 to 31.5 / 47.8 | 35.6 to 37.3 / 51.5 |  |
| Overshoot at start-up, resistor / 20 mA sink (mV) | at most 12 (own row) |  | 5.0 / 2.0 | 5.8 / 2.4 | 4.0 / 1.3 | 3.2 / 1.1 |  |
| Current limit, 2% drop, 10 seeds (mA) | 40 to 55 (own row) |  | 43.4 to 48.6 | 41.4 to 46.1 | 44.5 to 48.5 | 45.3 to 50.4 |  |
| Pass gate at the limit, 10 seeds (V) | at least 0.2 (own row) |  | 1.05 to 1.15 | 0.38 to 0.48 | 0.05 to 0.16, open | 1.38 to 1.47 |  |
| Limit loop phase margin, pin shorted (deg) | at least 45 (own row) |  | 68.5 | 80.7 | 85.5 | 71.2 |  |
| Short at the pin through 0.1 Ohm: mean, peak (mA) | at most 60, 100 (own rows) |  | 47.7, 86.6 | 45.2, 62.9 | 47.8, 50.2 | 49.3, 80.6 |  |
| Recovery after the short to within 1% (us) | at most 50 (own row) |  | 25.3 | 26.7 | 27.9 | 24.5 |  |
| PGOOD falling threshold, 10 seeds (% of 1.2 V) | 92 to 95 (own row) |  | 93.43 to 93.84 | 93.45 to 93.84 | 93.40 to 93.82 | 93.41 to 93.82 |  |
| PGOOD hysteresis, 10 seeds (%) | 1 to 3 (own row) |  | 2.24 to 2.27 | 2.24 to 2.27 | 2.26 to 2.28 | 2.23 to 2.26 |  |
| PGOOD fall after VOUT drops, block bench over 10 seeds / in the short (us) | at most 5 (own rows) |  | 0.35 to 0.36 / 0.17 | 0.36 to 0.37 / 0.17 | 0.39 to 0.40 / 0.20 | 0.34 to 0.35 / 0.17 |  |
| VIN-ok hysteresis, 10 seeds (mV) | 150 to 200 | 179 to 182 (bias deck) | 186 to 191 | 190 to 196 | 194 to 199 | 187 to 191 |  |
| vin_ok low after IBIAS is lost (us) | at most 5 |  | 1.88 | 3.51 | 3.56 | 1.50 |  |
| VIN at which ready first rises on a slow ramp (V) | 2.3 to 2.7 |  | 2.488 | 2.488 | 2.493 | 2.488 |  |

- Run Z: named above; each figure is the range of the values that its runs printed (build/signoff/litos/spec/values.csv, and build/signoff/litos_divider/spec/values.csv for the divider), and the ground current at each corner is the startup bench's iq_ua at 1 mA. The offset and MSB-step rows add the nominal device's figures from its reg run.log to the 10 seeds. "no run": the drift bench and the row undershoot_low_supply_hot do not run at that corner.
- Run X: `HOME= bash .ci/run` on a clean clone of commit 44d322c, 77 min 55 s, exit 1. The reg bench lost the nominal device and seeds 2, 5 and 7 at tt to a too-small time step where the held code switches, and the limit bench lost seed 9 at tt in its operating point, so litos ended SIGNOFF FAIL and the comparator fault could not be judged (design failures).
- Run Y: `HOME= bash .ci/run` on a clean clone of commit f0fae95, 57 min 38 s, exit 1. Every row of litos was measured, but the planted comparator fault stopped the reg bench at ss_cold with a too-small time step as the held code turned four bits at once, and litos_divider's two fault layouts, built at the same moment, lost a file of the kit's PCell library to each other, so two faults could not be judged (design failures). The rows that do not come from the reg bench are those of run Z.
- Run T: `.ci/run` on a clean clone of commit 0f23c8e, at tt, ss_cold and ff_hot, before the bias cascode and the slew clamps (50 min 37 s with the plots and the budget on the same cores).
- Run R: `.ci/run` on a clean clone of commit e7e1a21, the first whole run with the six blocks extracted (45 min 7 s). It missed current_limit on one seed (55.1 mA at tt, 56.7 mA at ff_hot) and lost a drift seed to a too-small time step. The limiter's sinks and the drift bench's shunt were changed for them (design failures), and the limit sweep and the limit loop's AC runs were made coarser for time.
- Run U: `.ci/run` on a clean clone of commit de38433, 48 min 15 s. It ran the four drawn-block configurations side by side, two of them built IHP's PCells at once, and the divider fault's `make gds` failed on a missing PCell source, so litos_divider ended SIGNOFF FAIL. Every row held as in run T.
- Run V: `HOME= bash .ci/run` on a clean clone of commit a257d10, 40 min 21 s on 8 cores, exit 0. The unit tests (262 passed) and then the drawn blocks' configurations, one at a time, run beside the regulator's, and the limit loop has a bench of its own that runs on the nominal devices only. litos: 235 bench runs, SIGNOFF OPEN with only first_stage_pole_ratio open; litos_amp, litos_bias, litos_divider and litos_downshift: SIGNOFF PASS; faults 7 of 7 caught. Every figure of the table is the same as in run T.
- reg A: `signoff sim signoff/litos.toml reg --corner ss_cold,ff_hot --samples 10 --schematic` on commit 6696c88, before the detector took its REF threshold from VLOGIC.
- bias deck: `python3 tests/blockrun.py tests/cases/bias_tb.sp CORNER` on commit e30ed25.

Against run T, the load step, the start-up and the short moved with the
slew clamps. On commit d8c563d, just before them, the 1 to 20 mA step
undershot by 90.7 mV at ss_hot and the release overshot by 14.9 mV at
ff_hot (`signoff sim signoff/litos.toml loadstep --corner
tt,ss_hot,ff_hot,ss_cold --at vdd=2.7,3.6 --at temp=-40,125`, read at the
locked corners' supply and temperature); run Z gives 26.7 and 8.2 mV there. The short's
first peak at tt rose from 74.6 mA in run T to 86.6 mA, with the
pull-down's 10 uA bound. The start-up follows the soft start's ramp to its
end, whose capacitor went from 10.5 to 10.3 pF. The ground current at tt
fell from 139.3 to 121.4 uA, with the bias cascode and the rise clamp's
2.6 uA replica. The mismatch rows moved because the amplifier's new devices
renumber the instances, so every seed draws anew.

The calibration logic has its own rows, with no process corner:

| Figure | Limit | Value |
| --- | --- | --- |
| Failures of the self-checking testbench (1685 checks) | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Routing violations in the stock OpenROAD flow | 0 | 0 |
| Worst slack at the slow and the fast corner, 5% derate (ns) | at least 0 | 0.392 and 0.136, both hold |

These are from `signoff sim signoff/litos.toml logic flow --out build/p-lf`
on the tree of commit 1fc81da.

The first-stage pole ratio at ss_cold was the one row that the drawn core
missed in run T (7.34), after three attempts recorded in doc/attempts/. With
the bias cascode and the amplifier's mirror at 12/3 um it rose above 8, and
with the slew clamps it is 8.28 to 18.2 over the four corners (run Z).

Six cells are drawn by layout/litos_amp.py. Each passes the kit's DRC with
no error, matches in LVS and meets the project's own latch-up reach and
wide-line spacing check (`make layout`, and every configuration of run Z).
The pass device, litos_ilimit and litos_pgood are still simulated from their
netlists.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Matching |
| --- | --- | --- | --- | --- |
| litos_erramp | 67.44 x 105.40 | 7108.2 | 440.1 | pair a common-centroid quad with dummies, mirror interdigitated, the rise clamp's resistor as eight upright units |
| litos_trimdac | 73.84 x 90.98 | 6718.3 | 197.2 | one array, each binary group about the centre, dummy ring |
| litos_upshift | 69.26 x 28.34 | 1963.2 | 80.7 | |
| litos_downshift | 37.37 x 86.36 | 3227.3 | 264.1 | long stacks as upright 10 um segments |
| litos_divider | 17.78 x 125.92 | 2238.9 | 124.5 | a b b a between dummies, one size, upright, in a substrate-tie ring |
| litos_bias | 139.20 x 257.93 | 35903 | 1931.6 | IBIAS diodes, pbias branch with its cascode and nobias sink interleaved between dummies; pairs and loads between dummies; both dividers one array of equal units in a substrate-tie ring |

The sizes are those that `make gds` prints, and the areas and the wiring
are from run Z. The wiring column is the sum of each cell's extracted
capacitors, those of the rppd bodies to the substrate included. litos_bias is mostly its two
dividers (70 units of 0.5/100 um) and its four capacitors. Power good has its
own string in litos_pgood, so the divider carries no tap.

![drawn cells](doc/plots/litos_layout.png)

The first regulator's whole run (commit 90c1e1d) met every row then locked
at tt, ss_cold and ff_hot; its table is kept in the history of this file.
The crossings are in doc/crossings.rst, and every open item is in
signoff/pending.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and
each must turn a passing item into a failing one.

| Patch | Slip | Caught by |
| --- | --- | --- |
| tests/faults/rz_width.patch | Rz drawn 4 um wide instead of 2 um, half its value | row phase_margin_light (31.8 to 52.9 degrees at 1 mA on a copy of commit fee681e, `signoff sim signoff/litos.toml loop --corner tt,ss_cold,ff_hot --at iload=1e-3 --at esr=0.01`) |
| tests/faults/comparator_node.patch | the comparator's down-shifter reads load_a instead of out2 | row search_code_miss_nominal |
| tests/faults/divider_unit.patch | the divider unit next to ground drawn 105 um long instead of 116.5 um | row divider_ratio_error of litos_divider.toml, rebuilt with `make gds` (-2.64 to -2.39% on the copy, run T) |
| tests/faults/divider_dummy.patch | a dummy drawn where the divider's first lower unit belongs | LVS of litos_divider (signoff/litos_divider.toml) |
| tests/faults/cal_sense.patch | litos_cal reads the comparator with the wrong sense | row logic_bench (902 failures on a copy, `python3 -m litos.logicbench`) |
| tests/faults/dac_lsb_dummy.patch | the DAC map puts a dummy where the bit-0 unit belongs | LVS of litos_trimdac (signoff/litos_amp.toml) |
| tests/faults/sense_width.patch | the sense finger drawn 7 um wide instead of 10 um | row short_current (59.9 to 65.9 mA over the corners on the copy, run T) |

## Use

Two commands set up and check the design:

```
make cal      # enable, calibration and regulation with the logic in d_cosim
make check    # unit and block tests (python3 -m pytest -q tests)
```

`make cal` prints the code found, the output voltage and the time from enable
to within 1%. Further targets:

| Target | Does |
| --- | --- |
| `make size` | builds sg13_hv gm/ID tables with ngspice in build/, writes the pass device's fingers and Rz into spice/, and prints the DAC unit estimate |
| `make bench B=loop CORNER=ss_cold` | runs one bench through `signoff sim` |
| `make sweep P=rz` | maps phase margin and crossover against Rz at 1 and 20 mA, ss_cold and ff_hot, into doc/plots/rz_sweep.png, each value in a copy of the tree with the drawn core |
| `make sweep P=cc` | the same against the number of 75 um squares in Cc, into doc/plots/cc_sweep.png |
| `make logic` | builds the Verilator library of the calibration logic for d_cosim, once |
| `make gds` | draws litos_erramp, litos_trimdac, litos_upshift, litos_downshift, litos_divider and litos_bias into build/gds/ with layout/litos_amp.py |
| `make layout` | for development: `make gds`, then the latch-up reach and wide-line spacing check (litos/layout_rules.py) on every cell, then the kit's DRC, Magic's extraction and LVS through `signoff run ... --only drc,lvs,pex` on litos_amp.toml, litos_downshift.toml, litos_divider.toml and litos_bias.toml |
| `make layout-plot` | writes doc/plots/litos_layout.png, every drawn cell, from the GDS |
| `make plots` | runs the loop, supply-rejection, start-up, load-step, current-limit and short benches at tt (CORNER= for another) and writes the datasheet's curves into doc/plots/ with litos/plots.py |
| `make range-case` | plants an input offset beyond the trim range in a copy (tests/faults/pair_halved.patch), runs reg at tt and fails unless code_miss counts at least 2 |
| `make model` | compiles the behavioural model (model/litos.va) with OpenVAF into build/model/litos.osdi, which every signoff run loads |
| `make model-records` | runs the model at tt: the search over untrimmed input offsets across and beyond the trim range with litos_cal in d_cosim, and the loop and supply rejection at 1, 4.5 and 20 mA; writes build/model-records/ and doc/plots/model_*.png (RECORDS= names another parameter file or sets a parameter) |
| `make budget` | runs the startup bench at tt and 1 mA from netlists, runs its deck again with the current of every device into ground saved, and writes the ground current by block and branch into build/budget/budget.rst; fails unless the lines sum to the bench's iq_ua within 2 uA |
| `make logic-bench` | runs the self-checking testbench of litos_cal around a model of the analog side, and the reset test, in Icarus (litos/logicbench.py; the bench `logic`) |
| `make runtimes` | prints the runs and CPU-minutes of every bench by corner from a signoff out folder (OUT=, build/signoff/litos by default), taking each run's time from its run.log.cmd and run.log (litos/runtimes.py) |
| `make flow` | takes litos_cal through the kit's stock OpenROAD flow and prints routing violations and the derated slack at the slow and fast corners (flow/run.py; the bench `flow`) |
| `make crossings` | runs the block decks, then loop and startup, at the crossings of the ranges (benches/crossings.toml); the results are in doc/crossings.rst |

`make size` owns only the pass device and Rz. The amplifier's devices and the
DAC unit length are set by hand, because they were fixed on the reg bench over
the mismatch seeds and are drawn in layout/litos_amp.py; the script reads the
amplifier's sizes from spice/ (a test holds them equal to the netlist) and its
DAC unit figure is an estimate from 10 um wide table devices. Cc is set by
hand as well, and the script reads its number of squares from its own
constant, which a test holds equal to the netlist. Rz is set so that the
zero lies 3.6 times below the 1 mA crossover at tt in table terms. The loop
bench sees 2.7 there and 1.5 at ff_hot, because the tables put the
crossover about a third too high.

The project needs `signoff`, the sign-off command installed on the runner,
with ngspice, Verilator, Icarus Verilog, Yosys, KLayout, Magic and Netgen. Its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending. Python packages are in requirements.txt.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit a block; litos_core only instantiates them |
| rtl/ | litos_cal, the synchroniser, search and sequencer, and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of litos_cal, its settings and constraints |
| benches/ | ngspice decks, one for each figure group of the specification, and their shared parts; benches/logic/ holds the SystemVerilog testbenches of litos_cal |
| litos/ | sizing, sweep, crossing, layout-rule, model-bench, model-record, logic-bench, ground-current budget, run-time and plot scripts, and the reader of ngspice data files |
| model/ | the behavioural model in Verilog-A and its cores |
| layout/ | the klayout.db script that draws every drawn cell, and its plot |
| signoff/ | the configurations (litos.toml for the regulator, litos_amp.toml for the amplifier core, litos_divider.toml, litos_bias.toml and litos_downshift.toml for the other drawn blocks), the locked limits and the pending list |
| tests/ | unit and block tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the record of design failures, the crossings, and in doc/attempts/ the three attempts at the first-stage pole ratio |

## Operation

| State | Entered | run | trim | Duration |
| --- | --- | --- | --- | --- |
| off | en or vin_ok low (asynchronous) | 0 | 10000 | while either is low |
| sync | en and vin_ok high | 0 | 10000 | 2 clocks |
| search | after sync | 0 | bit 4 to bit 0 | 10 clocks |
| regulate | after bit 0 | 1 | found | until en or vin_ok falls |

ready rises with run and falls with it, asynchronously, when en or vin_ok
falls. The clock must run whenever en is high and ready is low; it may stop
once ready is high. A brown-out that takes vin_ok low therefore drops ready,
and the search runs again as soon as the clock does. The benches gate the
clock with ready in this way.

vin_ok is the logic's reset as well as its supply flag. It rises about 4 to 6 us
after all of these hold: VIN above 2.41 V (a quarter of VIN against REF, so
the trip follows REF and not the process), REF above 3/7 of VLOGIC (0.46 to
0.57 V over the VLOGIC range), VLOGIC above about 0.9 V and IBIAS present. It
falls once VIN drops under 2.23 V, which leaves about 190 mV of hysteresis
against the regulator's own inrush through the supply's resistance. A VLOGIC
dropout empties the filter, so vin_ok stays low for at least 3 us after
VLOGIC returns and litos_cal starts again from off. With VLOGIC at 0 V the
up-shifters hold run low and the pass gate off, but VOUT is not held at 0 V:
the soft start's current into fb flows through the divider into VOUT, so a
light load lets VOUT rise toward its regulated level while run is low.

IBIAS lost while the regulator runs empties the filter as well: a weak
pull-up from VIN, held down by a sink mirrored from nbias, rises once the bias
is gone, so vin_ok falls within a few microseconds and the regulator turns off
instead of letting the output rise (bench bias_loss).
