LITOS power-up from enable, with the calibration logic in d_cosim

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=120 rsupply=1m sink=0
* every block, since a configuration of one drawn block supplies that block alone
.include spice/litos_core.sp
.include spice/litos_pass.sp
.include spice/litos_ilimit.sp
.include spice/litos_erramp.sp
.include spice/litos_bias.sp
.include spice/litos_divider.sp
.include spice/litos_trimdac.sp
.include spice/litos_upshift.sp
.include spice/litos_downshift.sp
.include spice/litos_pgood.sp
.include benches/board.inc

* supply resistance, a few ohms in the cases that let the inrush pull vin down
* vin rises from 0 v in 1 us, so the run starts from an operating point with
* every supply at 0 v: with vin up, the lone operating point failed at ff_cold
* with 3 ohm of supply resistance (the crossings)
vvin supply 0 pwl(0 0 1u {vdd})
rsupply supply vin {rsupply}
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
* the load, a resistor or (sink=1) a current sink of the same current whose
* compliance ends below about 30 mv, as an electronic load's does
rload vout 0 {sink > 0.5 ? 1e12 : 1.2/iload}
vsinkmeter vout sinkin 0
.param isink = {sink > 0.5 ? iload : 0}
bsink sinkin 0 i = isink*v(sinkin)/sqrt(v(sinkin)*v(sinkin) + 9e-4)

* enable at 20 us, supplies and vin_ok settled
ven en 0 pwl(0 0 20u 0 20.01u {vlogic})

* a shunt on every node lets the detector's long stacks find their operating point,
* and a femtofarad on every node carries the search at tt with the amplifier from
* its netlist and the bias cascode drawn, where it stopped on a too-small step
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save vout vin vvin#branch vvlogic#branch vsinkmeter#branch ready run en t4 t3 t2 t1 t0
save pgood vlogic
tran 10n 208u 0 50n

let band = abs(v(vout) - 1.2) - 0.012
meas tran t_enable when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_band when band=0 cross=last
meas tran vout_v avg v(vout) from=198u to=208u
meas tran vout_peak max v(vout) from=20u to=208u
let supply_ma = -i(vvin)*1000
meas tran peak_supply_ma max supply_ma from=20u to=208u
meas tran vin_min_v min v(vin) from=20u to=208u

* ready rises once
let high = v(ready) gt 0.6
let count = length(high)
let ready_rises = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)

* ground current with the clock stopped: supply less load, plus vlogic, late
* enough that the output has settled after the soft start's tail, since the
* capacitor's charge would count here. at ss and 125 c the output rings at
* 1 ma until some 155 us after enable
let ground = -i(vvin) - v(vout)/@rload[resistance] - i(vsinkmeter) - i(vvlogic)
meas tran ground_a avg ground from=188u to=208u

meas tran bit4 find v(t4) at=203u
meas tran bit3 find v(t3) at=203u
meas tran bit2 find v(t2) at=203u
meas tran bit1 find v(t1) at=203u
meas tran bit0 find v(t0) at=203u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
let t_settle_us = (t_band - t_enable)*1e6
let t_ready_us = (t_ready - t_enable)*1e6
let iq_ua = ground_a*1e6
let overshoot_mv = (vout_peak - vout_v)*1000
echo "vout_v = $&vout_v"
echo "code = $&code"
echo "t_settle_us = $&t_settle_us"
echo "t_ready_us = $&t_ready_us"
echo "iq_ua = $&iq_ua"
echo "overshoot_mv = $&overshoot_mv"
echo "peak_supply_ma = $&peak_supply_ma"
echo "ready_rises = $&ready_rises"

* pgood low from enable until ready, high at the end
let search = (time ge t_enable) * (time le t_ready)
let pgood_search = v(pgood) * search
meas tran pgood_search_max_v max pgood_search
let pgood_level = v(pgood) / v(vlogic)
meas tran pgood_end_level min pgood_level from=198u to=208u

* curves for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata startup_tran.txt v(vout) v(ready) v(en) supply_ma
.endc
.end
