litos_downshift trip level, supply current and output polarity
.lib cornerMOShv.lib mos_tt
.include spice/litos_downshift.sp
.param vin=3.3 vlogic=1.2
.temp 27

vsup vin 0 {vin}
vlog vlogic 0 {vlogic}
ven en 0 {vin}

* bias diode as in litos_bias
ibias 0 nbias 5u
xmnd nbias nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2

* in is swept as the source-gate voltage of the replica, stepped across the trip level in the transient
vsg vin in dc 0 pwl(0 0.5 1u 0.5 1.01u 1.6 3u 1.6 3.01u 0.5)
xdut vin 0 vlogic nbias in en out litos_downshift
cout out 0 5f

* pass device on its own supply, drain at the regulated output
vpsup psup 0 {vin}
vpass drain 0 1.2
xmpass drain in psup psup sg13_hv_pmos w=550u l=0.4u ng=55

.control
set num_threads=1

dc vsg 0 2.7 1m
let vsource_gate = v(vin) - v(in)
let ipass = i(vpass)
let ivin = -i(vsup)
let level = v(out) / v(vlogic)
meas dc vsg_trip find vsource_gate when level=0.5
meas dc vsg_10ma find vsource_gate when ipass=10m
meas dc ipass_trip find ipass when level=0.5
meas dc out_in_high find level at=0
meas dc out_in_low find level at=2.69
meas dc ivin_peak max ivin
meas dc ivin_in_high find ivin at=0
meas dc ivin_in_low find ivin at=2.69
meas dc vsg_1ma find vsource_gate when ipass=1m
meas dc vsg_20ma find vsource_gate when ipass=20m
let trip_offset = 1000 * (vsg_trip - vsg_10ma)

* worst distance of the trip from the run level of out2 over 1 to 20 ma
let run_level_error_mv = 1000 * max(abs(vsg_trip - vsg_1ma), abs(vsg_20ma - vsg_trip))
let run_level_error_10ma_mv = 1000 * max(abs(vsg_10ma - vsg_1ma), abs(vsg_20ma - vsg_10ma))
echo "run_level_error_mv = $&run_level_error_mv"
echo "run_level_error_10ma_mv = $&run_level_error_10ma_mv"
let ipass_trip_ma = 1000 * ipass_trip
let ivin_peak_ua = 1e6 * ivin_peak
let ivin_in_high_ua = 1e6 * ivin_in_high
let ivin_in_low_ua = 1e6 * ivin_in_low
echo "trip_offset_mv = $&trip_offset"
echo "ipass_trip_ma = $&ipass_trip_ma"
echo "ivin_peak_ua = $&ivin_peak_ua"
echo "ivin_in_high_ua = $&ivin_in_high_ua"
echo "ivin_in_low_ua = $&ivin_in_low_ua"

tran 2n 5u
let level = v(out) / v(vlogic)
let vsource_gate = v(vin) - v(in)
meas tran t_in_low find time when vsource_gate=1.05 rise=1
meas tran t_out_low find time when level=0.5 fall=1
meas tran t_in_high find time when vsource_gate=1.05 fall=1
meas tran t_out_high find time when level=0.5 rise=1
let delay_fall_ns = 1e9 * (t_out_low - t_in_low)
let delay_rise_ns = 1e9 * (t_out_high - t_in_high)
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"

* en low with in high
alter ven dc=0
op
let out_en_low = v(out) / v(vlogic)
let ivin_en_low_ua = -1e6 * i(vsup)
echo "out_en_low = $&out_en_low"
echo "ivin_en_low_ua = $&ivin_en_low_ua"

* vlogic absent with en high and in high
reset
alter vlog dc=0
op
let out_vlogic_off_v = v(out)
echo "out_vlogic_off_v = $&out_vlogic_off_v"
.endc
.end
