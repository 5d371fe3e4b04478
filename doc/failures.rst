Design failures
===============

Each entry is a failure met while the first transistor-level regulator was
built, with its cause and the fix. Figures name the command that gave them.

VIN-ok trip too high at ss_cold
-------------------------------

The first detector put two PMOS diodes in series, both with their wells on
VIN. A DC sweep of litos_bias alone gave a trip of 2.96 V at ss and -40 C,
above the 2.7 V minimum supply, so EN tied high would never have calibrated
there. The body effect of the second diode was the cause. It now sits in its
own well (source and body tied), and the same sweep gives 2.61 V at ss and
-40 C, 2.30 V at tt and 27 C and 1.86 V at ff and 125 C. With IBIAS absent,
vinok stays below 1 uV at every corner and temperature of that sweep.

Loop crossover far below the zero
---------------------------------

The first amplifier had a 10 uA tail and a 52 kOhm rppd across the mirror to
hold A1 near the 30 dB of the loop budget. A loop run at tt gave a crossover
of 8.4 kHz at 1 mA against a Rz*Cc zero near 70 kHz, and 17 degrees of phase
margin. The pair gave about 41 uS of gm1 and the pass device 8.8 mS of gm at
1 mA, a third of the weak-inversion estimates, so A1*gm2*Rz was far too small.
The plan's 50 uA second stage was not tried: with 76 pF of Cc the zero needs
Rz near 50 kOhm, and the crossover then asks for gm2 of some tens of uS, which
a 50 uA driver exceeds many times over. The second stage now runs at 2.5 uA,
the resistor is gone (A1 is near 48 dB), and the tail is 40 uA so that the
first-stage pole sits near 3 MHz. `make size` sets Rz to put the zero a
factor 3 below the 1 mA crossover at tt. The loop bench gives 50.8 to 73.7
degrees over all three corners (`signoff sim signoff/litos.toml loop` at tt,
ss_cold and ff_hot).

Closed-loop operating point on a false branch
---------------------------------------------

With the loop closed through a 1 TH inductor, a current-source load and no
hints, ngspice's operating point failed over to a transient one at ss_cold,
20 mA and 100 mOhm. It returned vout at 0.71 V with the gate at 0.15 V and the
output capacitor still charging, and the bench printed a phase margin for
that state. The loop is now broken by a voltage source between vout and the
divider top, the loads are resistors, and the output network, the vin_ok
line and the gate (at VIN less 0.8 V plus 40 V/A of load) get nodesets. The
Rz sweep still met the same false state at a few other Rz values, because
ngspice's fallback transient lasts only 10 us. The loop, psrr, noise and
loadstep benches now set that fallback to 200 us from 1 ns steps (optran),
after which every point of `make sweep P=rz` converged. The loop bench sets
it only after its comparator-mode runs, whose start it broke. The loop and psrr benches print op_ok, which is 1 only if
the capacitor node equals vout within 1 mV and vout is within 50 mV of 1.2 V,
and a row holds it at 1 at every corner.

Held-code operating points at ss_cold
-------------------------------------

The reg bench first took line and load error from lone operating points after
alterparam and reset. At ss_cold the point at 3.6 V and 1 mA failed with
trouble on vin_ok, and 7 of 10 mismatch samples failed in the same way
(`signoff sim signoff/litos.toml reg --corner ss_cold`). A DC sweep of VIN
from 1 V did not converge either. Reg and drift now take every figure from
transients: the search and regulation with the found code, VIN and load
stepped in plateaus, and held-code power-ups for the untrimmed offset and the
LSB.

Down-shifter output high without VIN
------------------------------------

The sequences bench showed ready rising 3.5 us into a 50 us VIN ramp with EN
tied high. With VIN near 0 V every VIN-domain node of litos_downshift sits at
0 V, so its VLOGIC inverter read high and vin_ok went high. The block now has
a VIN-absent detector on VLOGIC (a weak long PMOS against an NMOS whose gate
is VIN) that pulls the output low. After the fix ready rises once, at
46.5 us, and the output regulates at 1.2000 V.

Planted fault that crashed instead of failing
---------------------------------------------

The first compensation fault moved the Cc bank onto the gate side of Rz. The
loop then had no zero and no stable operating point, and at ss_cold, 1 mA and
100 mOhm ngspice stopped with 'timestep too small'. The fault check of
`signoff run` counts a crash as no catch and failed. The planted fault is now
Rz drawn 4 um wide instead of 2 um (half its value), a slip of the same
network that leaves the loop stable. Phase margin then falls to 39.2 degrees
at tt and 28.8 at ff_hot, and every run completes.

Bench slips
-----------

- The kit buffer sg13g2_buf_1 has its pins in the order X A VDD VSS. The
  first decks wired it as A VDD VSS X, and the trim input sat at 0.48 V.
- A B-source written with brace expressions, `{hold*...} + {1-hold}*v(s4)`,
  evaluated to a constant 1 V in ngspice 45. The selector is now written
  without braces.
- The sequences deck stopped at its first time point with VIN at 0 V
  (timestep too small on pbias). It runs with rshunt=1e12 on every node.

Open
----

- litos.size estimates the DAC unit at 29.9 nA for lu = 8.7 um at tt, while
  the unit's own deck gives 22.8 nA. Its tables are of 10 um wide devices,
  and a 0.5 um unit is weaker per micrometre than that. The LSB at tt is
  0.22 mV (reg bench), under the 0.25 to 0.45 mV of the accuracy budget.

Substrate and well ties under the row's thick oxide
---------------------------------------------------

The first up-shifter from layout/litos_amp.py failed the kit's DRC with 7
NW.e1 and 9 TGO.a errors. Each row was covered by one ThickGateOx rectangle
drawn to the devices' outline, so the taps between the devices lay under it.
An N+ well tie under ThickGateOx needs 0.62 um of NWell around it (NW.e1),
and ThickGateOx must reach 0.27 um past every Activ it covers (TGO.a). The
row's oxide now extends 0.3 um past the row and its NWell 0.62 um, and DRC is
clean. The same run found single-track spines under the Metal4 minimum area
(M4.d) and a notch between a tap's Metal1 and its riser (M1.b). Spines are
now at least 0.6 um long and the riser takes the tap's full Metal1 width.

Phase margin lost to the trim DAC's bit nodes
---------------------------------------------

With the drawn core extracted, the loop bench gave 37.6 degrees of phase
margin at tt, 20 mA and 10 mOhm against 57.8 on the schematic. Extracting one
cell at a time showed that the amplifier alone keeps 58.4 degrees and that the
DAC alone costs the 20 degrees. The DAC switches run in triode, so each bit
node (d4 to d0) sits on load_a or load_b, and the first layout gave those nodes
up to 118 fF of wiring: 10 unit columns, 110 um wide rows and tracks at the
minimum pitch. Spreading the tracks and the spines of the bit nodes and
turning the units upright, in a 2 x 16 array, brought the bit nodes to 11 to
25 fF and the margin to 52.3 degrees at tt, 20 mA. At ff_hot the lowest is
50.3 degrees (1 mA), and at ss_cold 45.3 degrees (20 mA, 10 mOhm). The
schematic has no estimated load on the bit nodes, so it does not show this.

Open: at ss_cold and 1 mA the loop bench's operating point fails on the
extracted amplifier and falls back to its 200 us transient, which had not
finished after 10 minutes. The schematic converges there in 45 s. The same
failure remains with the dummies, the wiring capacitors and the junction
areas taken out of the extracted netlist, so it comes from the way that
netlist states the same devices (separate fingers, in another order), not
from the wiring. The schematic itself is at the edge there: with only its
input pair written as four single-finger devices, the operating point fails
as well, and the fallback transient then settles (66.7 degrees). Added node
settings for load_a, load_b, tail, pbias and nbias did not help the extracted
netlist. The operating point there needs a firmer start than the bench has.

