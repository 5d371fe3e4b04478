LITOS output error over line and load with the code found by the search

.param iload=1m esr=0.01 hold=0 code=16
* ready rises about 16 us into the run (vin_ok some 5 us after vin, then 12
* clocks); 60 clocks leave room at every corner, and a search that has not ended
* by then shows as a wrong code and ready low
.param clock_pulses=60
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable at 1 us
ven en 0 pwl(0 0 1u 0 1.01u {vlogic})

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core

* line: vin up in 2 us to the corner's value until 120 us, then 2.7 v, then 3.6 v,
* each step with a 1 us edge. at 1 ma a start-up overshoot drains only through
* the load, about 1 mv/us, so the code's offset is read late, from 115 to 120 us
vvin vin 0 pwl(0 0 2u {vdd} 120u {vdd} 121u 2.7 150u 2.7 151u 3.6 210u 3.6 211u 2.7)
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6

* load: 1 ma, and 20 ma from 180 us
rload vout 0 1.2k
istep vout 0 pwl(0 0 180u 0 181u 19m)

* every run powers up from vin at 0 v, because a lone operating point with the
* supplies up can fail over to a transient one and stop; the shunt lets the
* first time point start with vin at 0 v
.options method=gear rshunt=1e12
.control
set num_threads=1
save vout ready t4 t3 t2 t1 t0 ref xcore.fb

* search, then regulation with the found code held by the logic
tran 10n 240u 0 200n
meas tran bit4 find v(t4) at=110u
meas tran bit3 find v(t3) at=110u
meas tran bit2 find v(t2) at=110u
meas tran bit1 find v(t1) at=110u
meas tran bit0 find v(t0) at=110u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
echo "code = $&code"

let offset = (v(xcore.fb) - v(ref))*1000
meas tran offset_early avg offset from=105u to=110u
meas tran offset_found avg offset from=115u to=120u
meas tran corner_light avg v(vout) from=115u to=120u
meas tran low_light avg v(vout) from=145u to=150u
meas tran high_light avg v(vout) from=175u to=180u
meas tran high_heavy avg v(vout) from=205u to=210u
meas tran low_heavy avg v(vout) from=235u to=240u
let errors = vector(5)
let errors[0] = abs(corner_light - 1.2)
let errors[1] = abs(low_light - 1.2)
let errors[2] = abs(high_light - 1.2)
let errors[3] = abs(high_heavy - 1.2)
let errors[4] = abs(low_heavy - 1.2)
let error_pct = maximum(errors)/1.2*100
let offset_residual_mv = abs(offset_found)
let offset_settle_mv = offset_found - offset_early
echo "error_pct = $&error_pct"
echo "offset_residual_mv = $&offset_residual_mv"
echo "offset_settle_mv = $&offset_settle_mv"
set found = "$&code"
set offset_found = "$&offset_found"

* neighbours of the found code, clamped to the dac range
let lower = $found - 1
let upper = $found + 1
if lower lt 0
  let lower = 0
end
if upper gt 31
  let upper = 31
end
set lower = "$&lower"
set upper = "$&upper"

* the same amplifier held at mid-scale, one code below and at the found code's
* two neighbours, for the untrimmed offset, the lsb, the msb step and the local
* slope. each code gets its own power-up: a code step with the loop running kicks
* the output by millivolts, and at 1 ma that takes longer than 20 us to settle
alterparam hold=1
alterparam code=16
reset
save vout ref xcore.fb
tran 10n 70u 0 200n
let offset = (v(xcore.fb) - v(ref))*1000
meas tran offset_mid avg offset from=65u to=70u
set offset_mid = "$&offset_mid"
alterparam code=15
reset
save vout ref xcore.fb
tran 10n 70u 0 200n
let offset = (v(xcore.fb) - v(ref))*1000
meas tran offset_below avg offset from=65u to=70u
set offset_below = "$&offset_below"
* a neighbour that is mid-scale or the code below it is not run again
if $lower eq 16
  set offset_lower = "$offset_mid"
else
  if $lower eq 15
    set offset_lower = "$offset_below"
  else
    alterparam code=$lower
    reset
    save vout ref xcore.fb
    tran 10n 70u 0 200n
    let offset = (v(xcore.fb) - v(ref))*1000
    meas tran offset_held avg offset from=65u to=70u
    set offset_lower = "$&offset_held"
  end
end
if $upper eq 16
  set offset_upper = "$offset_mid"
else
  if $upper eq 15
    set offset_upper = "$offset_below"
  else
    alterparam code=$upper
    reset
    save vout ref xcore.fb
    tran 10n 70u 0 200n
    let offset = (v(xcore.fb) - v(ref))*1000
    meas tran offset_held avg offset from=65u to=70u
    set offset_upper = "$&offset_held"
  end
end
echo "offset_lower_mv = $offset_lower"
echo "offset_upper_mv = $offset_upper"

* figures
let offset_untrimmed_mv = $offset_mid
let lsb_mv = abs($offset_mid - $offset_below)
let msb_step_mv = $offset_below - $offset_mid
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "lsb_mv = $&lsb_mv"
echo "msb_step_mv = $&msb_step_mv"

* search quality: the offset falls as the code rises, so the local slope over the
* neighbours places the code that nulls the offset, and code_miss counts the codes
* between its nearest code and the one found. the null is not clamped to the dac's
* range, so an offset beyond either end counts as a miss rather than as the rail code.
* a slope that is not positive means a dac that does not move the offset the way the
* search expects, and counts as a miss of the whole range
let found = $found
let slope = ($offset_lower - $offset_upper)/($upper - $lower)
let null_code = found + $offset_found/slope
let best = floor(null_code + 0.5)
let code_miss = abs(best - found)
if slope le 0
  let code_miss = 31
end
let null_code_error = null_code - found
echo "step_local_mv = $&slope"
echo "null_code_error = $&null_code_error"
echo "code_miss = $&code_miss"
.endc
.end
