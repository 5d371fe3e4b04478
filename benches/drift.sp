LITOS output error at -40 and 125 C with the code found at 27 C

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=0
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
vvin vin 0 pwl(0 0 2u {vdd})
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable at 1 us
ven en 0 pwl(0 0 1u 0 1.01u {vlogic})

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core

* 1 ma, and 20 ma from 120 us. the held start-up settles within about 90 us at
* every corner, and the 20 ma read waits 50 us because at ss and 125 c the gate's
* fall after the step takes some 30 us
rload vout 0 1.2k
istep vout 0 pwl(0 0 120u 0 121u 19m)

* every run powers up from vin at 0 v, because a lone operating point with the
* supplies up can fail over to a transient one and stop; the shunt lets the
* first time point start with vin at 0 v. with the bias block extracted, one
* seed stopped on a too-small step at 125 c after the load step until the
* shunt was lowered and each node given 1 ff
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1

* search alone at 27 c
option temp=27
save ready t4 t3 t2 t1 t0
tran 10n 20u 0 50n
meas tran bit4 find v(t4) at=19.5u
meas tran bit3 find v(t3) at=19.5u
meas tran bit2 find v(t2) at=19.5u
meas tran bit1 find v(t1) at=19.5u
meas tran bit0 find v(t0) at=19.5u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
set found = "$&code"
echo "code = $&code"

* the same code at both ends of the temperature range, 1 and 20 ma
alterparam hold=1
alterparam code=$found
reset
option temp=-40
save vout
tran 10n 175u 0 500n
meas tran cold_light avg v(vout) from=115u to=120u
meas tran cold_heavy avg v(vout) from=170u to=175u
meas tran cold_light_early avg v(vout) from=110u to=115u
meas tran cold_heavy_early avg v(vout) from=165u to=170u
set cold_light = "$&cold_light"
set cold_heavy = "$&cold_heavy"
let cold_heavy_settle = abs(cold_heavy - cold_heavy_early)
let cold_light_settle = abs(cold_light - cold_light_early)
set cold_heavy_settle = "$&cold_heavy_settle"
set cold_light_settle = "$&cold_light_settle"
reset
option temp=125
save vout
tran 10n 175u 0 500n
meas tran hot_light avg v(vout) from=115u to=120u
meas tran hot_heavy avg v(vout) from=170u to=175u
meas tran hot_light_early avg v(vout) from=110u to=115u
meas tran hot_heavy_early avg v(vout) from=165u to=170u

let errors = vector(4)
let errors[0] = abs($cold_light - 1.2)
let errors[1] = abs($cold_heavy - 1.2)
let errors[2] = abs(hot_light - 1.2)
let errors[3] = abs(hot_heavy - 1.2)
let error_pct = maximum(errors)/1.2*100
echo "error_pct = $&error_pct"

* settled check: each read against the 5 us before it
let settle = vector(4)
let settle[0] = $cold_heavy_settle
let settle[1] = $cold_light_settle
let settle[2] = abs(hot_heavy - hot_heavy_early)
let settle[3] = abs(hot_light - hot_light_early)
let settle_mv = maximum(settle)*1000
echo "settle_mv = $&settle_mv"
.endc
.end