VIN-ok reader held by its own diode
-----------------------------------

The first VLOGIC reader of the new VIN-ok detector put an NMOS diode under the
reading NMOS, to ask okv for two thresholds. At ss and -40 C the block deck
(`python3 tests/blockrun.py bias_tb.sp ss_cold`) never saw vin_ok rise: rd
cannot fall below the diode's own gate voltage, 0.67 V there, and the output
inverter did not switch from it. The diode is gone. The reader is now two
0.3/10 um NMOS in series against one 0.3/10 um PMOS, so okv must rise well
above one threshold before rd falls.

vin_ok high through a dip to 0.7 V at ss_cold
---------------------------------------------

With that reader as one 1/0.45 um NMOS, `signoff sim signoff/litos.toml
sequences_dip --corner ss_cold` kept ready at 1.08 V for 7 us of a dip of VIN
to 0.7 V. At 0.7 V and -40 C the vin comparator and its discharge stage have
no drive, so the filter node only empties through its small nbias sink, while okv
follows VIN and one NMOS threshold read 0.7 V as high. The weak two-device
reader above reads it low, and the same run gives ready at 0 V in both dips.

vin_ok rising with VLOGIC before VIN
------------------------------------

With VLOGIC rising over 20 us and VIN at 0, the reader's pull-up alone could
not lift rd as fast as VLOGIC rose, and vin_ok followed VLOGIC to 11% of it
(bias_tb.sp at tt). A 73 fF cap_cmim from rd to VLOGIC now carries rd up, and
the same case stays under 6% at every corner.

Parameters inside .control
--------------------------

The first bias_tb.sp divided by `{vlogic}` in its control section, and ngspice
stopped with "Can't evaluate". Braces are not expanded there. The decks now
read the nominal VLOGIC from a source of their own (vnominal, vhalf) and
compare against its node.

Reg stopped on node ref at tt
-----------------------------

With both vin-ok comparators on ref directly, `signoff sim signoff/litos.toml
reg --corner tt --samples 10 -j 1` stopped on sample 7 with 'timestep too
small' at 15.5 us, on node ref, at a clock edge of the search. The same deck
with ref taken to the comparators through 13 kOhm of rppd ran past that
point, but the whole run at three corners then stopped on tt samples 6, 8 and
9, again on ref at clock edges. With 1 pF from the comparators' side of the
resistor to ground, the ten samples at tt all gave values. Note that every
change of the netlist moves the mismatch draws, so a sample number names a
different draw after each change, and ss_cold and ff_hot were not run again
with the capacitor.


First-stage pole at a third of the crossover ratio planned
------------------------------------------------------------

The loop bench now prints the -3 dB point of the first stage, v(load_a) over
v(fb) - v(ref). With the 40 uA tail and 15 fF on load_a it gave 1.86 MHz at
ss_cold, 20 mA and 10 mOhm, 3.4 times the 551 kHz crossover, and 1.36 MHz
with 40 fF (`signoff sim signoff/litos.toml loop --corner ss_cold --at
iload=20e-3 --at esr=0.01`). About 68 fF already sat on load_a: the drain
junctions of the pair and of the one-finger mirror, the driver's gate, the
slew detector's gate and the wire. Larger pair and mirror areas for matching
only added to it. The tail is now 80 uA with the pair at L = 0.7 um, whose
output conductance raises the pole and lowers A1, and 40 fF is budgeted on
load_a and load_b.

Mirror in stronger inversion starved the pair
---------------------------------------------

A mirror of 8u/6u (30 uA a square) cuts the mirror's share of the offset and
gave a pole ratio of 11 at ss_cold. Its higher VGS left the pair near triode
at ff_hot: the loadstep bench there gave 148 mV of load regulation at 20 mA,
and the crossover fell to 99 kHz. A 16u/6u mirror held regulation but gave
53.7 mV of undershoot at ff_hot. The mirror stays at 10 uA a square (16u/4u,
two fingers).

Short pair lost to length mismatch
----------------------------------

A pair of 80u/0.5u gave a pole ratio of 29 at ss_cold, but an offset sigma of
1.74 mV over 30 seeds at tt (DC runs of the amplifier, DAC and bias alone in a
scratch deck, not kept). The kit draws 3 nm of length mismatch a device
whatever its area, which is 0.6% of drain current at 0.5 um. The pair is
0.7 um long.

Wide DAC units on load_a
------------------------

Trim units of 2.5u/10u lowered the first-stage pole from 3.74 to 3.30 MHz at
ss_cold. A closed switch is in triode, so the drains of every unit steered to
load_a hang on that node. The units are 1.5u/8.3u, which keeps the pole near
3.5 MHz and the step at the msb between 0.22 and 0.38 mV on the ss_cold seeds.

Reg at ss_cold stops on four seeds
----------------------------------

With the resized amplifier, `signoff sim signoff/litos.toml reg --corner
ss_cold --samples 10` stopped with 'timestep too small' at
xcore.xdncmp.stage during the search on samples 1, 2, 8 and 10 (7.6 to
9.6 us), where the earlier amplifier stopped on samples 7 and 9. The held-code
runs of those samples still gave their offsets. The down-shifter's first
stage is being reworked separately and is not changed here.

Loop operating point at ff, -40 C, 3.6 V (not fixed)
----------------------------------------------------

`signoff sim signoff/litos.toml loop --corner ff_hot --at temp=-40 --at
iload=1e-3 --at esr=0.1` with the resized amplifier: the polarity runs pass,
and the closed-loop `op` fails gmin and source stepping but its transient
fallback settles (vout_op_v 1.1995, op_ok 1). The `ac` that follows computes
its operating point again, fails the same way, and its transient fallback was
still running after 10 minutes. Nodesets on load_a, load_b, the tail and the
slew detector's two nodes did not change this (scratch copy, stopped after
7 minutes). The bench still needs a start that survives this crossing.

Resized core out of tie reach
-----------------------------

With the resized devices drawn, `python3 -m litos.layout_rules` reported 4
LU.b violations in litos_erramp and 12 in litos_trimdac. The mirror row, now
eight fingers and two dummies with taps only at its ends, left its middle more
than 20 um from a substrate tie, and the guard ring alone no longer reached the
middle of the wider DAC array. The mirror row now has a tap at its centre, and
a tie bar crosses the DAC ring between the two map rows. Both figures are 0 in
all three cells, with DRC clean and LVS matched.

The wider units also lengthened the bit-node tracks. A free track between
neighbouring bit nodes lowered the extracted wire capacitance of d4 from 29.6
to 24.4 fF and of d3 from 27.1 to 22.9 fF (`signoff extract
signoff/litos_amp.toml`), for 14 um more array height.

Loop at ss_cold with the drawn core (not finished)
--------------------------------------------------

`signoff sim signoff/litos.toml loop --corner ss_cold --at iload=20e-3 -j 3`
with the extracted amplifier, trim DAC and up-shifters passed its polarity
runs (out2 at 0.07 V for code 0 and 2.7 V for code 31). The closed-loop `op`
then failed gmin and source stepping, and its transient fallback had not
finished when the 30-minute time-out stopped the run at 10 mOhm. The runs at
100 mOhm and at the bench's default ESR were stopped before that to free
cores. Phase margin and pole ratio at ss_cold and 20 mA are not measured on
the drawn core. The same command with `--schematic` also fell back to the
transient operating point, and that fallback was still running after 18
minutes, so the stall is not the drawn core's alone.

At ff_hot and 1 mA the drawn core gives a phase margin of 46.2 degrees at
10 mOhm and 48.0 degrees at 100 mOhm, with a first-stage pole ratio of 45.7
(`signoff sim signoff/litos.toml loop --corner ff_hot --at iload=1e-3`).
`signoff sim signoff/litos_amp.toml startup --corner tt` gives vout_v of
1.2002 V at 1 and 20 mA, with code 15.

