.subckt comparator inp inn clk rst_n out vddd vss

* preamplifier, always on
* The inputs sit within 0.1 V of VDDD, so a StrongARM driven directly pushes its input pair into
* triode once the latch conducts and the latch mismatch reaches the input almost unattenuated.
* This stage lowers the common mode to about VDDD - 0.23 V and gives a gain of about 3.
* 160 um2 each: the pair sets the offset, 0.31 mV a device
xm_amp_inp amp_n inp amp_tail vss sg13_lv_nmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xm_amp_inn amp_p inn amp_tail vss sg13_lv_nmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* 19 kohm: 0.23 V drop leaves the pair 0.2 V of drain headroom at every corner
* w=2u: the kit's 10 nm width mismatch of a 1 um resistor alone gave 0.16 mV at the input
xr_amp_p vddd amp_p vss rppd w=2u l=144u
xr_amp_n vddd amp_n vss rppd w=2u l=144u
* 31 kohm: 25 uA in all, and the drop tracks the input common mode
xr_amp_tail amp_tail vss vss rppd w=1u l=120u

* strongarm tail, clocked and held off while rst_n is low
* w=1u l=3u: a weak tail keeps the input pair near weak inversion during integration
* A stronger tail (w=2u l=1u) raised the offset sigma from 0.45 to 1.5 mV.
xm_clk tail clk tail_rst vss sg13_lv_nmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_rst tail_rst rst_n vss vss sg13_lv_nmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 64 um2 each: 0.49 mV a device, divided by the preamplifier gain
xm_inp node_p amp_p tail vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xm_inn node_n amp_n tail vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* cross-coupled pair; amp_p above amp_n pulls out_m low
* 16 um2 nmos and 8 um2 pmos, each under 0.15 mV at the input
xm_latch_m out_m out_p node_p vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm_latch_p out_p out_m node_n vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm_load_m out_m out_p vddd vddd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm_load_p out_p out_m vddd vddd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* precharge while clk is low
* minimum length: off before the latch acts, so their mismatch hardly matters
xm_pre_m out_m clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_pre_p out_p clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_pre_node_p node_p clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_pre_node_n node_n clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* equal inverter loads on both outputs, then the sr latch
* out holds through precharge, and also when neither input can discharge its side
xinv_set set out_m vddd vss sg13g2_inv_1
xinv_reset reset out_p vddd vss sg13g2_inv_1
xinv_clear clear rst_n vddd vss sg13g2_inv_1
xnor_q out reset out_n clear vddd vss sg13g2_nor3_1
xnor_qn out_n set out vddd vss sg13g2_nor2_1
.ends comparator
