LITOS vin-ok trips and hysteresis of litos_bias alone, VIN ramped at 3 mV/us

* vin up to 2.0 v, to 2.6 v and back, then up to the corner's supply. the run
* starts from vin at 0 v, because a lone operating point at 2 v failed on a seed
vvin vin 0 pwl(0 0 5u 2.0 25u 2.0 225u 2.6 235u 2.6 435u 2.0 436u {vdd})
vvlogic vlogic 0 {vlogic}
vnominal nominal 0 {vlogic}
vrefsrc refsrc 0 0.6
rrefsrc refsrc ref 10k
iibias vin ibias 5u
cibias ibias 0 1p

* estimated wire loads of the core
xbias vin 0 vlogic ibias ref pbias nbias vin_ok litos_bias
cref ref 0 20f
cnbias nbias 0 30f
cpbias pbias 0 30f
cvin_ok vin_ok 0 5f

.options method=gear rshunt=1e12
.control
set num_threads=1
save vin vin_ok nominal vvin#branch
tran 50n 460u
let level = v(vin_ok) / v(nominal)
meas tran trip_rise_v find v(vin) when level=0.5 rise=1
meas tran trip_fall_v find v(vin) when level=0.5 fall=1
let hysteresis_mv = 1000 * (trip_rise_v - trip_fall_v)
let trip_headroom_mv = 1000 * (2.7 - trip_rise_v) - hysteresis_mv
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_headroom_mv = $&trip_headroom_mv"

* supply current once ok, the bench's 5 ua of ibias included
meas tran ivin avg vvin#branch from=450u to=460u
meas tran ok_level find level at=460u
let ivin_ua = -1e6 * ivin
echo "ivin_ua = $&ivin_ua"
.endc
.end
