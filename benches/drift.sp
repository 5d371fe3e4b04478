LITOS output error at -40 and 125 C with the code found at 27 C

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

* search alone at 27 c, pass held off
option temp=27
save ready t4 t3 t2 t1 t0
tran 10n 16u 0 50n
meas tran bit4 find v(t4) at=15.5u
meas tran bit3 find v(t3) at=15.5u
meas tran bit2 find v(t2) at=15.5u
meas tran bit1 find v(t1) at=15.5u
meas tran bit0 find v(t0) at=15.5u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
set found = "$&code"
echo "code = $&code"

* the same code at both ends of the temperature range, 1 and 20 ma
set worst = 0
set settled = 1
alterparam hold=1
alterparam code=$found
foreach celsius -40 125
  foreach load 1m 20m
    alterparam iload=$load
    reset
    option temp=$celsius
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
    echo "vout at $celsius c $load a: $&v(vout)"
  end
end
let error_pct = $worst
let op_settled = $settled
echo "error_pct = $&error_pct"
echo "op_settled = $&op_settled"
.endc
.end
