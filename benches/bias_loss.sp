LITOS IBIAS lost while the regulator runs at 1 mA

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=100
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}
vvin vin 0 pwl(0 0 2u {vdd})
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6
ven en 0 pwl(0 0 1u 0 1.01u {vlogic})

* the board's 5 ua drawn back off the pin from 170 us, with a 1 us edge, once a
* start-up of up to 100 us and its ringing at 1 ma have ended
iloss ibias vin pwl(0 0 170u 0 171u 5u)

* half of the nominal vlogic, the level at which vin_ok is timed
vhalf half 0 {0.5*vlogic}

* with vin at 0 the first time point needs a shunt on every node to start
.options method=gear rshunt=1e12
.control
set num_threads=1
save vout ready vin_ok half xcore.nbias xcore.gate
tran 10n 230u 0 50n
meas tran bias_loss_vout_before_v avg v(vout) from=165u to=170u
meas tran t_vin_ok_fall when v(vin_ok)=v(half) fall=1
let bias_loss_vin_ok_us = (t_vin_ok_fall - 170.5u)*1e6
meas tran bias_loss_vout_max_v max v(vout) from=170u to=230u
meas tran bias_loss_ready_v find v(ready) at=230u
meas tran bias_loss_gate_v find v(xcore.gate) at=230u
echo "bias_loss_vin_ok_us = $&bias_loss_vin_ok_us"
.endc
.end
