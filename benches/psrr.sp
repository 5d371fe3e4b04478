LITOS supply rejection at 20 mA

.param iload=20m esr=0.01 code=16 runlevel=1
.include spice/litos_core.sp
.include benches/board.inc
.include benches/fixed.inc
vvin vin 0 dc {vdd} ac 1
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}

* the closed-loop operating point can fail over to a transient one, with the
* capacitor still charging, unless the output network starts near 1.2 v, the
* vin-ok line near its settled level and the gate near its vsg for the load
.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={vlogic}
+ v(xcore.gate)={vdd-0.8-40*iload} v(xcore.out2)={vdd-0.8-40*iload}
* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node lets the transient operating point step on
.options rshunt=1e10 cshunt=1e-15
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
ac dec 20 100 10meg
let ripple_db = db(v(vout))
meas ac ripple_1k find ripple_db at=1k
meas ac ripple_100k find ripple_db at=100k
meas ac ripple_worst max ripple_db from=100 to=10meg
let psrr_1k_db = -ripple_1k
let psrr_100k_db = -ripple_100k
let psrr_worst_db = -ripple_worst
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_worst_db = $&psrr_worst_db"

* curves for the datasheet, in the run folder
let psrr_db = -ripple_db
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.txt psrr_db
.endc
.end
