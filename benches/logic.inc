* calibration logic in d_cosim, fed by a 1 MHz clock that runs while ready is low
vclock clock 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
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
+ [ready runl c4 c3 c2 c1 c0] from_logic
.model to_logic adc_bridge(in_low={0.3*vlogic} in_high={0.7*vlogic})
.model from_logic dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=5n t_fall=5n)

* the logic's output drivers and the comparator inputs are kit cells on vlogic
xb4 t4 c4 vlogic 0 sg13g2_buf_1
xb3 t3 c3 vlogic 0 sg13g2_buf_1
xb2 t2 c2 vlogic 0 sg13g2_buf_1
xb1 t1 c1 vlogic 0 sg13g2_buf_1
xb0 t0 c0 vlogic 0 sg13g2_buf_1
xbr run runl vlogic 0 sg13g2_buf_1
xbc cmpbuf cmp vlogic 0 sg13g2_buf_1
xbv vinokbuf vin_ok vlogic 0 sg13g2_buf_1