Operating points of the small-signal benches after the new detector
-------------------------------------------------------------------

With the new VIN-ok detector, the loop bench's operating point failed at
ss_cold and 20 mA and fell over to the 200 us transient in 1 ns steps, which
had not finished after 30 minutes. Fallback steps of 10 ns finished at tt
with worst-case passives in 2 min 14 s (`signoff sim benches/crossings.toml
loop --corner tt_wcs --at iload=1e-3 --at esr=0.01 --schematic`), but at
ss_hot they stopped with "timestep too small" (doc/crossings.rst). Nodesets
on the detector's settled nodes did not help at ss_cold and held ff_hot at
1 mA in the fallback for more than 15 minutes. A 1 TOhm shunt on every node
(`.options rshunt=1e12`, as reg and startup already had) alone gave 62.7
degrees at ss_cold, 20 mA and 10 mOhm and 48.0 degrees at ff_hot, 1 mA and
100 mOhm, each in about a minute (`signoff sim signoff/litos.toml loop
--corner ss_cold --at iload=20e-3 --at esr=0.01` and the same at ff_hot),
on a copy of the tree with only that change. The loop, supply-rejection,
noise and load-step benches now carry the shunt and 1 ns steps.

Start-up operating point on the drawn core
------------------------------------------

`.ci/run` on a clean clone of commit 647090e: the startup bench stopped in
its operating point at tt and ss_cold ("Transient op failed, timestep too
small"), with the drawn core extracted and the new VIN-ok detector, while
ff_hot ran (1.2002 V). The same 1 TOhm node shunt as in reg and sequences
fixed it: `signoff sim signoff/litos.toml startup --corner tt,ss_cold
--samples 0` gave 1.2002 V, code 01111 and 32.8 to 43.6 us at both corners,
without a failed operating point.

Bias-absent detector that never let vin_ok rise
-----------------------------------------------

A first cure for IBIAS lost in regulation put a weak pull-up (two 0.3/10 um
PMOS gated at vss) against a 2/1 um NMOS sink from nbias, and let the node
empty the VIN-ok filter. The block deck bias_tb.sp gave no rise of vin_ok at
any corner, because the pull-up carried more than the sink's 0.5 uA with
IBIAS present. It was removed, and the case stays open in signoff/pending.

Drawn core at ff_hot and at the first-stage pole
------------------------------------------------

`.ci/run` on a clean clone of commit 647090e, with the core extracted: reg
at ff_hot ended every seed 3 to 4 codes from the best one (residual 1.7 to
2.5 mV, output error at most 0.40%), where the schematic ends one code off;
and the first-stage pole at ss_cold and 20 mA fell to 5.2 to 5.3 times the
crossover, where the schematic gave 8.15. The ff_hot miss was the bench (next
section); the pole ratio stays open after three attempts (the section after).

Search offset read during the start-up overshoot
------------------------------------------------

At ff_hot and 1 mA the output overshoots to about 1.23 V at 40 us, and the
overshoot drains only through the 1.2 kOhm load, about 1 mV/us, while the
gate slews back at about 33 mV/us. The reg bench read the found code's
offset at 75 to 80 us, still on that tail: -2.4 mV, where the same code
settled gives +0.13 mV, and code_miss counted 3 to 4. The logic was right;
the reading was early. The bench now keeps VIN at the corner's value until
120 us, reads the offset from 115 to 120 us and prints offset_settle_mv
(the change between 105-110 and 115-120 us). `signoff sim
signoff/litos.toml reg --corner ff_hot` on commit 7201d33: code 01111,
code_miss 0, offset_settle_mv 0.02. `signoff run signoff/litos.toml` on the
same commit met search_code_miss (at most 1) on every seed at every corner.

Held codes stepped in one run
-----------------------------

To save run time, the held-code part of reg stepped mid-scale, the code
below and the two neighbours every 20 us within one power-up. Each step
kicked the output by millivolts, which at 1 mA had not drained after
20 us: offset_upper read -4.55 mV at tt against -0.39 mV from its own
power-up. Each held code keeps its own power-up.

Operating points that fall back to a transient
----------------------------------------------

With the up-shifters' VLOGIC-absent detectors, the DC operating point of the
closed loop fails in gmin and source stepping: the detectors' long stacks
carry no current and their middle nodes float. Nodesets on those nodes, or a
1 GOhm node shunt, let it converge, but the nodesets named nets inside the
drawn cells and the 1 GOhm shunt loads high-impedance nodes, so neither was
kept. The loop, supply-rejection, noise and load-step benches keep
ngspice's transient fallback. In 1 ns steps it took more than 15 minutes a
run on the drawn core and brought `.ci/run` on commit 5f35f47 to 117
minutes; in 10 ns steps over 200 us it took about two minutes at 1 mA,
twice a run (the AC analysis computes its operating point again). In steps
of at most 100 ns the same fallback at ss_cold and 1 mA took 28 s against
117 s and gave the same operating point to ten digits (vout, gate, out2,
load_a), and a whole loop run at 1 mA takes under a minute. op_ok is 1 at
every point of `signoff run signoff/litos.toml` on a clean clone of commit
18d46f1.

First-stage pole ratio on the drawn core (three attempts, not met)
------------------------------------------------------------------

Row first_stage_pole_ratio asks the first-stage pole at load_a to lie at
least 8 times above the 20 mA crossover. With the core drawn it gave 5.32
and 5.18 at ss_cold and 20 mA (10 and 100 mOhm). Three attempts, each with
`signoff sim signoff/litos.toml loop --corner ss_cold --at iload=20e-3`:

1. Free tracks beside load_a and load_b in the amplifier's row order
   (layout/litos_amp.py): the extracted in-cell wire on load_a fell from
   38 to 28 fF and on load_b from 65 to 52 fF; the ratio rose to 5.73.
2. With (1), the top-level route between the side-by-side drawn cells
   estimated again from its length, about 100 um, 10 fF on each of load_a
   and load_b in place of 40 fF: 6.89, with 64.9 degrees of phase margin.
   Kept.
3. With (2), a weaker second-stage driver (0.5/2 um) to lower its gate
   capacitance on load_a: the crossover rose from 424 to 486 kHz and the
   ratio fell to 6.36. Reverted.

What is left on load_a is mostly the Metal3 track's perimeter (about
0.066 fF/um) and the pair's drains. A higher ratio asks a larger tail
current or a shorter pair, which R17 and R23 sized against offset and
matching. The row stays open in signoff/pending with its best figure.

VIN-ok bench operating point on one seed
----------------------------------------

`signoff run signoff/litos.toml` on commit 7201d33: vinok at ss_cold,
sample 1 stopped with "Transient op failed" at VIN 2.0 V. The bench now
starts VIN from 0 V with a 1 TOhm node shunt, as reg does, and reaches
2.0 V in 5 us before its ramp. Four ramp rows whose deck sets VIN itself
were refused for not using the corner's supply; they now say why.

Faults that reran every seed
----------------------------

A fault reruns the whole row that it names. comparator_node named
search_code_miss, which runs reg on 10 seeds at three corners (33 runs),
and rz_width named phase_margin (18 loop runs); with spec they took 55 of
the 117 minutes of `.ci/run` on commit 5f35f47. Each fault now names a row
on the nominal device at every corner that the same runs of spec already
judge (search_code_miss_nominal, and phase_margin_light at 1 mA and
10 mOhm, where the halved Rz gave 25 to 44 degrees), so a fault costs three
runs. With the faster fallback above, `signoff run signoff/litos.toml` on a
clean clone of commit 18d46f1 took 998 s, its faults 95 s, and both faults
were caught.

