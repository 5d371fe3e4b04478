LITOS output pin shorted to ground through 0.1 Ohm after start-up, then released

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=120 rshort=0.1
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

* vin from 0 v, enable at 20 us as in the startup bench; the clock stops at ready
vvin vin 0 pwl(0 0 1u {vdd})
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}
ven en 0 pwl(0 0 20u 0 20.01u {vlogic})

* the short at the pin, after the bondwire, from 200 to 300 us with 100 ns
* edges, once a start-up of up to 100 us and its ringing at 1 ma have ended.
* a conductance that ramps, since a switch that snaps open under the bondwire's
* current stops the transient on its own edge
vshort control 0 pwl(0 0 200u 0 200.1u 1 300u 1 300.1u 0)
bshort pad 0 i = v(pad)*v(control)/{rshort}

.options method=gear rshunt=1e12
.control
set num_threads=1
save vout vvin#branch ready pgood vlogic t4 t3 t2 t1 t0
tran 10n 370u 0 50n
let supply_ma = -i(vvin)*1000

* supply current over the short's last 50 us, and its peak from the onset
meas tran short_mean_ma avg supply_ma from=250u to=300u
meas tran short_max_ma max supply_ma from=250u to=300u
meas tran short_min_ma min supply_ma from=250u to=300u
meas tran short_peak_ma max supply_ma from=200u to=300u
let short_ripple_pct = 100*(short_max_ma - short_min_ma)/short_mean_ma
echo "short_mean_ma = $&short_mean_ma"
echo "short_peak_ma = $&short_peak_ma"
echo "short_ripple_pct = $&short_ripple_pct"

* back within 1% after the release
let band = abs(v(vout) - 1.2) - 0.012
meas tran t_back when band=0 cross=last
let recovery_us = (t_back - 300.1u)*1e6
meas tran vout_after avg v(vout) from=360u to=370u
echo "recovery_us = $&recovery_us"
echo "vout_after_v = $&vout_after"

* ready held and the code kept through the short
meas tran ready_low min v(ready) from=190u to=370u
echo "short_ready_min_v = $&ready_low"
meas tran bit4a find v(t4) at=190u
meas tran bit3a find v(t3) at=190u
meas tran bit2a find v(t2) at=190u
meas tran bit1a find v(t1) at=190u
meas tran bit0a find v(t0) at=190u
meas tran bit4b find v(t4) at=369u
meas tran bit3b find v(t3) at=369u
meas tran bit2b find v(t2) at=369u
meas tran bit1b find v(t1) at=369u
meas tran bit0b find v(t0) at=369u
let code_before = 16*(bit4a gt 0.6) + 8*(bit3a gt 0.6) + 4*(bit2a gt 0.6) + 2*(bit1a gt 0.6) + (bit0a gt 0.6)
let code_after = 16*(bit4b gt 0.6) + 8*(bit3b gt 0.6) + 4*(bit2b gt 0.6) + 2*(bit1b gt 0.6) + (bit0b gt 0.6)
let code_change = abs(code_after - code_before)
echo "code_change = $&code_change"

* power-good falls after vout passes 93.6% of 1.2 v, and is back at the end
meas tran t_vout_low when v(vout)=1.1232 fall=1 td=199u
let pgood_level = v(pgood)/v(vlogic)
meas tran t_pgood_low when pgood_level=0.5 fall=1 td=199u
let pgood_short_delay_us = (t_pgood_low - t_vout_low)*1e6
meas tran pgood_after find pgood_level at=369u
echo "pgood_short_delay_us = $&pgood_short_delay_us"
echo "pgood_after_level = $&pgood_after"

set wr_singlescale
set wr_vecnames
wrdata short_tran.txt v(vout) supply_ma v(ready) v(pgood)
.endc
.end
