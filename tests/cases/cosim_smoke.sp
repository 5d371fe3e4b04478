LITOS trim SAR smoke test, litos_cal under d_cosim

* stimulus
* the clock stops after 18 pulses, so en falls at 25 us with no clock edge
vvin_ok vin_ok 0 1.2
ven en 0 pwl(0 0 2u 0 2.005u 1.2 25u 1.2 25.005u 0)
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 0.495u 1u 18)

* comparator model, high while the trim code is 19 or more
btrim_code trim_code 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.2
bcmp cmp 0 v = 0.6 * (1 + tanh(20 * (v(trim_code) - 18.5)))

* bridges
ain [cmp vin_ok en clk] [cmp_d vin_ok_d en_d clk_d] logic_in
aout [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready run trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_in adc_bridge in_low=0.4 in_high=0.8
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=5n t_fall=5n

* calibration logic
* d_cosim maps vector bits msb first, so din[3] and dout[6] come first.
* The library path is relative to the working directory (the repository top).
acal [cmp_d vin_ok_d en_d clk_d]
+ [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d] litos_cal
.model litos_cal d_cosim simulation="build/cosim/litos_cal_cosim.so"

.control
set num_threads=1
tran 10n 30u

meas tran t_ready_s when v(ready)=0.6 rise=1
meas tran ready_v find v(ready) at=24u
meas tran run_v find v(run) at=24u
meas tran code_v find v(trim_code) at=24u
meas tran clock_v find v(clk) at=24.5u
meas tran run_after_v find v(run) at=25.1u
meas tran ready_after_v find v(ready) at=25.1u
meas tran code_after_v find v(trim_code) at=25.1u
meas tran t_run_fall_s when v(run)=0.6 fall=1

* results
let code = floor(code_v + 0.5)
let ready = ready_v gt 0.6
let run_before_en_low = run_v gt 0.6
let t_ready_us = t_ready_s * 1e6
let clock_after_stop = clock_v gt 0.6
let run_after_en_low = run_after_v gt 0.6
let ready_after_en_low = ready_after_v gt 0.6
let code_after_en_low = floor(code_after_v + 0.5)
let run_fall_delay_ns = (t_run_fall_s - 25u) * 1e9
echo "code = $&code"
echo "ready = $&ready"
echo "t_ready_us = $&t_ready_us"
echo "run_before_en_low = $&run_before_en_low"
echo "clock_after_stop = $&clock_after_stop"
echo "run_after_en_low = $&run_after_en_low"
echo "ready_after_en_low = $&ready_after_en_low"
echo "code_after_en_low = $&code_after_en_low"
echo "run_fall_delay_ns = $&run_fall_delay_ns"
.endc

.end