Start-up at the ff_cold crossing with supply resistance
-------------------------------------------------------

`make crossings` on commit 800d2bf: the startup bench at ff_cold (ff,
-40 C, 3.6 V, best-case passives), 1 mA and 3 Ohm stopped with "Transient
op failed, timestep too small". The bench began from an operating point
with VIN already up, which the detectors' idle stacks make fragile. It now
ramps VIN from 0 V in 1 us and enables at 20 us; the same crossing then gave
1.2002 V, 40.2 us from enable to 1% and ready rising once (doc/crossings.rst).

Model bench: pass-gate search at ss_cold
----------------------------------------

The first model bench set the pass gate for each load current (1, 4.5 and
20 mA) by a Newton loop on litos_pass alone. At ss_cold it diverged (gate
at -3498 V), and the bench stopped with a non-zero exit, as it must. The
bench now sweeps the gate in DC, interpolates the gate for each current and
checks the current within 0.1%; `signoff sim signoff/litos.toml model
--corner ss_cold,ff_hot` on the model branch then gave 1.70 and 0.64
degrees between the model's and the transistors' margins.

Flow in parallel make
---------------------

The stock flow's makefile, run with `make -j 2`, stopped with "No rule to
make target ... 2_1_floorplan.sdc", because a later rule wants the file
before the floorplan writes it. flow/run.py runs make with one job and
gives OpenROAD two threads (NUM_CORES=2); the whole flow then takes about a
minute.

Model bench: DAC code set on one line
-------------------------------------

