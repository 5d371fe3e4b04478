# Behavioural model of the LITOS core

litos.va holds the regulator core as continuous-time Verilog-A, one module a
block, and `make model` compiles it with OpenVAF to build/model/litos.osdi.
litos_core_model.sp wires the modules into a core with the ports of
litos_core less the trim and run pins: the code is a subcircuit parameter and
the gate switch is taken as closed. The model uses no event or delay
function, because OpenVAF compiles cross, timer, transition, idtmod and
absdelay but evaluates them wrongly.

The model bench (`python3 -m litos.modelbench`, bench `model`) measures
every parameter on the transistors at each corner, with the drawn cells from
their extraction, and writes them as .param lines to model_params.sp in the
run folder. It then runs the model's loop and the transistors' loop at 1 mA
and 10 mOhm, broken at the divider top as in the loop bench, and prints both
phase margins and their difference.

## Parameters

| Module | Parameter | Measured from |
| --- | --- | --- |
| litos_stage1 | gm1, r1, c1 | current balance at load_a in the closed loop at 1 mA, once driven at the divider top and once with 1 A AC into load_a |
| litos_stage1 | vos | fb against REF in the closed loop at code 16, less half a trim step |
| litos_stage1 | itrim | trim DAC alone, load_a and load_b held at their closed-loop voltages, codes 0 and 31 |
| litos_stage1 | vla0 | load_a in the closed loop |
| litos_stage2 | gm2, r2, c2 | current balance at the gate, once driven at the divider top and once with 1 A AC into the gate, pass device and Rz, Cc known |
| litos_stage2 | vg0 | gate in the closed loop |
| litos_pass_model | ip0, vsg0, vsd0 | pass current (load and divider), gate and output in the closed loop |
| litos_pass_model | gm0, gds0, cgs0, cgd0 and their exponents | litos_pass alone at 1, 4.5 and 20 mA, terminal currents with the gate driven and with the output driven |
| litos_pass_model | rz, cc | comp node and gate current of litos_pass near the Rz, Cc corner |
| litos_divider_model | rtop, rbot | divider current and fb in the closed loop |
| litos_comparator_model | vth, vwidth | litos_downshift alone, enabled, input swept at 1 mV steps |

The tail current (itail, 80 uA) and the second-stage current (i2, 2.5 uA)
only bound the stages in large signal and are taken from the schematic, as
are the slew clamps of litos_stage2. Their dead bands (vfall 0.58 V above
vla0, vrise 0.45 V below it) are where the schematic's clamps held load_a in
the load step at tt, their gains (nfall 16, nrise 64) are the mirror ratios
of litos_erramp, and ibound is its 10 uA bound on the pull-down. Inside the
dead bands the clamps carry a few picoamperes, so they leave the loop
figures unchanged. The
pass device's gm follows gm0*(id/ip0)^kgm, and its gds and gate capacitances
follow power laws fitted over the three load currents. The comparator's
width is the 10 to 90% input span of the down-shifter over 2 atanh(0.8).

## Core with trim and run inputs

litos_core_trim.sp has the ports of litos_core less vin_ok, so that litos_cal
in d_cosim can drive it. The trim inputs are read as voltages against vlogic
and set the DAC current on load_a, and run works the input mux, the gate
switch (1 mS) and the hold as in the core. Two departures keep ngspice
running. The hold and a soft clamp keep the gate 0.46 V or more below vin,
because the pass module returns nan with vsg under about 0.44 V, and the pass
device's gate capacitances are fixed at their 1 mA values, because a
transient with them following the current stops at its first step.

`make model-records` runs `python3 -m litos.modelrecords` at tt from the
model bench's parameter file. It runs the enable and the search for untrimmed
input offsets of -15 to +15 mV in 0.25 mV steps, then the residual offset in
regulation at 1 mA with each code found, and the model's loop gain and supply
rejection at 1, 4.5 and 20 mA (10 mOhm). It writes calibration.csv,
loop_<load>.csv and psrr_<load>.csv to build/model-records, and
doc/plots/model_code_offset.png and doc/plots/model_loop_load.png.
