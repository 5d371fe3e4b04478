LITOS trim SAR restart test, litos_cal under d_cosim

* stimulus
* en drops at 7 us with bit 3 on trial and returns at 9 us
vvin_ok vin_ok 0 1.2
ven en 0 pwl(0 0 2u 0 2.005u 1.2 7u 1.2 7.005u 0 9u 0 9.005u 1.2)
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 0.495u 1u)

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
tran 10n 26u

meas tran code_mid_v find v(trim_code) at=6.9u
meas tran ready_mid_v find v(ready) at=6.9u
meas tran code_off_v find v(trim_code) at=8u
meas tran t_ready_s when v(ready)=0.6 rise=1
meas tran ready_v find v(ready) at=25u
meas tran code_v find v(trim_code) at=25u

* results
let code_before_en_low = floor(code_mid_v + 0.5)
let ready_before_en_low = ready_mid_v gt 0.6
let code_while_en_low = floor(code_off_v + 0.5)
let code = floor(code_v + 0.5)
let ready = ready_v gt 0.6
let t_ready_us = t_ready_s * 1e6
echo "code_before_en_low = $&code_before_en_low"
echo "ready_before_en_low = $&ready_before_en_low"
echo "code_while_en_low = $&code_while_en_low"
echo "code = $&code"
echo "ready = $&ready"
echo "t_ready_us = $&t_ready_us"
.endc

.end