The model bench's DAC deck set the five code bits in one `alterparam`
line. ngspice takes only the first assignment of such a line, so the run
meant for code 11111 ran code 00001, and the trim current per code came out
31 times too small (9.84 nA at tt). The phase margins did not depend on
it, but the model's search over input offset then had a trim step of
0.020 mV. The deck now sets one bit a line: 257.8 nA, a step of 0.527 mV at
tt (`signoff sim signoff/litos.toml model --corner tt,ss_cold,ff_hot` on
commit af26754, margins unchanged at 0.64 to 1.70 degrees from the
transistors').

Slips in the project's own scripts
----------------------------------

Three slips of this round stopped a run rather than hid a figure. The
first-stage pole row carried an `out_of_reach` list of sentences, which
signoff reads as file names ("there is no file 1: ..."), in `signoff run`
on commit 18d46f1; the key is for the locked limits only, so it was taken
out and the attempts stay in doc/attempts/ and signoff/pending. The reg
bench's skip of held codes first read `lower` and `upper` as vectors after a
later transient had made another plot current ("vector upper is not
available"); it now tests the control variables `$lower` and `$upper`.
`make plots` expected one start-up run at 1 mA, but the supply-resistance
rows add a second; it now takes the run with the fewest settings.

Current limit set by the reference sink's drain voltage
-------------------------------------------------------

The first limiter drew its reference current with a 4/1 um NMOS mirrored
from the 20/1 um bias diode, for 1 uA through 100 kOhm. `signoff sim
signoff/litos.toml limit --corner tt,ss_cold,ff_hot --schematic` gave a limit
of 57.6 to 61.8 mA, with the gate at 0.09 V at ss_cold, so the pass device
and not the limiter set it there. The sink sits about 2.4 V above the diode's
drain and ran near 1.3 uA. The trip string was cut to three units, which gave
43.9 to 46.5 mA.

Comparator offset spreads the limit over the seeds
--------------------------------------------------

With 10/4 um comparator devices and 4/1 um sinks, ten seeds a corner of the
same bench (`--samples 10`) spread the limit from 41.7 to 58.4 mA at tt. The
trip less the sense node at the limit ran from -6.5 to 11.4 mV, so the
comparator's offset, at about 1.2 mA a millivolt, was the cause. Sinks of
8/4 um halved the offset but left a spread over the corners (44 mA at
ss_cold, 50 mA at ff_hot), because a 4 um sink does not track the 1 um
bias diode over process and temperature. The comparator devices are now
20/8 um, and each sink is four in series of two 8/1 um devices, so it keeps
the diode's length. The trip string was set for the centre: 41.9 to 47.9 mA
at ss_cold, 44.6 to 50.6 mA at tt and 46.8 to 52.4 mA at ff_hot over the
seeds, against 40 to 55 mA.

Limit loop rang at a short's onset
----------------------------------

With the pin shorted, the supply current after the onset rang at about
4.5 MHz for a microsecond (`signoff sim signoff/litos.toml short --corner tt
--schematic`). The limit bench's two-injection loop gain gave 20 degrees of
margin at a 4 MHz crossover, with the gate's pole of Rz and the gate
capacitance just below it. A 5 kOhm source resistor on the pull-up cut the
loop gain (36 to 58 degrees), and the comparator's capacitor went from 150 to
600 fF, which put the crossover at 0.6 to 1 MHz and the margin at 57 to 71
degrees. The short's peak rose from 75 to 77 mA at tt, against 100 mA.

Soft start that never reset at ss_cold
--------------------------------------

A PMOS switch first tied the ramp capacitor to the replica's gate while run
was low. At ss_cold the replica's gate sits near 0.5 V, which a PMOS with its
gate at 0 V cannot pass, so the ramp stayed at its last level and start-up
ran on the current limit alone (9.1 mV of overshoot, 47 mA of inrush). An
NMOS switch driven by runb passes that level at every corner.

Overshoot at ff_hot with the limit alone
----------------------------------------

Start-up on the current limit alone charged the output at the limit to the
end of the ramp. `signoff sim signoff/litos.toml startup --corner
tt,ss_cold,ff_hot --schematic` gave 12.96 mV of overshoot at ff_hot and 1 mA,
against 12 mV, because the amplifier and its slew-rate enhancer need about
0.28 us to lift the gate from the limit. A ramp of the limit's trip would not
have helped, since the ramp ends near the full limit either way. The soft
start now injects a falling current into fb, so the loop tracks a ramp and
the end of start-up approaches 1.2 V at its own pace: at most 10.4 mV at
ff_hot with a 20 mA current sink, 8.9 mV with 1 mA in a resistor.

Operating points lost with the limiter and soft start in place
--------------------------------------------------------------

With both new circuits in the core, the loop bench's operating point failed
at tt, 4.5 mA and 100 mOhm, and at tt, 20 mA and 10 mOhm. The second was the
comparator-mode transient with code 11111 (trouble at vout on its first time
point). Either circuit alone converged. The replica node of the soft start
floated while run was high, and a PMOS now parks it on VIN. A supply ramp in
the transient operating point settled on a wrong branch (no crossover at any
point), and was dropped. The small-signal benches now shunt every node with
10 GOhm and 1 fF (`rshunt`, `cshunt`), which moves fb by under 0.1 uV, and the
loop bench's 18 points converge at all three corners.

Bench slips of the protection benches
-------------------------------------

- A current-sink load written as `{sink > 0.5 ? iload : 0}*v(...)/...` in a
  B source took the whole product as the ternary's false branch, so the sink
  drew 20 mA at any voltage and the operating point settled with vout at
  -13 V. The current now comes from a parameter of its own.
- A switch that opened in 100 ns under the bondwire's 48 mA stopped the
  short bench's transient on the release edge. The short is a conductance
  that ramps.
- A control-section reference `$forward_plot.forward` read as one variable
  name; it is written `{$forward_plot}.forward`.

Ground-current budget: bias diode above IBIAS
---------------------------------------------

The ground-current budget showed 6.12 uA in the PMOS bias diode's NMOS
(xmnp) against 5.00 uA in the IBIAS diode (xmnd), so the amplifier's tail
runs at 96.8 uA (92.9 through the mirror, 3.9 through the DAC units) and
the second stage at 3.1 uA, 21% and 25% above the 80 and 2.5 uA of the
netlist's comments (`make budget` on commit 033a28f, tt, 1 mA). The two NMOS are the
same size but not at the same drain voltage. xmnd's drain is its gate at
0.65 V, and xmnp's drain is pbias at 2.19 V (a DC operating point of
litos_bias alone at tt with 5 uA into IBIAS), and at 1 um of length the
difference shows as channel-length modulation. The ground current still
meets its limit (129.1 uA against 150 uA at tt), and every figure documented
then was taken with these currents, so this branch changes nothing in the
design. A cascode on xmnp, or a drain voltage matched to xmnd's, would
bring the tail to 80 uA and save about 20 uA. Because gm1, the first-stage
pole and the trim step would move with it, the loop, reg and model benches
would have to be run again. The model bench also gives the model a fixed
tail of 80 uA, which sets only its first stage's largest output current.

Power good
----------

The entries below were met while litos_pgood was built. Its block bench is
`signoff sim signoff/litos.toml pgood`, whose deck holds no drawn cell.

Comparator lag on the threshold ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator had its pair wells on VIN, a second-stage NMOS of
2/16 um at da and 0.74 uA of tail. On a 2 mV/us ramp at tt the block bench
read the falling threshold at 92.62% and the rising one at 96.39%, so 3.77%
of hysteresis against 1.99% from the string. da rested at the tail, 1.86 V,
and had to fall about 1 V across 32 um2 of gate with a current that grows
with the overdrive, so the trip lagged the ramp by 13 mV at the compared
node. The pair now sits in its own well, which lowers the tail and the top
of da, the second-stage NMOS is 0.5/4 um at the same W/L, the tail is about
1.4 uA, and the ramp is 1 mV/us. The same bench then read 93.60% and 95.84%
at tt, and 93.71% and 95.74% on a ramp ten times slower.

Timestep too small at the change of tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 30 seeds at each corner, two of 90 runs of the block bench stopped
with 'timestep too small', ss_cold sample 8 on node ref and tt sample 30 on
a string node, both as the filter's inverters switched the taps. The sense
node had only the pair's gate and the switches on it, so the switches' edges
reached the string and ref directly. 73 fF of cap_cmim on sense and 2 um of
length in the second inverter let all 90 runs finish (`signoff sim
signoff/litos.toml pgood --corner ss_cold,tt,ff_hot --samples 30 -j 2`).
Either change alone also let both failing runs finish, so this is a margin
against the solver and not a proof; a later change of the netlist moves
every seed's draw.

PGOOD at half of VLOGIC while VLOGIC rises
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VIN up and VLOGIC rising from 40 to 50 us, the output inverter left
PGOOD at about 58% of VLOGIC while VLOGIC was below one threshold, 0.21 V at
its peak (sequences_order at tt, row pgood_vlogic_ramp). vin_ok from
litos_bias does the same at that point, although a 73 fF capacitor carries
its reader node up with VLOGIC. An NMOS from PGOOD to ground, gated from the
VIN side while PGOOD is low, now holds it at 1.3 uV there.

Loop bench operating point with a capacitor on the reader
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block first also carried a 7 by 7 um cap_cmim from its VLOGIC reader
node to VLOGIC, as litos_bias does. The loop bench then stopped at tt,
1 mA and 10 mOhm before its first comparator-mode transient: gmin and
source stepping failed, as they always do there, and the transient
operating point that follows ended in NaN ("trouble with node ibias").
Its twelve comparator-mode starts (three corners, 1 and 20 mA, codes 0 and
31) failed three times at tt with the capacitor and none without it, on
scratch copies of the run deck. The pull-down from the VIN side had already
taken over the capacitor's job, so the capacitor was removed, and the loop
bench then gave every row at tt (`signoff sim signoff/litos.toml loop
--corner tt -j 2`). Removing either of two other capacitors of the block
also cleared those three starts, so the cause lies in the solver rather than
in one device.

Loop margin at light load
-------------------------

Phase margin near its limit at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core extracted, the loop bench gave 46.5 degrees at ff_hot, 1 mA
and 10 mOhm (`signoff sim signoff/litos.toml loop --corner ff_hot -j 2`).
At 1 mA the crossover there is only 54.7 kHz, and nine squares of Cc put
the zero near 50 kHz with ff_hot's passives, so the zero gave back less than
50 degrees of lead. A drawn pass device does not explain it, because its
parasitics cost under half a degree. Cc is now fourteen squares (118 pF).
This lowers the zero to 32.5 kHz at ff_hot without moving the mid-band
crossover, and the least margin over the grid rises to 55.8 degrees
(`signoff sim signoff/litos.toml loop --corner tt,ss_cold,ff_hot -j 2 --out
build/loop` on commit 00a4b10). At ff_hot and 1 mA, the point that decides,
`python3 -m litos.sweep cc --workers 2` on the same commit gives 44.1
degrees with eight squares, 48.7 with ten, 52.6 with twelve and 63.2 with
twenty. Twelve would leave too little room for the blocks still to come on
the gate.

Rz was kept, and `python3 -m litos.sweep rz --workers 2` on commit 00a4b10
still finds the drawn value the best of its seven. A lower Rz raises the
first-stage pole ratio, but the ratio
between crossover and zero falls as the square of Rz, so Cc must then grow
much more: rzl at 323.2 um with 16 and 18 squares gave 51.8 and 54.3
degrees and a first-stage pole ratio of 7.9 at ss_cold. These trials reran
with ngspice the loop decks that `signoff sim signoff/litos.toml loop
--corner CORNER -j 2` wrote on commit c6ed9a6, with only litos_pass edited
in their netlist.

The larger Cc slows the loop below the zero. At ff_hot the undershoot on
the 1 to 20 mA step grows from 25.3 to 31.5 mV and the supply rejection at
1 kHz falls from 64.8 to 60.9 dB, while the start-up overshoot at 1 mA falls
from 30.8 to 23.0 mV (`signoff sim signoff/litos.toml loadstep`, `psrr` and
`startup --at iload=1e-3`, at ff_hot, on commits c6ed9a6 and 00a4b10).

Sizing script behind the drawn Rz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the amplifier was resized, the zero-ratio rule of `make size` (zero a
factor 3 below the 1 mA crossover at tt, in table terms) gave rzl=440.3u
against the drawn 386.6 um, so the script no longer wrote the drawn Rz. The
tables put the 1 mA crossover about a third above the loop bench. The
script now takes Cc from the fourteen squares and a ratio of 3.6, and
writes 386.8 um, which the benches above use. A test holds its square count
equal to the netlist.

Sweeps without the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make sweep P=rz` had stopped working once the core was drawn. Its copies
held spice/, benches/, signoff/ and rtl/ only, so signoff found no
build/gds/litos_erramp.gds and then no build/model/litos.osdi, and every row
came out not measured. The copies now take build/gds and build/model, and
the target builds the GDS first.

Comparator-mode operating point in the Cc sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 -m litos.sweep cc --workers 2` stopped at sixteen squares, ss_cold,
1 mA and 100 mOhm. The loop bench's comparator-mode transient at code 0
failed its operating point ("timestep too small", trouble with node ibias),
so polarity_ok had no value. The plain operating point fails gmin and source
stepping at that point with fourteen squares as well, and only the transient
fallback found it there. Each cap_cmim adds an internal node, which is
enough to move the fallback. A hint of 0.6 V on ibias and nbias (0.74 V at
ss_cold) lets the same deck finish with polarity_ok at 1, and the loop
bench gives the same figures as before at the 18 points of the grid.

Rz-Cg pole not found at large Rz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench with the Rz-Cg pole searched the gate admittance for
its 45 degree point from the crossover upward. In the Rz sweep, three times
the drawn Rz brought the 20 mA crossover at ss_cold to within a tenth of
the pole, the admittance had already passed 45 degrees at the crossover,
the search found nothing, and the run gave no value, so the sweep stopped.
The search now starts from the least phase of the admittance between the
zero and 100 MHz, so the pole is found wherever the plateau exists. The
same point then reads 888 kHz against a crossover of 828 kHz
(`python3 -m litos.sweep rz --workers 2` on commit 00a4b10), and a pole
below the crossover would read as a ratio under 1.

Benches that read the output before the soft start had ended
------------------------------------------------------------

Run P (`.ci/run` on a clean clone of commit e499d0b) failed four
power-sequence rows (vin_dip_clock_stopped, reenable, ref_late,
vlogic_late, 0.92 to 1.17 V) and the drift rows (1.28% at ss_cold, 2.04% on
a seed). The sequence benches read the output a fixed time after each
event, set for the old start-up of about 40 us, and the soft start's ramp
now takes about 60 us more. Their events and windows were moved later, and
every sequence row is met at every corner (`signoff sim signoff/litos.toml
sequences_dip sequences_order --corner tt,ss_cold,ff_hot -j 5` on the design
of commit e499d0b). The drift
bench read the 20 mA output 25 us after the load step. At ss, 125 C and
2.7 V the gate falls slowly after the step (next note), and the output was
still 15 mV low there. The bench now reads it 55 us after the step.

Slow gate fall at ss and 125 C
------------------------------

At ss, 125 C and 2.7 V, a crossing that the locked corners do not cover,
`signoff sim benches/crossings.toml loadstep --corner ss_hot` gave 95 mV of
undershoot on the 1 to 20 mA step with fourteen squares of Cc, and 72 mV
on a copy with nine. The amplifier's driver pulls the gate down through Cc
at a few microamps there, so the gate needs some 25 us to fall from its
1 mA to its 20 mA level. The slew-rate enhancer only lifts the gate. A
pull-down for the gate's fall was added to the drawn amplifier (next notes).

Gate pull-down that tripped late at ss and 125 C
------------------------------------------------

The first pull-down for the gate's fall had its detector replica as two
0.3/10 um NMOS in series on load_a, a fifteenth of the driver, against the
0.6 uA pull-up from pbias. It fired only once the driver carried about four
times its load. At ss, 125 C and 2.7 V the first stage lifts load_a from
1.09 V to no more than 1.6 V, where the driver sinks 8.4 uA against its 2.3
uA at balance, so the detector fired 3 us after the step. The undershoot was
57 mV with a 20 uA sink and 62 mV with 40 uA, which then pulled the gate to
0.13 V. These figures are from ngspice on the ss_hot deck of `signoff sim
signoff/litos.toml loadstep --corner ss_hot --schematic`, with the
amplifier's subcircuit swapped and the PMOS bias diode's sink at 16.3 um, the
size the bias correction brings. A single 0.3/10 um replica, about an
eighth of the driver, then tripped near twice the driver's load current.

Gate chatter with a 20 uA pull-down
-----------------------------------

With the early detector and a 20 uA sink, the same deck gave 5.5 mV of
undershoot, but the gate swung between 0.55 and 1.7 V for about 3 us after
the step. The pull-down's current steps the gate through Rz (about 1 V at
20 uA) before Cc moves, so each trip overshot the 20 mA level and released
the detector. With 10 uA the gate fell once on that step, and the undershoot
was 8.2 mV there. The pull-down's inverter also shared the starved node of
the pull-up enhancer at first, which lifted the pull-down's gate to 0.36 V
while the pull-up acted, and was given its own nbias sink.

