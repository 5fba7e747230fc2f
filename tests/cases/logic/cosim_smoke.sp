d_cosim smoke test of the calibration logic
* Rising clock edges fall at 50 ns + k*100 ns and the logic reads comp on the falling
* edges between them. Reset is released at 237 ns and bias_ready rises at 1.013 us, so
* the top code is read at 2.3 us and the five decisions at 2.7, 3.1, 3.5, 3.9 and 4.3 us.
* The pattern 1 1 0 0 1 0 leaves trim at 13. The gain word moves from 1 to 4 during the
* search, and the code must stay 0 until cal_done.

vclk clk 0 pulse(0 1.2 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 237n 0 238n 1.2)
vg3 g3 0 0
vg2 g2 0 pwl(0 0 2.9u 0 2.901u 1.2)
vg1 g1 0 0
vg0 g0 0 pwl(0 1.2 2.9u 1.2 2.901u 0)
vcomp comp 0 pwl(0 1.2 2.76u 1.2 2.761u 0 3.76u 0 3.761u 1.2 4.06u 1.2 4.061u 0)
vready bias_ready 0 pwl(0 0 1.013u 0 1.014u 1.2)

aadc [clk rst_n g3 g2 g1 g0 comp bias_ready] [clk_d rst_n_d g3_d g2_d g1_d g0_d comp_d ready_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

alogic [clk_d rst_n_d g3_d g2_d g1_d g0_d comp_d ready_d]
+ [t4_d t3_d t2_d t1_d t0_d c5_d c4_d c3_d c2_d c1_d c0_d done_d error_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["../../../build/logic/arrow_taper_logic.vvp"] delay=1p

adac [t4_d t3_d t2_d t1_d t0_d c5_d c4_d c3_d c2_d c1_d c0_d done_d error_d]
+ [trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 cal_done cal_error] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 1n 5.1u
meas tran done_early find v(cal_done) at=4.3u
meas tran search5 find v(code5) at=3.1u
meas tran search4 find v(code4) at=3.1u
meas tran search3 find v(code3) at=3.1u
meas tran search2 find v(code2) at=3.1u
meas tran search1 find v(code1) at=3.1u
meas tran search0 find v(code0) at=3.1u
let gain_code_search = 32*(search5 gt 0.6) + 16*(search4 gt 0.6) + 8*(search3 gt 0.6) + 4*(search2 gt 0.6) + 2*(search1 gt 0.6) + (search0 gt 0.6)
let last = length(time) - 1
let trim_code = 16*(v(trim4)[last] gt 0.6) + 8*(v(trim3)[last] gt 0.6) + 4*(v(trim2)[last] gt 0.6) + 2*(v(trim1)[last] gt 0.6) + (v(trim0)[last] gt 0.6)
let gain_code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
let done_final = v(cal_done)[last] gt 0.6
let error_final = v(cal_error)[last] gt 0.6
let done_before = done_early gt 0.6
echo "trim_code = $&trim_code"
echo "gain_code = $&gain_code"
echo "cal_done = $&done_final"
echo "cal_error = $&error_final"
echo "cal_done_early = $&done_before"
echo "gain_code_search = $&gain_code_search"
quit
.endc
.end
