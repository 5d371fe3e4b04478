LITOS output error over line and load with the code found by the search

.param iload=1m esr=0.01 hold=0 code=16
.include spice/litos_core.sp
.include benches/board.inc
vvin vin 0 {vdd}
.include benches/hold.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok litos_core
rload vout 0 {1.2/iload}

* the closed-loop operating point can fail over to a transient one, with the
* capacitor still charging, unless the output network starts near 1.2 v
.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6
.options method=gear
.control
set num_threads=1

* search alone, pass held off
save ready t4 t3 t2 t1 t0
tran 10n 16u 0 50n
meas tran t_ready when v(ready)=0.6 rise=1
meas tran bit4 find v(t4) at=15.5u
meas tran bit3 find v(t3) at=15.5u
meas tran bit2 find v(t2) at=15.5u
meas tran bit1 find v(t1) at=15.5u
meas tran bit0 find v(t0) at=15.5u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
set found = "$&code"
echo "code = $&code"

* code held, regulating: input offset at the found code and at both sides of mid-scale
alterparam hold=1
alterparam code=$found
reset
op
let offset = (v(xcore.fb) - v(ref))*1000
set residual = "$&offset"
alterparam code=16
reset
op
let offset = (v(xcore.fb) - v(ref))*1000
set untrimmed = "$&offset"
alterparam code=15
reset
op
let offset = (v(xcore.fb) - v(ref))*1000
let lsb_mv = abs(offset - $untrimmed)
let offset_residual_mv = abs($residual)
let offset_untrimmed_mv = $untrimmed
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_residual_mv = $&offset_residual_mv"
echo "lsb_mv = $&lsb_mv"

* line 2.7 to 3.6 v and load 1 to 20 ma at the found code
set worst = 0
set settled = 1
alterparam code=$found
foreach supply 2.7 3.6
  foreach load 1m 20m
    alterparam vdd=$supply
    alterparam iload=$load
    reset
    op
    let error = abs(v(vout) - 1.2)/1.2*100
    let worst = $worst
    if error gt worst
      set worst = "$&error"
    end
    let drift = abs(v(n3) - v(vout))
    if drift gt 1m
      set settled = 0
    end
    echo "vout at $supply v $load a: $&v(vout)"
  end
end
let error_pct = $worst
let op_settled = $settled
echo "error_pct = $&error_pct"
echo "op_settled = $&op_settled"
.endc
.end
