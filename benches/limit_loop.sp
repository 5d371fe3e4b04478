LITOS current limit loop with the pin shorted, from two ac injections

.param iload=1m esr=0.01 code=16 runlevel=1 shorted=1
.include spice/litos_core.sp
.include benches/board.inc
.include benches/fixed.inc
vvin vin 0 {vdd}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
* 1 ma in a resistor for the operating point, the rest from a swept sink
* that turns resistive under 1.1 v, so the sweep runs on past the limit
rload vout 0 {1.2/iload}
vset set 0 0
bsink vout 0 i = v(set)*min(1, max(v(vout), 0)/1.1)

* the short bench's 0.1 ohm at the pin, closed for the limit loop's own margin,
* and the two injections that measure it
rshort pad 0 {shorted > 0.5 ? 0.1 : 1e12}
iinjsense 0 xcore.isense dc 0 ac 0
iinjgate 0 xcore.gate dc 0 ac 0

.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={vlogic}
+ v(xcore.gate)={vdd-0.8-40*iload} v(xcore.out2)={vdd-0.8-40*iload}
* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node lets the transient operating point step on
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
optran 1 1 1 100n 200u 0

* limit loop in the short: the sense node driven, then the gate driven; with
* the sense finger the only way from the gate to the sense node and the
* limiter the only way back, the two transfers multiply to the loop gain
op
let short_op_ma = -i(vvin)*1000
echo "short_op_ma = $&short_op_ma"
alter @iinjsense[acmag]=1
ac dec 20 100 100meg
let forward = v(xcore.gate)/v(xcore.isense)
set forward_plot = $curplot
alter @iinjsense[acmag]=0
alter @iinjgate[acmag]=1
ac dec 20 100 100meg
let loop = -{$forward_plot}.forward*v(xcore.isense)/v(xcore.gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac limit_dc_db find loop_db at=100
meas ac limit_fc_hz when loop_db=0 fall=1
meas ac limit_phase find loop_deg at=limit_fc_hz
let limit_pm_deg = 180 + limit_phase
let limit_fc_khz = limit_fc_hz/1000
echo "limit_pm_deg = $&limit_pm_deg"
echo "limit_fc_khz = $&limit_fc_khz"
wrdata limit_loop.txt loop_db loop_deg
.endc
.end
