.subckt comparator inp inn clk rst_n out vddd vss

* tail, clocked and held off while rst_n is low
* w=4u l=0.5u: a slow integration keeps the input pair's gain ahead of the latch's own offset
xm_clk tail clk tail_rst vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_rst tail_rst rst_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair, 40 um2 each
xm_inp node_p inp tail vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xm_inn node_n inn tail vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u

* cross-coupled pair; inp above inn pulls out_m low
* l=0.5u latch devices: 4 um2 each, so their mismatch stays well under the input pair's
xm_latch_m out_m out_p node_p vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm_latch_p out_p out_m node_n vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm_load_m out_m out_p vddd vddd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm_load_p out_p out_m vddd vddd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* precharge while clk is low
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
