* arrow_taper biased from dc supplies, gain word and trim held by the bench

.param word = 15
.param trim_word = 14
.param iref_target = 0.5m
.param supply_step = 0
.param t_supply_step = 50p
* dac code held at 0 while the trim search runs, as in the logic until cal_done
.param trim_search = 0
.param code = {(trim_search > 0.5) ? 0 : gain_rom(word)}

.func bit(value, k) {floor(value / 2 ** k) - 2 * floor(value / 2 ** (k + 1))}

* supplies through their board resistance
* with vcc_rail = 1 each pin takes its bond wire and pad instead, so that the on-chip rail and the
* decoupling are the only path between the pins at RF; the 1e12 ohm branches stand for an open
.param vcc_rail = 0
.param board_ohms = {(vcc_rail > 0.5) ? 1e12 : 0.05}
.param bond_ohms = {(vcc_rail > 0.5) ? 0.2 : 1e12}
.param bond_henry = 0.5n
.param pad_ohms = {(vcc_rail > 0.5) ? 1 : 1e12}
.param pad_farad = 50f
vcc_src vcc_s 0 pwl(0 {vdd} {t_supply_step} {vdd} {t_supply_step + 2p} {vdd + supply_step})
vin_meter vcc_s vcc_in_s 0
vvga_meter vcc_s vcc_vga_s 0
vout_meter vcc_s vcc_out_s 0
vbias_meter vcc_s vcc_bias_s 0
rin_supply vcc_in_s vcc_in {board_ohms}
rvga_supply vcc_vga_s vcc_vga {board_ohms}
rout_supply vcc_out_s vcc_out {board_ohms}
rbias_supply vcc_bias_s vcc_bias {board_ohms}

* bond wires, about 1 mm, and 80 um pads on TopMetal2
rin_bond vcc_in_s in_bond {bond_ohms}
rvga_bond vcc_vga_s vga_bond {bond_ohms}
rout_bond vcc_out_s out_bond {bond_ohms}
rbias_bond vcc_bias_s bias_bond {bond_ohms}
lin_bond in_bond vcc_in {bond_henry}
lvga_bond vga_bond vcc_vga {bond_henry}
lout_bond out_bond vcc_out {bond_henry}
lbias_bond bias_bond vcc_bias {bond_henry}
rin_pad vcc_in in_pad {pad_ohms}
rvga_pad vcc_vga vga_pad {pad_ohms}
rout_pad vcc_out out_pad {pad_ohms}
rbias_pad vcc_bias bias_pad {pad_ohms}
cin_pad in_pad 0 {pad_farad}
cvga_pad vga_pad 0 {pad_farad}
cout_pad out_pad 0 {pad_farad}
cbias_pad bias_pad 0 {pad_farad}

* on-chip rail joining the four vcc pins, off unless vcc_rail = 1
* estimate: TopMetal2 at 0.011 ohm/sq, 20 um wide and 300 um between pins, about 0.2 nH
.param rail_ohms = 0.17
.param rail_henry = 0.2n
.param rail_link = {(vcc_rail > 0.5) ? rail_ohms : 1e12}
lrail_in vcc_in rail_in {rail_henry}
rrail_in rail_in vcc_vga {rail_link}
lrail_out vcc_out rail_out {rail_henry}
rrail_out rail_out vcc_vga {rail_link}
lrail_bias vcc_bias rail_bias {rail_henry}
rrail_bias rail_bias vcc_vga {rail_link}

vddd_src vddd_s 0 {vddd}
rddd vddd_s vddd 0.1

* logic outputs as static levels through 50 ohm
vcode5 code5_s 0 {vddd * bit(code, 5)}
vcode4 code4_s 0 {vddd * bit(code, 4)}
vcode3 code3_s 0 {vddd * bit(code, 3)}
vcode2 code2_s 0 {vddd * bit(code, 2)}
vcode1 code1_s 0 {vddd * bit(code, 1)}
vcode0 code0_s 0 {vddd * bit(code, 0)}
rcode5 code5_s code5 50
rcode4 code4_s code4 50
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50
vtrim4 trim4_s 0 {vddd * bit(trim_word, 4)}
vtrim3 trim3_s 0 {vddd * bit(trim_word, 3)}
vtrim2 trim2_s 0 {vddd * bit(trim_word, 2)}
vtrim1 trim1_s 0 {vddd * bit(trim_word, 1)}
vtrim0 trim0_s 0 {vddd * bit(trim_word, 0)}
rtrim4 trim4_s trim4 50
rtrim3 trim3_s trim3 50
rtrim2 trim2_s trim2 50
rtrim1 trim1_s trim1 50
rtrim0 trim0_s trim0 50

* comparator idle
rclk clk 0 50
rrst rst_n 0 50

* bench reference sink
viref_meter iref iref_s 0
iref_sink iref_s 0 {iref_target}

xdut rfin rfout vcc_in vcc_vga vcc_out vcc_bias vddd 0 iref clk rst_n comp bias_ready
+ code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 arrow_taper
