LITOS power sequence: en tied high while VIN ramps slowly through the vin-ok trip

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=0
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6

* vin at 22 mv/us to 2.2 v, at 5 mv/us to 2.7 v, then 3.6 v from 320 us
vvin vin 0 pwl(0 0 100u 2.2 200u 2.7 320u 2.7 330u 3.6)

* en tied high, then pulsed low at 300 us and 340 us for a search at 2.7 and at
* 3.6 v. at ss and 125 c ready rises near 150 us and the output is within 1%
* some 110 us later, so the first pulse waits for the output to be read
ven en 0 pwl(0 {vlogic} 300u {vlogic} 300.01u 0 301u 0 301.01u {vlogic}
+ 340u {vlogic} 340.01u 0 341u 0 341.01u {vlogic})

* with vin at 0 the first time point needs a shunt on every node to start
.options method=gear rshunt=1e12
.control
set num_threads=1
save vin vout ready vin_ok t4 t3 t2 t1 t0

tran 10n 360u 0 50n
meas tran ramp_vout_v avg v(vout) from=290u to=300u
meas tran ramp_ready_vin_v find v(vin) when v(ready)=0.6 rise=1
meas tran ramp_vin_ok_vin_v find v(vin) when v(vin_ok)=0.6 rise=1

* ready rises once before the first pulse
let high = v(ready) gt 0.6
let window = time lt 300u
let count = length(high)
let rising = (high[1,count-1] gt high[0,count-2]) * window[1,count-1]
let ramp_ready_rises = mean(rising) * (count - 1)
echo "ramp_ready_rises = $&ramp_ready_rises"

* codes found at the trip, at 2.7 v and at 3.6 v
meas tran trip4 find v(t4) at=295u
meas tran trip3 find v(t3) at=295u
meas tran trip2 find v(t2) at=295u
meas tran trip1 find v(t1) at=295u
meas tran trip0 find v(t0) at=295u
meas tran low4 find v(t4) at=335u
meas tran low3 find v(t3) at=335u
meas tran low2 find v(t2) at=335u
meas tran low1 find v(t1) at=335u
meas tran low0 find v(t0) at=335u
meas tran high4 find v(t4) at=359u
meas tran high3 find v(t3) at=359u
meas tran high2 find v(t2) at=359u
meas tran high1 find v(t1) at=359u
meas tran high0 find v(t0) at=359u
let ramp_code = 16*(trip4 gt 0.6) + 8*(trip3 gt 0.6) + 4*(trip2 gt 0.6) + 2*(trip1 gt 0.6) + (trip0 gt 0.6)
let code_2v7 = 16*(low4 gt 0.6) + 8*(low3 gt 0.6) + 4*(low2 gt 0.6) + 2*(low1 gt 0.6) + (low0 gt 0.6)
let code_3v6 = 16*(high4 gt 0.6) + 8*(high3 gt 0.6) + 4*(high2 gt 0.6) + 2*(high1 gt 0.6) + (high0 gt 0.6)
let ramp_code_shift = max(abs(ramp_code - code_2v7), abs(ramp_code - code_3v6))
echo "ramp_code = $&ramp_code"
echo "code_2v7 = $&code_2v7"
echo "code_3v6 = $&code_3v6"
echo "ramp_code_shift = $&ramp_code_shift"
.endc
.end
