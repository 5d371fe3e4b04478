LITOS loop gain, phase margin and crossover, loop broken at the divider top

.param iload=20m esr=0.01 code=16 runlevel=0
.include spice/litos_core.sp
.include benches/board.inc
.include benches/fixed.inc
vvin vin 0 {vdd}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout sense t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core

* load on the die node
rload vout 0 {1.2/iload}

* loop break, voltage injected between vout and the divider top
* vout is a few ohms against the divider's 120 kohm, so the injection point is sound
vinject sense vout dc 0 ac 1

* ac current into the pass gate, off until the gate's admittance is taken
igate 0 xcore.gate dc 0 ac 0

* the closed-loop operating point can fail over to a transient one, with the
* capacitor still charging, unless the output network starts near 1.2 v, the
* vin-ok line near its settled level and the gate near its vsg for the load
* the bias diode's hint keeps the comparator-mode runs at ss_cold out of a
* failed transient operating point on ibias
.nodeset v(vout)=1.2 v(sense)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={vlogic}
+ v(xcore.gate)={vdd-0.8-40*iload} v(xcore.out2)={vdd-0.8-40*iload} v(ibias)=0.6 v(xcore.nbias)=0.6

* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node lets the transient operating point step on;
* 10 gohm moves fb by under 0.1 uv
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1

* polarity in comparator mode: out2 must sit at opposite rails for the two end codes
* read at the end of a short transient, which settles where a lone operating point can fail
alterparam code=0
reset
tran 1n 10u 0 50n
meas tran out2_code0 find v(xcore.out2) at=10u
set out2_code0 = "$&out2_code0"
alterparam code=31
reset
tran 1n 10u 0 50n
meas tran out2_code31 find v(xcore.out2) at=10u
meas tran supply find v(vin) at=10u
let out2_code0 = $out2_code0
let polarity_ok = (out2_code0 lt 0.25*supply) and (out2_code31 gt 0.75*supply)
echo "out2_code0_v = $&out2_code0"
echo "out2_code31_v = $&out2_code31"
echo "polarity_ok = $&polarity_ok"

* closed loop at mid code
* when its operating point fails, ngspice falls back to a transient of 10 us,
* too short to charge 1 uF; 200 us in steps of at most 100 ns reaches regulation
* (the newton solve that follows gave the same point as 10 ns steps, in a fifth
* of the time; 1 ns steps took over 15 minutes a run on the drawn core)
optran 1 1 1 100n 200u 0
alterparam code=16
alterparam runlevel=1
reset
op
let vout_v = v(vout)
let cap_v = v(n3)
let gate_v = v(xcore.gate)
let fall_clamp_v = v(xcore.xamp.fall)
let rise_clamp_vsg = v(vin) - v(xcore.xamp.lift)
echo "vout_op_v = $&vout_v"
echo "cap_op_v = $&cap_v"
let op_ok = (abs(cap_v - vout_v) lt 1m) and (abs(vout_v - 1.2) lt 50m)
echo "op_ok = $&op_ok"
echo "gate_v = $&gate_v"
echo "fall_clamp_v = $&fall_clamp_v"
echo "rise_clamp_vsg = $&rise_clamp_vsg"

ac dec 40 1 100meg
let loop = -v(vout)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let stage2 = mag(v(xcore.gate)/v(xcore.load_a))
let stage1 = mag(v(xcore.load_a)/(v(xcore.fb)-v(ref)))
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc_hz
meas ac a0_db find loop_db at=1
meas ac a2_lin find stage2 at=1
meas ac a1_lin find stage1 at=1
let stage1_db = db(stage1)
meas ac stage1_dc_db find stage1_db at=1
let stage1_rel = stage1_db - stage1_dc_db
meas ac pole1_hz when stage1_rel=-3.0103 fall=1

let pm_deg = 180 + phase_fc
let fc_khz = fc_hz/1000
let a2_db = db(a2_lin)
let a1_db = db(a1_lin)
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "loop_gain_db = $&a0_db"
echo "a1_db = $&a1_db"
echo "a2_db = $&a2_db"

* first-stage pole at load_a against the crossover of this run
let pole1_khz = pole1_hz/1000
let pole1_ratio = pole1_hz/fc_hz
echo "pole1_khz = $&pole1_khz"
echo "pole1_ratio = $&pole1_ratio"

* rz-cc zero, where rz and cc take equal voltages
let rz_over_cc = mag((v(xcore.gate)-v(xcore.xpass.comp))/(v(xcore.xpass.comp)-v(vout)))
meas ac zero_hz when rz_over_cc=1 rise=1
let zero_khz = zero_hz/1000
echo "zero_khz = $&zero_khz"
set zero_value = "$&zero_hz"

* curves for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt loop_db loop_deg

* pole of rz with the gate capacitance, from the gate's admittance y
* a second run drives the gate with the injection off, and the first run's ratio
* of gate to load_a takes the second stage's answer out of y, so y is the gate node
* with the loop open (pass gate, rz and cc to vout, driver and load through the
* gate switch, hold and pull-up drains, wiring)
* the pole is read where y turns 45 degrees capacitive above the plateau between
* the two, because f*re(y)/im(y) at one frequency reads low while cc still
* carries reactive current
let gate_loop = v(xcore.gate)
let load_a_loop = v(xcore.load_a)
set loop_plot = $curplot
set fc_value = "$&fc_hz"
alter @vinject[acmag]=0
alter @igate[acmag]=1
ac dec 40 1 100meg
let admittance = 1/(v(xcore.gate) - {$loop_plot}.gate_loop*v(xcore.load_a)/{$loop_plot}.load_a_loop)
let admittance_deg = 180/pi*cph(admittance)
meas ac plateau_hz min_at admittance_deg from=$zero_value to=100meg
set plateau_value = "$&plateau_hz"
meas ac rz_pole_hz when admittance_deg=45 rise=1 from=$plateau_value
let rz_pole_khz = rz_pole_hz/1000
let rz_pole_ratio = rz_pole_hz/$fc_value
echo "rz_pole_khz = $&rz_pole_khz"
echo "rz_pole_ratio = $&rz_pole_ratio"
.endc
.end
