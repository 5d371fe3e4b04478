litos_bias vin-ok trips, hysteresis, filter and the conditions it waits for
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/litos_bias.sp
.param vin=3.3 vlogic=1.2
.param ramp=1 steps=0 vlogic_late=0 vlogic_at=40u ref_late=0 ibias=5u
.param ref_track=0 ibias_off=1 drop_at=1 drop_len=5u
.temp 27
.options method=gear reltol=1e-4 rshunt=1e12

* vin is a ramp of 3.6 mv/us to 3.6 v and back, plus a step at 2 us with dips to 1.5, 1.0, 0.7 and 0.5 v
vramp mid 0 pwl(0 0 1000u {3.6*ramp} 1100u {3.6*ramp} 2100u 0)
vsup vin mid pwl(0 0 2u {vin*steps} 30u {vin*steps} 30.5u {1.5*steps} 40u {1.5*steps}
+ 40.5u {vin*steps} 70u {vin*steps} 70.5u {1.0*steps} 80u {1.0*steps}
+ 80.5u {vin*steps} 110u {vin*steps} 110.5u {0.7*steps} 120u {0.7*steps}
+ 120.5u {vin*steps} 150u {vin*steps} 150.5u {0.5*steps} 160u {0.5*steps}
+ 160.5u {vin*steps} 190u {vin*steps})

vlog vlogic 0 pwl(0 {vlogic*(1-vlogic_late)} {vlogic_at} {vlogic*(1-vlogic_late)} {vlogic_at+20u} {vlogic}
+ {drop_at} {vlogic} {drop_at+0.5u} 0 {drop_at+0.5u+drop_len} 0 {drop_at+1u+drop_len} {vlogic})

* ref may be late, or follow the vin ramp at 0.6 mv/us
vrefsrc refsrc 0 pwl(0 {0.6*(1-ref_late)*(1-ref_track)} 40u {0.6*(1-ref_late)*(1-ref_track)}
+ 60u {0.6*(1-ref_track) + 0.036*ref_track} 1000u 0.6)
rref refsrc ref 10k
iibias vin ibias pwl(0 {ibias} {ibias_off} {ibias} {ibias_off+1u} 0)
cibias ibias 0 1p
vnominal nominal 0 {vlogic}

xdut vin 0 vlogic ibias ref pbias nbias vin_ok litos_bias
cout vin_ok 0 5f

.control
set num_threads=1
save vin vin_ok vlogic ref nominal vsup#branch

* slow ramp up and down
tran 100n 2100u
let level = v(vin_ok) / v(nominal)
meas tran trip_rise_v find v(vin) when level=0.5 rise=1
meas tran trip_fall_v find v(vin) when level=0.5 fall=1
meas tran early_max max level from=0 to=555u
meas tran late_max max level from=1545u to=2100u
let hysteresis_mv = 1000 * (trip_rise_v - trip_fall_v)
echo "hysteresis_mv = $&hysteresis_mv"

* dips from the corner's vin
alterparam ramp=0
alterparam steps=1
reset
tran 20n 190u
let level = v(vin_ok) / v(nominal)
meas tran t_ok find time when level=0.5 rise=1
meas tran dip15_max max level from=34u to=40u
meas tran dip10_max max level from=74u to=80u
meas tran dip07_max max level from=114u to=120u
meas tran dip05_max max level from=154u to=160u
meas tran after_dips find level at=190u
meas tran ivin avg vsup#branch from=20u to=30u
let filter_us = 1e6 * (t_ok - 1.2u)
let ivin_ua = -1e6 * ivin
echo "filter_us = $&filter_us"
echo "ivin_ua = $&ivin_ua"

* vlogic from 40 to 60 us
alterparam vlogic_late=1
reset
tran 20n 100u
let level = v(vin_ok) / v(nominal)
meas tran t_vlogic when v(vlogic)=1.0 rise=1
meas tran t_ok_vlogic when level=0.5 rise=1
meas tran vlogic_at_ok find v(vlogic) when level=0.5 rise=1
let vlogic_hold_us = 1e6 * (t_ok_vlogic - t_vlogic)
echo "vlogic_hold_us = $&vlogic_hold_us"

* ref from 40 to 60 us
alterparam vlogic_late=0
alterparam ref_late=1
reset
tran 20n 100u
let level = v(vin_ok) / v(nominal)
meas tran ref_at_ok find v(ref) when level=0.5 rise=1

* vlogic from 0 to 20 us while vin is at 0
alterparam ref_late=0
alterparam steps=0
alterparam vlogic_late=1
alterparam vlogic_at=0
reset
tran 20n 40u
let level = v(vin_ok) / v(nominal)
meas tran no_vin_max max level from=0 to=40u

* ibias missing
alterparam steps=1
alterparam vlogic_late=0
alterparam ibias=0
reset
tran 20n 60u
let level = v(vin_ok) / v(nominal)
meas tran no_ibias_max max level from=0 to=60u

* ref following the vin ramp
alterparam steps=0
alterparam ramp=1
alterparam ibias=5u
alterparam ref_track=1
reset
tran 100n 1100u
let level = v(vin_ok) / v(nominal)
meas tran track_vin_at_ok find v(vin) when level=0.5 rise=1
meas tran track_ref_at_ok find v(ref) when level=0.5 rise=1

* vlogic dropouts of 1, 5 and 20 us at 70 us
alterparam ref_track=0
alterparam ramp=0
alterparam steps=1
alterparam drop_at=70u
alterparam drop_len=1u
reset
tran 20n 110u
let level = v(vin_ok) / v(nominal)
let supply = v(vlogic) / v(nominal)
meas tran t_back1 when supply=0.5 rise=1 from=70u
meas tran t_ok1 when level=0.5 rise=1 from=70.5u
let drop1_hold_us = 1e6 * (t_ok1 - t_back1)
echo "drop1_hold_us = $&drop1_hold_us"
alterparam drop_len=5u
reset
tran 20n 110u
let level = v(vin_ok) / v(nominal)
let supply = v(vlogic) / v(nominal)
meas tran t_back5 when supply=0.5 rise=1 from=70u
meas tran t_ok5 when level=0.5 rise=1 from=70.5u
let drop5_hold_us = 1e6 * (t_ok5 - t_back5)
echo "drop5_hold_us = $&drop5_hold_us"
alterparam drop_len=20u
reset
tran 20n 130u
let level = v(vin_ok) / v(nominal)
let supply = v(vlogic) / v(nominal)
meas tran t_back20 when supply=0.5 rise=1 from=70u
meas tran t_ok20 when level=0.5 rise=1 from=70.5u
let drop20_hold_us = 1e6 * (t_ok20 - t_back20)
echo "drop20_hold_us = $&drop20_hold_us"
.endc
.end
