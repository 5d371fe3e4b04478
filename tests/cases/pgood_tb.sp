litos_pgood polarity, run gating, vin-absent output and supply current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/litos_pgood.sp
.param vin=3.3 vlogic=1.2
.temp 27

vlog vlogic 0 {vlogic}
vnominal nominal 0 {vlogic}

* vin absent for 5 us, then up
vsup vin 0 pwl(0 0 5u 0 6u {vin})

* pbias from a pmos diode at 5 ua, as in litos_bias
ibias pbias 0 pwl(0 0 5u 0 6u 5u)
xmpd pbias pbias vin vin sg13_hv_pmos w=4u l=2u

* run low from 30 to 40 us, vout at 1.0 v from 60 to 70 us
vrun run 0 pwl(0 {vlogic} 30u {vlogic} 30.01u 0 40u 0 40.01u {vlogic})
vrunb runb 0 pwl(0 0 30u 0 30.01u {vin} 40u {vin} 40.01u 0)
vout vout 0 pwl(0 1.2 60u 1.2 60.5u 1.0 70u 1.0 70.5u 1.2)
vref ref 0 0.6

* the block's own vin pin, for its current
vblock vin blockin 0
xdut blockin 0 vlogic pbias ref vout run runb pgood litos_pgood
cout pgood 0 5f

.options method=gear rshunt=1e12
.control
set num_threads=1
save pgood nominal vblock#branch vout#branch
tran 20n 95u 0 200n
let level = v(pgood) / v(nominal)
meas tran no_vin_max max level from=0 to=5u
meas tran high_first find level at=29u
meas tran run_low_max max level from=30.5u to=40u
meas tran run_back_max max level from=40u to=45u
meas tran high_again find level at=59u
meas tran vout_low_level find level at=62u
meas tran high_last find level at=95u

* rise delay after run returns, vout in regulation
meas tran t_rise when level=0.5 rise=1 from=40u to=60u
let run_delay_us = 1e6 * (t_rise - 40u)
echo "run_delay_us = $&run_delay_us"

* fall after vout crosses 93.75% on the 0.4 v/us drop
meas tran t_fall when level=0.5 fall=1 from=60u to=65u
let vout_delay_us = 1e6 * (t_fall - 60.1875u)
echo "vout_delay_us = $&vout_delay_us"

* current from vin and vout with pgood high
let block = i(vblock) - i(vout)
meas tran block_a avg block from=24u to=29u
let block_ua = 1e6 * block_a
echo "block_ua = $&block_ua"
.endc
.end