VIN-ok hysteresis grown by the comparator's output wiring
----------------------------------------------------------

The first drawing of litos_bias (commit d3bc8a6) raised the VIN-ok
hysteresis on the 3 mV/us ramp from 175 to 183 mV with the block from its
netlist (run Q in the README) to 198.2 to 207.7 mV, over the 200 mV limit at
every corner (`signoff sim signoff/litos.toml vinok --corner
tt,ss_cold,ff_hot`). Comparator A's output da and its mirror node loada
carry a quarter of a microamp each, and the drawing gave them 54.4 and 50.2
fF of wiring against a few fF of gates, so the comparator's output lagged
its input by some microseconds at each trip. A second drawing that only
reordered the rows left 198.6 mV on the nominal tt device, with 45.0 and
38.5 fF on the two nodes. On that deck, deleting the extracted capacitors of
da alone brought the figure to 180.1 mV and those of loada alone to 189.4
mV, while no other single net moved it by more than 2.5 mV. The comparator's
NMOS and PMOS halves now sit at the spine end of two neighbouring rows, and
its spines come last with free slots between them. da carries 18.5 fF and
loada 20.5 fF, and the same command gives 185.8 to 195.6 mV over the ten
seeds and the nominal device.

Current limit spread on new mismatch draws
------------------------------------------

Run R (`.ci/run` on a clean clone of commit e7e1a21, the first whole run
with six blocks extracted) failed current_limit: 55.1 mA at tt and 56.7 mA
at ff_hot on seed 10, against at most 55 mA. The nominal devices gave the
same limits as before (48.12 and 50.00 mA), but the extracted blocks carry
other device instances, so every seed drew new mismatch, and over the 33
devices the limit had a sigma of 2.8 mA, so the window of 40 to 55 mA held
only about 2.5 sigma. The comparator's input-referred error at the limit
had a sigma of 2.0 mV, and 1 mV moves the limit by about 1.2 mA. Its sinks,
64 um2 a side at 1 uA in weak inversion, were the largest part of it. They
are now four in series of eight 8/1 um fingers at about 4 uA, the trip
string is two in series of two 24 kOhm units for the same drop, and the
comparator's capacitor is four times larger so the limit loop keeps its
crossover. `signoff sim signoff/litos.toml limit --corner tt,ss_cold,ff_hot`
then gave 42.0 to 50.0 mA with a sigma of 1.1 mA, the comparator's error a
sigma of 0.9 mV, and a limit loop margin of 70.0 to 81.7 degrees. The
ground current rises by about 6 uA.

Drift bench stopped on one seed
-------------------------------

In run R the drift bench at ss_cold, seed 3, stopped with a too-small time
step at 56 us, 5 us after the 20 mA step at 125 C, so
accuracy_drift_mismatch had no value there. With the shunt of the loop
benches (10 GOhm and 1 fF on every node) the same deck ran through and gave
0.145%. The drift bench now uses it.

Bias cascode lowered the first-stage pole
-----------------------------------------

A cascode on the pbias branch (xmnc, with its gate on IBIAS and a matched
diode, xmnk, stacked on the IBIAS diode) holds xmnp's drain at xmnd's, so
the PMOS bias diode carries 5.00 uA for the 5 uA of IBIAS from 2.7 to
3.6 V at every corner, against 5.55 to 6.68 uA before (DC operating points
of litos_bias with a 4/2 um mirror device, tt, ss_cold, ss_hot and ff_hot at
2.7 and 3.6 V, ff also at -40 C). With the tail at its sized 80 uA, the
first-stage pole at ss_cold and 20 mA fell from 2.87 to 2.60 MHz while the
crossover fell only from 382 to 363 kHz, and the pole ratio fell from 7.52
and 7.34 to 7.18 and 7.03 (`signoff sim signoff/litos.toml loop --corner
ss_cold,ss_hot --at iload=20e-3`, blocks extracted), below its best recorded
figure. At ss_hot it fell from 16.0 to 14.3. The amplifier's NMOS mirror is
now 12/3 um in place of 16/4 um, at the same W/L and so the same gm. Its
shorter length raises the conductance at load_a, which lifts the pole and
lowers the first stage's gain, so the crossover falls as well. The same run
then gives a pole of 2.89 MHz, a crossover of 337 and 344 kHz and a ratio of
8.57 and 8.41, with 70.6 and 81.5 degrees of phase margin. The mirror's
area falls from 64 to 36 um2, so its share of the offset before trim rises
by a third.

