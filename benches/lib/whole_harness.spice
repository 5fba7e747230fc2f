* supplies, clock, reset, reference and the logic around arrow_taper

.param t_ramp = 1u
.param vcc_delay = 0
.param t_reset = 1.2u
.param iref_target = 0.5m
.param iref_on = 1

* supplies through their board resistance
vddd_src vddd_s 0 pwl(0 0 {t_ramp} {vddd})
rddd vddd_s vddd 0.1
vcc_src vcc_ramp 0 pwl(0 0 {vcc_delay + 10n} 0 {vcc_delay + 10n + t_ramp} {vdd})
* vcc_offset is 0 V unless a bench drives it, as slow_ramp.sp does to hold vcc at the monitor's trip
bvcc_offset vcc_s vcc_ramp v = v(vcc_offset)
rvcc_offset vcc_offset 0 1meg
vin_meter vcc_s vcc_in_s 0
vvga_meter vcc_s vcc_vga_s 0
vout_meter vcc_s vcc_out_s 0
vbias_meter vcc_s vcc_bias_s 0
rin_supply vcc_in_s vcc_in 0.05
rvga_supply vcc_vga_s vcc_vga 0.05
rout_supply vcc_out_s vcc_out 0.05
rbias_supply vcc_bias_s vcc_bias 0.05

* 10 MHz calibration clock and reset, 1 ns edges through 50 ohm
vclk clk_s 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})
rrst rst_s rst_n 50

* bench reference sink with about 50 mV of compliance
viref_meter iref iref_s 0
bref iref_s 0 i = {iref_target * iref_on} * (1 - exp(-max(v(iref_s), 0) / 0.01))

* rf ports
rrf_src rf_s rfin 50
rrf_load rfout 0 50

xdut rfin rfout vcc_in vcc_vga vcc_out vcc_bias vddd 0 iref clk rst_n comp bias_ready
+ code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 arrow_taper

* logic in icarus, fed through the gain word pins
aadc [clk rst_n gain3 gain2 gain1 gain0 comp bias_ready] [clk_d rst_d gain3_d gain2_d gain1_d gain0_d comp_d ready_d] logic_in
.model logic_in adc_bridge(in_low = {vddd / 2} in_high = {vddd / 2} rise_delay = 10p fall_delay = 10p)
alogic [clk_d rst_d gain3_d gain2_d gain1_d gain0_d comp_d ready_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d code5_d code4_d code3_d code2_d code1_d code0_d done_d error_d] logic
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/logic/arrow_taper_logic.vvp"] delay = 10p
adac [trim4_d trim3_d trim2_d trim1_d trim0_d code5_d code4_d code3_d code2_d code1_d code0_d done_d error_d]
+ [trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 cal_done cal_error] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 100p t_fall = 100p)
