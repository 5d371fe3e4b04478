* calibration logic in d_cosim, fed by a 1 MHz clock that runs while ready is low
* with hold set, the trim inputs take the bench's code, run is held high and the
* clock stops after one cycle, since its edges only cost time steps then.
* clock_pulses (0 for a clock that never stops) ends the source's edges in a bench
* with one enable: each edge costs some ten time steps after ready too, where the
* gate only masks it
vclock clock 0 pulse(0 {vlogic} 0.5u 5n 5n 495n {1u + hold} {clock_pulses})
aclock [clock en] [clock_d en_d] to_logic
acmp [cmpbuf vinokbuf] [cmp_d vin_ok_d] to_logic
aready_inv ready_d ready_n_d gate_inv
aclock_gate [clock_d ready_n_d] clock_g_d gate_and
.model gate_inv d_inverter(rise_delay=1n fall_delay=1n)
.model gate_and d_and(rise_delay=1n fall_delay=1n)

* d_cosim maps vector bits msb first
acal [cmp_d vin_ok_d en_d clock_g_d]
+ [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d] litos_cal
.model litos_cal d_cosim simulation="$ROOT/build/cosim/litos_cal_cosim.so"

aout [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready sr s4 s3 s2 s1 s0] from_logic
.model to_logic adc_bridge(in_low={0.3*vlogic} in_high={0.7*vlogic})
.model from_logic dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=5n t_fall=5n)

* bench selector ahead of the kit buffers
bc4 c4 0 v = hold*vlogic*(floor(code/16)-2*floor(code/32)) + (1-hold)*v(s4)
bc3 c3 0 v = hold*vlogic*(floor(code/8)-2*floor(code/16)) + (1-hold)*v(s3)
bc2 c2 0 v = hold*vlogic*(floor(code/4)-2*floor(code/8)) + (1-hold)*v(s2)
bc1 c1 0 v = hold*vlogic*(floor(code/2)-2*floor(code/4)) + (1-hold)*v(s1)
bc0 c0 0 v = hold*vlogic*(code-2*floor(code/2)) + (1-hold)*v(s0)
bcr cr 0 v = hold*vlogic + (1-hold)*v(sr)

xb4 t4 c4 vlogic 0 sg13g2_buf_1
xb3 t3 c3 vlogic 0 sg13g2_buf_1
xb2 t2 c2 vlogic 0 sg13g2_buf_1
xb1 t1 c1 vlogic 0 sg13g2_buf_1
xb0 t0 c0 vlogic 0 sg13g2_buf_1
xbr run cr vlogic 0 sg13g2_buf_1
xbc cmpbuf cmp vlogic 0 sg13g2_buf_1
xbv vinokbuf vin_ok vlogic 0 sg13g2_buf_1
xbpg pgoodbuf pgood vlogic 0 sg13g2_buf_1