Output above its band when IBIAS is lost on the soft-start ramp
---------------------------------------------------------------

The soft start's ramp current is a pbias mirror, so the bias cascode lowered
it by 12% at ss_cold (2.7 V) and by about 20% at 3.3 and 3.6 V. The ramp
capacitor was first scaled for 3.3 V, from 12 to 9.8 pF, and the ramp at
ss_cold then ran about 6 us faster (enable to within 1% in 74.8 us at 1 mA,
`signoff sim signoff/litos.toml startup --corner tt,ss_cold --at
iload=1e-3 --samples 0` on commit d321f45). bias_loss_vout missed at
ss_cold: 1.2138 V against at most 1.212 V (`signoff sim signoff/litos.toml
bias_loss`). The bench removes IBIAS at 80 us, when the output is still on
the ramp, and the gate stays where it was until vin_ok falls 3.5 us later,
so the pass device keeps charging the output at the ramp's rate. The output
was 1.158 V at the loss against 1.103 V on commit 4396d9c, and it rose by
56 mV before the gate was held. The capacitor is now 10.5 pF, sized for the
ramp current at 2.7 V, which gives 1.106 V at the loss and a peak of
1.179 V (1.174 V on commit 4396d9c). The ramp at 3.3 and 3.6 V is then a
few microseconds longer than before.


Reg bench read the trim at ss_hot before the loop had settled
-------------------------------------------------------------

With the ss_hot corner added, `signoff sim signoff/litos.toml reg --corner
ss_cold,ss_hot --samples 2 -j 2` on commit 4396d9c missed
search_code_miss (4 on the nominal device, 5 and 6 on the two seeds) and
offset_residual (2.9 to 3.8 mV) at ss_hot, while ss_cold gave 0 and 1 and at
most 0.21 mV. The bench read the found code's offset from 115 to 120 us. At
ss and 125 C the output first reaches 1.188 V some 111 us after enable,
overshoots by 6 mV and rings at 1 mA for about 40 us more, so the read fell
on the overshoot (offset_settle_mv 2.3 mV). The held-code power-ups read
from 65 to 70 us, on the soft start's ramp at that corner. The bench now
reads the found code 170 us after enable and after each line step waits
40 us at 1 mA. The held codes are stepped in the same run at 20 mA, 25 us
each, and the bench prints how far each held read moved over its last 10 us
(held_settle_mv).

Drift bench read the held start-up's ramp
-----------------------------------------

The drift bench powered up with the found code held and read the 1 mA
output from 45 to 50 us, then stepped the load to 20 mA at 50 us. With run
held high from the start, the output at ss and 125 C reaches 1.2 V near
40 us, rings by 5 mV and settles only near 75 us, so the 1 mA read fell on
the ringing and the 20 mA step came before the output had settled. The bench now steps the load at 120 us and reads 1 mA
from 115 to 120 us and 20 mA from 170 to 175 us, and prints how far each read
moved against the 5 us before it (settle_mv).

Sequence, short and bias-loss benches read the ss_hot start-up
--------------------------------------------------------------

`signoff sim signoff/litos.toml sequences sequences_dip sequences_order
--corner ss_hot --samples 0` on the benches of commit 4396d9c missed
en_tied_high_ramp (1.143 V), vin_dip_clock_stopped (1.094 V) and reenable
(1.103 V), and met ref_late with 1.192 V. The output at ss and 125 C is
within 1% some 110 us after enable and settled some 30 us later. After a
dip or a re-enable the soft start first lets the charged output fall through
the 1 mA load, at about 1 mV/us, and the output is back within 1% only some
125 us after the event. The benches read the output at fixed times set for
the other corners. The short bench began its short at 120 us, 100 us after
enable, and the bias-loss bench removed IBIAS at 80 us, both while the soft
start was still running at that corner. Every event and window was moved
past these times with at least 10 us of margin at ss_hot, and the same
command then met every sequence row (1.2000 to 1.2003 V).

The startup bench read the ground current from 148 us after enable, while
the output at ss_hot still rang at 1 mA, and the capacitor's current added
some 18 uA: `signoff sim signoff/litos.toml startup --corner ss_hot
--samples 0 --at iload=1e-3` gave 143.0 uA there, and 125.2 uA with every
read moved 20 us later.

Release overshoot of the load step at ff_hot
--------------------------------------------

