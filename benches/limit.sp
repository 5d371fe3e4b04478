LITOS current limit, load swept at dc until the output has fallen 2%

.param iload=1m esr=0.01 code=16 runlevel=1 shorted=0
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

* the bias diode's hint, as in the loop bench, keeps the sweep's first point
* out of a failed transient operating point on ibias
.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={vlogic}
+ v(xcore.gate)={vdd-0.8-40*iload} v(xcore.out2)={vdd-0.8-40*iload} v(ibias)=0.6 v(xcore.nbias)=0.6
* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node lets the transient operating point step on
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
let vout_light = v(vout)
let op_ok = abs(vout_light - 1.2) lt 50m
echo "op_ok = $&op_ok"

* up from 1 ma, each point starting from the last; the 2% is taken from 20 ma
dc vset 0 90m 0.25m
meas dc vout_rated find v(vout) at=19m
set rated = "$&vout_rated"
let fallen = v(vout) - 0.98*$rated
let load = v(set) + v(vout)/@rload[resistance]
meas dc limit_a find load when fallen=0 fall=1
let limit_ma = limit_a*1000
meas dc gate_v find v(xcore.gate) when fallen=0 fall=1
meas dc sense_v find v(xcore.isense) when fallen=0 fall=1
meas dc trip_v find v(xcore.xlimit.trip) when fallen=0 fall=1
meas dc detect_v find v(xcore.xlimit.detect) when fallen=0 fall=1
meas dc supply find v(vin) when fallen=0 fall=1
let pullup_vsg_v = supply - detect_v
let sense_error_mv = (trip_v - sense_v)*1000
echo "limit_ma = $&limit_ma"
echo "limit_gate_v = $&gate_v"
echo "pullup_vsg_v = $&pullup_vsg_v"
echo "sense_error_mv = $&sense_error_mv"

* the output against load for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata limit_dc.txt load v(vout)
.endc
.end
