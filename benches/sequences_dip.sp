LITOS power sequence: VIN dips that stop at 1.5 V and 0.7 V with the clock stopped

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=0
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
ven en 0 {vlogic}

* up in 10 us, then dips of 10 us to 1.5 v at 160 us and to 0.7 v at 350 us,
* each after the soft start has ended. after a dip the soft start first lets
* the charged output fall through the load, so at ss and 125 c the output is
* back within 1% only some 160 us after vin
vvin vin 0 pwl(0 0 10u {vdd} 160u {vdd} 160.5u 1.5 170u 1.5 170.5u {vdd}
+ 350u {vdd} 350.5u 0.7 360u 0.7 360.5u {vdd})

* with vin at 0 the first time point needs a shunt on every node to start
.options method=gear rshunt=1e12
.control
set num_threads=1
save vout ready t4 t3 t2 t1 t0

tran 10n 560u 0 50n
meas tran dip_first_vout_v avg v(vout) from=150u to=160u
meas tran dip_ready_high_v max v(ready) from=165u to=170u
meas tran dip_ready_low_v max v(ready) from=355u to=360u
meas tran dip_vout_v avg v(vout) from=550u to=560u
let dip_ready_v = max(dip_ready_high_v, dip_ready_low_v)
echo "dip_ready_v = $&dip_ready_v"

* ready rises once at power-up and once after each dip
let high = v(ready) gt 0.6
let count = length(high)
let dip_ready_rises = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
echo "dip_ready_rises = $&dip_ready_rises"

meas tran bit4 find v(t4) at=555u
meas tran bit3 find v(t3) at=555u
meas tran bit2 find v(t2) at=555u
meas tran bit1 find v(t1) at=555u
meas tran bit0 find v(t0) at=555u
let dip_code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
echo "dip_code = $&dip_code"
.endc
.end
