LITOS power-good thresholds and delays of litos_pgood, biased by litos_bias, run high

* vin absent for 10 us with vout at 1.2 v, then vin up
vvin vin 0 pwl(0 0 10u 0 12u {vdd})
vvlogic vlogic 0 {vlogic}
vhalf half 0 {0.5*vlogic}
vrefsrc refsrc 0 0.6
rrefsrc refsrc ref 10k
iibias vin ibias 5u
cibias ibias 0 1p
xbias vin 0 vlogic ibias ref pbias nbias vin_ok litos_bias
cnbias nbias 0 30f
cpbias pbias 0 30f

* vout through 1 kohm: down across the falling threshold at 1 mv/us, up across the
* rising one at the same rate, then a drop to 1.0 v and a return, each in 1 us
vsource source 0 pwl(0 1.2 50u 1.2 55u 1.15 115u 1.09 120u 1.12 180u 1.18 185u 1.2
+ 220u 1.2 221u 1.0 240u 1.0 241u 1.2 290u 1.2)
rsource source vout 1k
cvout vout 0 50f

* the block's own supply pins, for its current
vblockin vin blockin 0
vblocklogic vlogic blocklogic 0
xdut blockin 0 blocklogic pbias ref vout blocklogic 0 pgood litos_pgood
cref ref 0 20f
xbpg pgoodbuf pgood vlogic 0 sg13g2_buf_1

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear rshunt=1e12
.control
set num_threads=1
save vout source vin pgood half xdut.fault vblockin#branch vblocklogic#branch
tran 20n 290u 0 200n

meas tran no_vin_v max v(pgood) from=0 to=10u

* falling threshold at pgood, rising threshold at the comparator since pgood waits for the delay
let fault_level = v(xdut.fault) - 0.5*v(vin)
meas tran vout_fall find v(vout) when v(pgood)=v(half) fall=1 from=50u to=120u
meas tran vout_rise find v(vout) when fault_level=0 fall=1 from=120u to=185u
let fall_pct = 100*vout_fall/1.2
let rise_pct = 100*vout_rise/1.2
let hysteresis_pct = rise_pct - fall_pct
echo "fall_pct = $&fall_pct"
echo "rise_pct = $&rise_pct"
echo "hysteresis_pct = $&hysteresis_pct"

* delays from the crossing of each threshold to pgood at half of vlogic
let below = v(vout) - vout_fall
let above = v(vout) - vout_rise
meas tran t_drop when below=0 fall=1 from=218u to=230u
meas tran t_low when v(pgood)=v(half) fall=1 from=218u to=240u
meas tran t_return when above=0 rise=1 from=238u to=245u
meas tran t_high when v(pgood)=v(half) rise=1 from=238u to=290u
let fall_delay_us = 1e6*(t_low - t_drop)
let rise_delay_us = 1e6*(t_high - t_return)
echo "fall_delay_us = $&fall_delay_us"
echo "rise_delay_us = $&rise_delay_us"

* the block's current from vin, vout and vlogic with pgood high
let block = i(vblockin) + i(vblocklogic) + (v(source) - v(vout))/1k
meas tran block_a avg block from=200u to=218u
let block_ua = 1e6*block_a
echo "block_ua = $&block_ua"
.endc
.end
