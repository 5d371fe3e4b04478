* run at tt, 3.3 v, 27 c
.param vdd=3.3
.include cells.spice
.subckt litos_core vin vss vlogic ibias ref vout sense trim4 trim3 trim2 trim1 trim0  run cmp vin_ok
xbias vin vss vlogic ibias ref pbias nbias vin_ok litos_bias
xamp vin vss pbias nbias ref fb out2 gate load_a load_b runh runhb litos_erramp
xpass vin gate vout vss litos_pass
xdiv sense fb vss litos_divider
xpg vin vss vlogic nbias fb
+ pgood litos_pgood
cwgate gate vss 40f
.ends litos_core
xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok litos_core
rload vout 0 {1.2/iload}
.control
set num_threads=1
save vout vin vvin#branch vvlogic#branch
tran 10n 148u 0 50n
let ground = -i(vvin) - v(vout)/@rload[resistance] - i(vvlogic)
meas tran ground_a avg ground from=128u to=148u
let iq_ua = ground_a*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
