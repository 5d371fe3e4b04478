LITOS load step from 1 to 20 mA with a 1 us edge

.param iload=1m esr=0.01 code=16 runlevel=1
.include spice/litos_core.sp
.include benches/board.inc
.include benches/fixed.inc
vvin vin 0 {vdd}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core

* 1 ma resistive load, 19 ma more from 5 us with a 1 us edge, back at 35 us
rload vout 0 1.2k
istep vout 0 pwl(0 0 5u 0 6u 19m 35u 19m 36u 0)

* the closed-loop operating point can fail over to a transient one, with the
* capacitor still charging, unless the output network starts near 1.2 v, the
* vin-ok line near its settled level and the gate near its vsg for the load
.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={vlogic}
+ v(xcore.gate)={vdd-0.8-40*iload} v(xcore.out2)={vdd-0.8-40*iload}
* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node lets the transient operating point step on
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1

* when an operating point fails, ngspice falls back to a transient of 10 us,
* too short to charge 1 uF; 200 us in steps of at most 100 ns reaches regulation
* (the newton solve that follows gave the same point as 10 ns steps, in a fifth
* of the time; 1 ns steps took over 15 minutes a run on the drawn core)
optran 1 1 1 100n 200u 0
op
let vout_op = v(vout)
let cap_op = v(n3)
echo "vout_op_v = $&vout_op"
echo "cap_op_v = $&cap_op"
let op_ok = (abs(cap_op - vout_op) lt 1m) and (abs(vout_op - 1.2) lt 50m)
echo "op_ok = $&op_ok"

save vout n3 xcore.gate
tran 5n 100u 0 20n
meas tran before avg v(vout) from=3u to=5u
meas tran low min v(vout) from=5u to=35u
meas tran settled avg v(vout) from=30u to=35u
let undershoot_mv = (before - low)*1000
let load_regulation_mv = (before - settled)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "load_regulation_mv = $&load_regulation_mv"

* release, against the 1 ma level the output settles back to
* at ss_hot and ff_hot the output dips below that level and comes back some
* 45 us after the release, so the level is read over the last 10 us
meas tran high max v(vout) from=35u to=100u
meas tran released avg v(vout) from=90u to=100u
let release_overshoot_mv = (high - released)*1000
echo "release_overshoot_mv = $&release_overshoot_mv"

* curves for the datasheet, and the gate for the bench's turn count, in the run folder
set wr_singlescale
set wr_vecnames
wrdata loadstep_tran.txt v(vout) v(xcore.gate)
.endc
.end
