.subckt arrow_taper rfin rfout vcc_in vcc_vga vcc_out vcc_bias vddd vss iref clk rst_n comp bias_ready
+ code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0

* signal path
xbalun_in rfin vss b1_p b1_n vb1 vss balun_in
xt1 c1_p c1_n vcc_in b2_p b2_n vb2 vss interstage
xt2 c2_p c2_n vcc_vga b3_p b3_n vb3 vss interstage
xbalun_out c3_p c3_n vcc_out rfout vss vss balun_out
xcore b1_p b1_n c1_p c1_n b2_p b2_n c2_p c2_n b3_p b3_n c3_p c3_n
+ gate5 gate4 gate3 gate2 gate1 gate0 gate_n5 gate_n4 gate_n3 gate_n2 gate_n1 gate_n0 vbn vb1 vb3
+ rep_tail ref_drain level vddd vss rf_core

* gain-stage base feed, base current only (about 30 uA, under 10 mV)
xrvb2 vcc_vga vb2 vss rppd w=2u l=1u

* bias and calibration
xcore_bias iptat vcc_bias vss bias_core
xtrim iptat tgate4 tgate3 tgate2 tgate1 tgate0 vbn ref_drain level iref1 iref3 vcc_bias vddd vss trim_mirror
xstage_bias iref1 iref3 vb1 vb3 vcc_bias vss stage_bias
xsense rep_tail vb2 iref sense_rep sense_ref vcc_bias vss cal_sense
xcomp sense_ref sense_rep clk_buf rst_buf comp_raw vddd vss comparator
xmonitor vcc_bias vddd vss bias_ready iptat supply_monitor

* logic to analog gates
* each bit's switch pair is driven make before break, so the bit's drain never floats
xdrive5 code5 gate5 gate_n5 vddd vss switch_driver l_series=23u
xdrive4 code4 gate4 gate_n4 vddd vss switch_driver l_series=46u
xdrive3 code3 gate3 gate_n3 vddd vss switch_driver l_series=92u
xdrive2 code2 gate2 gate_n2 vddd vss switch_driver l_series=92u
xdrive1 code1 gate1 gate_n1 vddd vss switch_driver l_series=92u
xdrive0 code0 gate0 gate_n0 vddd vss switch_driver l_series=92u

* trim, clock, reset and comparator buffers
xbuf_trim4 tgate4 trim4 vddd vss sg13g2_buf_1
xbuf_trim3 tgate3 trim3 vddd vss sg13g2_buf_1
xbuf_trim2 tgate2 trim2 vddd vss sg13g2_buf_1
xbuf_trim1 tgate1 trim1 vddd vss sg13g2_buf_1
xbuf_trim0 tgate0 trim0 vddd vss sg13g2_buf_1
xbuf_clk clk_buf clk vddd vss sg13g2_buf_2
xbuf_rst rst_buf rst_n vddd vss sg13g2_buf_1
xbuf_comp comp comp_raw vddd vss sg13g2_buf_2

* wire estimates, about 0.2 fF/um on the long runs
cw_vbn vbn vss 40f
cw_ref_drain ref_drain vss 40f
cw_level level vss 40f
cw_rep_tail rep_tail vss 40f
cw_vb1 vb1 vss 20f
cw_vb3 vb3 vss 20f
cw_vb2 vb2 vss 20f
cw_sense_rep sense_rep vss 30f
cw_sense_ref sense_ref vss 30f
cw_gate5 gate5 vss 15f
cw_gate4 gate4 vss 15f
cw_gate3 gate3 vss 15f
cw_gate2 gate2 vss 15f
cw_gate1 gate1 vss 15f
cw_gate0 gate0 vss 15f
cw_gate_n5 gate_n5 vss 15f
cw_gate_n4 gate_n4 vss 15f
cw_gate_n3 gate_n3 vss 15f
cw_gate_n2 gate_n2 vss 15f
cw_gate_n1 gate_n1 vss 15f
cw_gate_n0 gate_n0 vss 15f

* supply decoupling, 4 x 1.2 pF mim per supply
xdec_in1 vcc_in vss cap_cmim w=28u l=28u
xdec_in2 vcc_in vss cap_cmim w=28u l=28u
xdec_in3 vcc_in vss cap_cmim w=28u l=28u
xdec_in4 vcc_in vss cap_cmim w=28u l=28u
xdec_vga1 vcc_vga vss cap_cmim w=28u l=28u
xdec_vga2 vcc_vga vss cap_cmim w=28u l=28u
xdec_vga3 vcc_vga vss cap_cmim w=28u l=28u
xdec_vga4 vcc_vga vss cap_cmim w=28u l=28u
xdec_out1 vcc_out vss cap_cmim w=28u l=28u
xdec_out2 vcc_out vss cap_cmim w=28u l=28u
xdec_out3 vcc_out vss cap_cmim w=28u l=28u
xdec_out4 vcc_out vss cap_cmim w=28u l=28u
xdec_bias1 vcc_bias vss cap_cmim w=28u l=28u
xdec_bias2 vcc_bias vss cap_cmim w=28u l=28u
xdec_vddd1 vddd vss cap_cmim w=28u l=28u
xdec_vddd2 vddd vss cap_cmim w=28u l=28u
.ends arrow_taper
