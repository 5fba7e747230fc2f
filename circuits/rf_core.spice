.subckt rf_core b1_p b1_n c1_p c1_n b2_p b2_n c2_p c2_n b3_p b3_n c3_p c3_n
+ code5 code4 code3 code2 code1 code0 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn vb1 vb3
+ rep_tail ref_drain level vddd vss

* the core's vss leaves through one exit of at most 0.1 ohm, about 3 mV at its 30 mA, because the
* references now sit inside and only the stage_bias mirrors and the comparator see that offset
xin b1_p b1_n c1_p c1_n vb1 vss input_stage
xvga b2_p b2_n c2_p c2_n tail_main tail_steer vss vga_stage
xout b3_p b3_n c3_p c3_n vb3 vss output_stage
xdac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn rep_tail ref_drain level vddd vss tail_dac

* neutralization
xcn1p b1_p c1_n cap_cmim w=1.75u l=1.75u ; 4.6 fF, 0.88 of the input pair's Ccb, centres K over the corners
xcn1n b1_n c1_p cap_cmim w=1.75u l=1.75u ; matches xcn1p
xcn3p b3_p c3_n cap_cmim w=2.27u l=2.27u ; 7.7 fF, 0.88 of the output pair's Ccb
xcn3n b3_n c3_p cap_cmim w=2.27u l=2.27u ; matches xcn3p
.ends rf_core
