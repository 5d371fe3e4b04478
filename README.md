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
```

## Blocks

| Cell | Contents | Ports |
| --- | --- | --- |
| litos_pass | pass PMOS (550 um, L 0.4 um), Rz (rppd, about 50 kOhm) and Cc (cap_cmim, 76 pF) from gate to vout | vin gate vout vss |
| litos_erramp | PMOS pair (80/0.7 um) on an NMOS mirror (16/4 um), 80 uA tail, NMOS driver with PMOS load (2.5 uA), input mux, gate switch, hold PMOS, slew-rate enhancer | vin vss pbias nbias ref fb out2 gate load_a load_b run runb |
| litos_bias | NMOS diode fed by IBIAS, PMOS bias diode, VIN-ok detector (VIN divider against REF with hysteresis, REF against a VLOGIC divider, filter, VLOGIC reader) | vin vss vlogic ibias ref pbias nbias vin_ok |
| litos_divider | four 30 kOhm rppd units, 1 um wide, common-centroid with dummies | vout fb vss |
| litos_trimdac | 31 NMOS unit sinks (1.5/5.5 um) steered between load_a and load_b | vss nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b |
| litos_upshift | VLOGIC to VIN shifter whose output is low without VLOGIC | vin vss vlogic in out outb |
| litos_downshift | replica-of-pass input stage on VIN, VLOGIC output, low without VIN | vin vss vlogic nbias in en out |
| litos_core | instances of the above with estimated wire loads between blocks | vin vss vlogic ibias ref vout sense trim4 to trim0 run cmp vin_ok |
| litos_cal (rtl/) | synchroniser for en and vin_ok, 5-bit search, sequencer | clk en vin_ok cmp trim[4:0] run ready |

sense is the divider top. Every bench ties it to vout except the loop bench,
which injects its test signal there.

## Results

All figures are from the schematic (transistors with estimated wire loads,
no layout, no model). They come from one whole run, `signoff run
signoff/litos.toml` as `.ci/run` made it on a clean clone of commit 90c1e1d on
2026-12-25. Corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, worst-case
passives) and ff_hot (3.6 V, 125 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
| --- | --- | --- | --- | --- | --- |
| Output after enable and calibration, 1 and 20 mA (V) | 1.188 to 1.212 | 1.2000 | 1.2000 | 1.2001 | met |
| Output error over line and load (%) | at most 1.0 | 0.003 | 0.002 | 0.015 | met |
| Output error, 10 mismatch seeds at tt (%) | at most 1.0 | 0.21 | | | met |
| Output error at -40 and 125 C, code from 27 C (%) | at most 1.0 | 0.019 | 0.063 | 0.025 | met |
| The same, 10 mismatch seeds at tt (%) | at most 1.0 | 0.36 | | | met |
| Input offset before trim, 10 seeds at tt (mV) | reported | -2.48 to 4.25 | | | reported |
| Residual offset after trim, 10 seeds at tt (mV) | at most 1.0 (stretch) | 0.88 | | | met |
| Phase margin, 1 to 20 mA, 10 and 100 mOhm (deg) | at least 45 | 57.8 | 50.8 | 52.1 | met |
| Supply rejection at 1 kHz, 20 mA (dB) | at least 50 | 70.4 | 71.1 | 68.4 | met |
| Supply rejection at 100 kHz, 20 mA (dB) | at least 25 | 38.1 | 40.4 | 34.4 | met |
| Undershoot, 1 to 20 mA in 1 us (mV) | at most 50 | 8.5 | 6.5 | 20.6 | met |
| Enable to within 1%, 1 and 20 mA (us) | at most 100 | 35.0 | 43.1 | 35.9 | met |
| Ground current at 1 mA, clock stopped (uA) | at most 150 | 74.9 | | | met |
| Output noise, 10 Hz to 100 kHz, from .noise (uVrms) | at most 60 (stretch) | 38.1 | 33.1 | 44.4 | met |

Each figure is the worst of its runs at that corner. Mismatch rows run at tt
only. The startup bench also prints the code found (01111 at every corner),
the overshoot after release (at most 16.5 mV, ff_hot, 1 mA) and the peak
supply current during the ramp (63.7 mA at ss_cold, 107.8 mA at ff_hot). The
whole run took 6 min 19 s on 8 cores, the planted fault included, and made
85 bench runs. The CI run before the last commit of bench clean-up took
15 min 55 s, 9 min of it in the planted fault. Rows
of the model, the logic bench and the flow are not built yet and stand in
signoff/pending with every other open item.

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
| `make size` | builds sg13_hv gm/ID tables with ngspice in build/ and writes the pass, Rz and DAC sizes into spice/ |
| `make bench B=loop CORNER=ss_cold` | runs one bench through `signoff sim` |
| `make sweep P=rz` | maps phase margin and crossover against Rz at 1 and 20 mA, ss_cold and ff_hot, into doc/plots/rz_sweep.png |
| `make logic` | builds the Verilator library of the calibration logic for d_cosim, once |
| `make gds` | draws litos_erramp, litos_trimdac and litos_upshift into build/gds/ with layout/litos_amp.py |
| `make layout` | `make gds`, then the latch-up reach and wide-line spacing check (litos/layout_rules.py), then the kit's DRC, Magic's extraction and LVS through `signoff run signoff/litos_amp.toml --only drc,lvs,pex` |
| `make layout-plot` | writes doc/plots/litos_amp_layout.png from the GDS |
| `make crossings` | runs the block decks, then loop and startup, at the crossings of the ranges (benches/crossings.toml); the results are in doc/crossings.rst |

The project needs `signoff`, the sign-off command installed on the runner,
with ngspice, Verilator, Icarus Verilog, Yosys, KLayout, Magic and Netgen. Its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending. Python packages are in requirements.txt.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit a block; litos_core only instantiates them |
| rtl/ | litos_cal, the synchroniser, search and sequencer, and its d_cosim wrapper |
| benches/ | ngspice decks, one for each figure group of the specification, and their shared parts |
| litos/ | sizing, sweep, crossing and layout-rule scripts |
| layout/ | the klayout.db script that draws the core, and its plot |
| signoff/ | the configurations (litos.toml for the regulator, litos_amp.toml for the drawn core), the locked limits and the pending list |
| tests/ | unit and block tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table, the record of design failures and the crossings |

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

vin_ok is the logic's reset as well as its supply flag. It rises about 4 us
after all of these hold: VIN above 2.41 V (a quarter of VIN against REF, so
the trip follows REF and not the process), REF above 3/7 of VLOGIC (0.46 to
0.57 V over the VLOGIC range), VLOGIC above about 0.9 V and IBIAS present. It
falls once VIN drops under 2.23 V, which leaves about 180 mV of hysteresis
against the regulator's own inrush through the supply's resistance. A VLOGIC
dropout empties the filter, so vin_ok stays low for at least 3 us after
VLOGIC returns and litos_cal starts again from off. With VLOGIC at 0 V the
up-shifters hold run low and the output stays off.

IBIAS lost while the regulator runs is not yet detected fast enough: at
ss_cold vin_ok falls only after about 2.5 ms, and the output rises before it
does (see signoff/pending).
