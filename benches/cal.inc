* calibration logic in d_cosim, fed by a 1 MHz clock that runs while ready is low.
* the bench's selector drives c4 to c0 and cr from the logic's s4 to s0 and sr.
* with hold set the clock stops after one cycle, since its edges only cost time
* steps then. clock_pulses (0 for a clock that never stops) ends the source's
* edges in a bench with one enable: each edge costs some twenty time steps after
* ready too, where the gate only masks it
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

xb4 t4 c4 vlogic 0 sg13g2_buf_1
xb3 t3 c3 vlogic 0 sg13g2_buf_1
xb2 t2 c2 vlogic 0 sg13g2_buf_1
xb1 t1 c1 vlogic 0 sg13g2_buf_1
xb0 t0 c0 vlogic 0 sg13g2_buf_1
xbr run cr vlogic 0 sg13g2_buf_1
xbc cmpbuf cmp vlogic 0 sg13g2_buf_1
xbv vinokbuf vin_ok vlogic 0 sg13g2_buf_1
xbpg pgoodbuf pgood vlogic 0 sg13g2_buf_1
