LITOS power sequences: en tied high while VIN ramps, a VIN dip, VIN without VLOGIC, re-enable, REF late

.param iload=1m esr=0.01 hold=0 code=16
.param ramp=50u dip_at=1 dip_level=0 logic_on=1 en_start=0 en_on=5u en_off=1 en_again=2
.param ref_start=1 ref_at=1
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok litos_core
rload vout 0 {1.2/iload}

* vin ramps from 0, then may dip for 5 us
vvin vin 0 pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at+0.5u} {dip_level} {dip_at+5u} {dip_level}
+ {dip_at+5.5u} {vdd})

* vlogic may stay at 0, with the logic's drivers on the same rail
vvlogic vlogic 0 {vlogic*logic_on}

* ref may rise late
vrefsrc refsrc 0 pwl(0 {0.6*ref_start} {ref_at} {0.6*ref_start} {ref_at+1u} 0.6)

* en may start high, and may fall and rise again
ven en 0 pwl(0 {vlogic*en_start} {en_on} {vlogic*en_start} {en_on+10n} {vlogic}
+ {en_off} {vlogic} {en_off+10n} 0 {en_again} 0 {en_again+10n} {vlogic})

* with vin at 0 the first time point needs a shunt on every node to start
.options method=gear rshunt=1e12
.control
set num_threads=1
save vout ready t4 t3 t2 t1 t0

* en tied high while vin ramps over 50 us, then a dip to 1.5 v at 150 us with the clock stopped
alterparam en_start=1
alterparam dip_at=150u
alterparam dip_level=1.5
reset
tran 10n 300u 0 50n
meas tran ramp_vout_v avg v(vout) from=135u to=145u
meas tran ramp_ready_t when v(ready)=0.6 rise=1
meas tran dip_vout_v avg v(vout) from=285u to=295u
meas tran dip_ready_t when v(ready)=0.6 rise=2
meas tran bit4 find v(t4) at=140u
meas tran bit3 find v(t3) at=140u
meas tran bit2 find v(t2) at=140u
meas tran bit1 find v(t1) at=140u
meas tran bit0 find v(t0) at=140u
let ramp_code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
let ramp_ready_us = ramp_ready_t*1e6
let dip_recal_us = (dip_ready_t - 150u)*1e6
echo "ramp_vout_v = $&ramp_vout_v"
echo "ramp_code = $&ramp_code"
echo "ramp_ready_us = $&ramp_ready_us"
echo "dip_vout_v = $&dip_vout_v"
echo "dip_recal_us = $&dip_recal_us"

* vin up with vlogic at 0
alterparam en_start=0
alterparam dip_at=1
alterparam dip_level=0
alterparam logic_on=0
reset
tran 10n 80u 0 50n
meas tran no_vlogic_vout_max_v max v(vout) from=0 to=80u
echo "no_vlogic_vout_max_v = $&no_vlogic_vout_max_v"

* enable, disable at 80 us, enable again at 90 us
alterparam logic_on=1
alterparam ramp=1u
alterparam en_off=80u
alterparam en_again=90u
reset
tran 10n 190u 0 50n
meas tran first_vout_v avg v(vout) from=70u to=80u
meas tran off_vout_v find v(vout) at=90u
meas tran reenable_vout_v avg v(vout) from=180u to=190u
echo "first_vout_v = $&first_vout_v"
echo "off_vout_v = $&off_vout_v"
echo "reenable_vout_v = $&reenable_vout_v"

* en tied high, vin up in 10 us, ref only at 60 us
alterparam ramp=10u
alterparam en_start=1
alterparam en_off=1
alterparam en_again=2
alterparam ref_start=0
alterparam ref_at=60u
reset
tran 10n 160u 0 50n
meas tran ref_late_vout_v avg v(vout) from=150u to=160u
meas tran late4 find v(t4) at=155u
meas tran late3 find v(t3) at=155u
meas tran late2 find v(t2) at=155u
meas tran late1 find v(t1) at=155u
meas tran late0 find v(t0) at=155u
let ref_late_code = 16*(late4 gt 0.6) + 8*(late3 gt 0.6) + 4*(late2 gt 0.6) + 2*(late1 gt 0.6) + (late0 gt 0.6)
echo "ref_late_vout_v = $&ref_late_vout_v"
echo "ref_late_code = $&ref_late_code"
.endc
.end