With the gate pull-down and the bias cascode merged, the 20 to 1 mA release
of the load step overshot by 15.7 mV at ff_hot and 12.5 mV at ss_hot
against the project's 12 mV (`signoff sim signoff/litos.toml loadstep
--corner tt,ss_cold,ss_hot,ff_hot` on commit f3c4264), and by 10.7 and
9.3 mV on the schematic. On the extracted ff_hot deck the gate rose only on
the second stage's 2.5 uA load through Cc until load_a had fallen from
1.0 V to 0.41 V, where the enhancer's detector (2/1 um, some thirty times
its pull-up at balance) let go, about 1.4 us after the release began. A
bounded pull-up now mirrors the pull-down: a replica of the driver, 1/4 um
against a 1.25 uA pull-up from pbias, trips once the driver's current has
halved and turns on 10 uA from pbias into the gate, which steps the gate up
by about 0.5 V through Rz while the enhancer still took the large swings.
A first replica of half that size against 0.6 uA tripped too slowly on its
own node (12.4 mV at ff_hot). The second, 1/4 um, gave 5.0 to 10.8 mV over
the four corners, but its gate and wiring on load_a lowered the first-stage
pole at ss_cold and 20 mA from 7.45 to 6.47 times the crossover (7.45 with
the pull-down alone, 8.41 with neither). Every detector on load_a now has
the least gate area for its ratio: the rise replica 0.5/2 um, the
pull-down's 0.3/5 um against 1.25 uA, the enhancer's 1/0.5 um. The
release overshot by 11.1 mV at ff_hot and 8.6 mV at ss_hot, and the pole
ratio was 7.64 (`signoff sim signoff/litos.toml loadstep --corner
ff_hot,ss_hot` and `loop --corner ss_cold --at iload=20e-3` on commit
f21aa74, extracted). Both bounded paths were then taken out again (next
notes).

Current limit set by the pass device's drive at ss_hot
------------------------------------------------------

At ss, 125 C and 2.7 V the output falls by 2% before the limiter's
comparator trips, so the pass device's own drive and not the limiter sets
the limit there, and current_limit_by_limiter (at least 0.2 V) misses at
that corner. `signoff sim signoff/litos.toml limit --corner ss_hot
--samples 0` gave 44.8 mA with the gate at 0.156 V and the sense node
7.9 mV short of the trip on commit 4396d9c, and 47.3 mA with the gate at
0.072 V and 2.3 mV short on commit f3c4264, whose gate pull-down adds its
10 uA to the driver's pull on the gate. The limit itself, 47.3 mA, lies in its window. One
attempt: 60 pass fingers with the trip string scaled by 55/60 held the gate
at 0.27 V at the limit (46.9 mA), but raised the 20 mA crossover at ss_cold
so that the first-stage pole fell to 7.05 times it (8.41 before). The row
stays open at ss_hot until the pass device is drawn and its fingers, the
second stage and the first-stage pole are settled together.

Bounded gate paths that chattered
---------------------------------

With both bounded paths in the amplifier (commit 83b6dc7), the whole CI run
on a clean clone had finished 78 of the regulator's runs after 48 minutes,
where about 290 were due, and was stopped. The reg bench at ss_hot took
12289 time points and 181 s of CPU against 5721 points and 77 s for the
same deck without the paths. On the reg deck at tt the pull-down switched 76
times and the pull-up 31 times, in bursts with a period of about 1.4 us
that lasted 10 to 15 us after every line step, the load step and the soft
start's ramp. Each trip steps the gate by 0.5 V through Rz before Cc moves,
the loop answers within a microsecond, the detector lets go and the gate
steps back, so the paths run as a relaxation oscillator while the error
stays near either threshold. A linear regulator must not switch its pass
gate in bursts, and the run time of every bench with a step doubled, so
both paths were taken out (litos_erramp as on commit 3788544). The gate's
fall needs a path whose current grows smoothly with the error beyond a
dead band, bounded below the limiter's reach, and the 1 to 20 mA undershoot
at ss_hot stays open until it is built.

Slow gate fall at 2.7 V and 125 C with typical and fast transistors
--------------------------------------------------------------------

The 1 to 20 mA step undershot by 78.65 mV at tt and 67.99 mV at ff_hot with
2.7 V and 125 C (`signoff sim signoff/litos.toml loadstep --corner tt,ff_hot
--at vdd=2.7 --at temp=125` on commit d8c563d), and by 90.7 mV at ss_hot.
The gate fell on the second stage's driver alone. Its gate, load_a, can rise
no higher than the input pair's tail, which sits lowest at low VIN because
the pair's wells are on VIN: at ss_hot load_a rose from 1.12 V only to
1.64 V, and the gate took some 20 us to fall through Cc. A plain driver
cannot do better there, so the amplifier now has a clamp on each side of
load_a's balance, mirrored onto out2 (datasheet, section Electrical
characteristics).

The attempts below ran in ngspice on the load-step decks of `signoff sim
signoff/litos.toml loadstep --corner tt,ss_hot,ff_hot --at vdd=2.7,3.6 --at
temp=-40,125` on commit d8c563d, with litos_erramp's extraction swapped for
each netlist, and are read at 2.7 V and 125 C with ss, tt and ff
transistors.

1. A fall clamp alone: a PMOS from load_a, its gate a PMOS drop below the
   tail, into an NMOS mirror onto out2. A 1:1 mirror gave 60.7, 55.5 and
   50.6 mV, and 1:4 gave 22 to 23 mV. In both, the slew-rate enhancer,
   which switches the gate to VIN through an inverter, fired again and again
   after the release (7 to 11 turns of the gate by more than 50 mV, against
   3 without the clamp): it let go before Cc had charged, the gate fell back
   below its 1 mA level and the output rose again.
2. The enhancer replaced by a rise clamp, an NMOS from load_a with its gate
   on load_b, into a PMOS mirror onto out2. Its dead band let the release
   overshoot by 33 to 39 mV with a 1:4 mirror and by 11.5 to 13.1 mV with
   1:32, against the project's 12 mV. The clamp's gate is now a replica of
   the second stage at balance lifted 0.2 V by a resistor: 7.8 to 9.2 mV,
   and the gate settles without bursts.
3. With the pull-down unbounded, the short's first peak rose from 76 to
   103 to 125 mA at tt and ff_hot (`signoff sim signoff/litos.toml short
   --schematic --samples 0 --corner tt,ff_hot` on copies), against the
   project's 100 mA, for every clamp size tried: the gate fell to 0.1 V
   within 100 ns of the short, and the limiter answers after about 1 us. A
   bound from nbias in the pull-down's source gave 82 to 88 mA at 10 uA, 90
   to 92 mA at 15 uA and 96 to 97 mA at 20 uA, with 26 to 28, 23 to 24 and
   21 to 22 mV of undershoot. The bound is 10 uA.
4. The clamps' diffusions on load_a, 10 and 20 um wide, lowered the
   first-stage pole ratio at ss_cold and 20 mA from 8.57 and 8.41 (10 and
   100 mOhm, the layout of commit d8c563d) to 8.23 and 8.09 (`signoff sim
   signoff/litos.toml loop --samples 0 --corner ss_cold --at
   iload=20e-3`). With the clamps 4 and 6 um wide, load_a on their shared
   diffusion and the mirror ratios raised to 16 and 64, it is 8.43 and 8.28.

The loop now follows the soft start's ramp to its end at ss_hot, where the
old amplifier lagged, caught up at the limit and crossed into the 1% band
with a step. Enable to within 1% at ss_hot went from 104.67 and 105.46 us
at 1 and 20 mA to 104.72 and 105.52 us, and into the 20 mA sink from 103.93
to 105.27 us (`signoff sim signoff/litos.toml startup --corner ss_hot
--samples 0` on both designs). The ramp capacitor is now 10.3 pF in place
of 10.5 pF: 102.50 and 103.28 us, and 103.03 us into the sink.

Reg and limit benches stopped at tt with the slew clamps
--------------------------------------------------------

`.ci/run` on a clean clone of commit 44d322c lost the reg bench at tt on the
nominal device and on seeds 2, 5 and 7, each with a too-small time step at
the moment the selector switched the held code (355 and 430 us), and the
limit bench on seed 9 at tt, whose sweep's first point failed in its
transient operating point on ibias. Without those values the planted
comparator fault could not be judged. The reg bench now takes steps of at
most 100 ns in place of 500 ns, and the limit bench has the bias diode's
nodeset of the loop bench. ngspice on the failed decks then completed them:
reg at tt with code_miss 0 on the nominal device and seed 2, and the limit
at 43.35 mA on seed 9.

The planted comparator fault and a divider fault unjudged on commit f0fae95
---------------------------------------------------------------------------

`.ci/run` on a clean clone of commit f0fae95 (run Y) ran every row of
litos, but two planted faults could not be judged. With the comparator
fault the search ends at code 31, and at ss_cold the reg bench stopped at
355.03 us with a too-small time step on ibias, 32 ns into the selector's
100 ns handover to code 16, where four trim bits turn at once. A 1 us
handover completed that deck (code_miss 17, a catch) but stopped the
nominal device and seeds 3 and 10 at tt at 380.4 us, in the turn from 16
to 15, where all five bits turn (`signoff sim signoff/litos.toml reg
--corner tt,ss_cold,ss_hot,ff_hot`). With each bit handed over 0.5 us
after the one above it, the same command stopped the nominal device at
ff_hot at 355.05 us, as bit 4 alone turned, and with gmin raised to 1e-11
siemens as well, seed 5 at tt at 406.53 us. A held code turns a bit with
the loop closed at 20 mA, which the search never does, since run is low
while the code changes: the first stage swings and the rise clamp takes
the gate to VIN within 100 ns (a copy of the ff_hot deck that saves the
nodes). The decks carry the logic's d_cosim instance, for which ngspice
cuts the truncation tolerance trtol from 7 to 1. With xtrtol=7, the usual
tolerance, the ff_hot and seed 5 decks completed with the figures of run Y
(error 0.0264% and code_miss 0 at ff_hot), but the whole command then
stopped seed 8 at tt at 355.057 us and the fault's deck at tt at 356.03
us. A copy of the seed 8 deck that saves the nodes stopped at the same
time with nothing in the core moved yet: the selector's output was at 0.39
V on its 100 ns ramp, where the kit buffer ahead of the up-shifter begins
to switch. Each bit now hands over 0.5 us after the one above it within 1
ns, so the buffer's input crosses its threshold at the breakpoint, where
ngspice takes its shortest steps, and the bench keeps xtrtol=7. The same
command then completed all 44 devices, and the fault's four decks, each
with code_miss 17 to 19. 50 ns steps with 100 ns handovers stopped the
nominal device at tt.

In litos_divider, the two faults' layouts were built at the same
moment, and the kit's PCell library, which writes each device's
preprocessed source to the temp folder under a fixed name and deletes it
after loading, lost one build's file to the other
(`/tmp/rfnmos_code_pre.py`), so the divider_dummy build failed. The layout
script now loads the library from a temp folder of its own.
