LITOS power sequences: VLOGIC late, REF late and a re-enable, with en tied high

.param iload=1m esr=0.01 hold=0 code=16 clock_pulses=0
.param vlogic_late=1 ref_late=0
.include spice/litos_core.sp
.include benches/board.inc
.include benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {1.2/iload}
vvin vin 0 pwl(0 0 10u {vdd})

* vlogic may rise from 40 to 50 us, ref from 40 to 60 us
vvlogic vlogic 0 pwl(0 {vlogic*(1-vlogic_late)} 40u {vlogic*(1-vlogic_late)} 50u {vlogic})
vrefsrc refsrc 0 pwl(0 {0.6*(1-ref_late)} 40u {0.6*(1-ref_late)} 60u 0.6)

* half of the nominal vlogic, the level at which vlogic and vin_ok are timed
vhalf half 0 {0.5*vlogic}

* the cosim has no supply of its own, so en reads high from the start, as it
* would to flops that wake with en tied to vlogic; only vin_ok can hold them in off
* en falls at 215 us for 10 us in the second run, after the soft start has ended
ven en 0 pwl(0 {vlogic} 215u {vlogic} 215.01u {vlogic*(1-ref_late)} 225u {vlogic*(1-ref_late)}
+ 225.01u {vlogic})

* with vin at 0 the first time point needs a shunt on every node to start
.options method=gear rshunt=1e12
.control
set num_threads=1
save vout ready vlogic vin_ok ref half t4 t3 t2 t1 t0
save pgood

* vin up with vlogic at 0, then vlogic late
tran 10n 210u 0 50n
meas tran no_vlogic_vout_max_v max v(vout) from=0 to=40u
meas tran no_vlogic_pgood_max_v max v(pgood) from=0 to=40u
meas tran vlogic_ramp_pgood_max_v max v(pgood) from=40u to=50u
meas tran t_vlogic_half when v(vlogic)=v(half) rise=1
meas tran t_vin_ok_half when v(vin_ok)=v(half) rise=1
meas tran vlogic_late_vout_v avg v(vout) from=200u to=210u
let vlogic_late_reset_us = (t_vin_ok_half - t_vlogic_half)*1e6
echo "vlogic_late_reset_us = $&vlogic_late_reset_us"
meas tran vl4 find v(t4) at=205u
meas tran vl3 find v(t3) at=205u
meas tran vl2 find v(t2) at=205u
meas tran vl1 find v(t1) at=205u
meas tran vl0 find v(t0) at=205u
let vlogic_late_code = 16*(vl4 gt 0.6) + 8*(vl3 gt 0.6) + 4*(vl2 gt 0.6) + 2*(vl1 gt 0.6) + (vl0 gt 0.6)
echo "vlogic_late_code = $&vlogic_late_code"

* ref late, then en low from 215 to 225 us. after a re-enable the soft start
* first lets the charged output fall through the load, so at ss and 125 c the
* output is back within 1% only some 160 us later
alterparam vlogic_late=0
alterparam ref_late=1
reset
tran 10n 410u 0 50n
meas tran ref_late_ref_v find v(ref) when v(vin_ok)=v(half) rise=1
meas tran ref_late_vout_v avg v(vout) from=205u to=215u
meas tran rl4 find v(t4) at=210u
meas tran rl3 find v(t3) at=210u
meas tran rl2 find v(t2) at=210u
meas tran rl1 find v(t1) at=210u
meas tran rl0 find v(t0) at=210u
let ref_late_code = 16*(rl4 gt 0.6) + 8*(rl3 gt 0.6) + 4*(rl2 gt 0.6) + 2*(rl1 gt 0.6) + (rl0 gt 0.6)
echo "ref_late_code = $&ref_late_code"
meas tran off_vout_v find v(vout) at=225u
meas tran reenable_vout_v avg v(vout) from=400u to=410u
.endc
.end
