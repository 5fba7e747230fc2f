.subckt trim_mirror iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1 iref3 vcc vddd vss

* input diode of 77.56 units of w=1u, outputs of 4x that per unit (fixed part 63.6 units)
* hv, because the lv device's drain sensitivity at this density moved the ratio 6% over the corners
* outputs at 4x the input current, so the pmos diode below settles well inside a clock
xmn_in drain_in iptat s_in vss sg13_hv_nmos w=77.56u l=4u ng=8 ad=14.7p as=17.6p pd=80.6u ps=101u
xmn_fix drain_sum iptat s_fix vss sg13_hv_nmos w=254.4u l=4u ng=32 ad=48.3p as=50.7p pd=267u ps=283u

* self-biased lv cascodes with equal density hold both drains near 0.3 V, so the ratio no longer moves with vcc
xmc_in iptat iptat drain_in vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmc_sum sum iptat drain_sum vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=6.8p as=9.2p pd=43.4u ps=62.2u

* trim bits, 16 8 4 2 1 output units
xmn_b4 drain_sum iptat s_b4 vss sg13_hv_nmos w=64u l=4u ng=8 ad=12.2p as=14.6p pd=67.0u ps=83.6u
xmn_b3 drain_sum iptat s_b3 vss sg13_hv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmn_b2 drain_sum iptat s_b2 vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
xmn_b1 drain_sum iptat s_b1 vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmn_b0 drain_sum iptat s_b0 vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* source switches, w in step with each branch's current, so every branch sees the same degeneration
* the input and fixed branches carry always-on copies for that reason
xsw_in s_in vddd vss vss sg13_lv_nmos w=77.56u l=0.13u ng=8 ad=14.7p as=17.6p pd=80.6u ps=101u
xsw_fix s_fix vddd vss vss sg13_lv_nmos w=254.4u l=0.13u ng=32 ad=48.3p as=50.7p pd=267u ps=283u
xsw_b4 s_b4 trim4 vss vss sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.2p as=14.6p pd=67.0u ps=83.6u
xsw_b3 s_b3 trim3 vss vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xsw_b2 s_b2 trim2 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
xsw_b1 s_b1 trim1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xsw_b0 s_b0 trim0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* pmos output mirror on the trimmed sum
* l=4u halves the ratio's rise with vcc, because the outputs sit near 0.8 V while the diode's drain follows vcc
* w=320u keeps about 0.15 V of overdrive at 210 uA, so outputs work into a 0.95 V base at -40 C
xmp_sum sum sum vcc vcc sg13_lv_pmos w=320u l=4u ng=32 ad=60.8p as=66.8p pd=332u ps=374u
* 0.2 mA into each stage_bias diode
xmp_iref1 iref1 sum vcc vcc sg13_lv_pmos w=330u l=4u ng=32 ad=62.8p as=68.8p pd=342u ps=384u
xmp_iref3 iref3 sum vcc vcc sg13_lv_pmos w=330u l=4u ng=32 ad=62.8p as=68.8p pd=342u ps=384u
* 680 uA into the vbn reference, so 65 pF of gate settles to 0.1 code within one clock
xmp_vbn vbn sum vcc vcc sg13_lv_pmos w=1032u l=4u ng=128 ad=196p as=200p pd=1080u ps=1114u

* supply compensation
* about 14 uA from vcc into the common output drain, taken from the pmos diode's share
* it lowers the sum by 0.65%/100 mV and cancels most of the rise of the core and the pmos mirror
xr_comp vcc drain_sum vss rppd w=0.5u l=130u

* lv cascode over the vbn reference, whose 12 units sit in the dac array on the core's ground (ref_drain)
xmn_casc vbn cascode_gate ref_drain vss sg13_lv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=125u ps=145u

* cascode gate one matched vgs above a copy of the dac drain level
* the dac drains sit at vb2 - Vbe - one switch drop and follow vcc 1:1, so the reference drain now does too
* npn on vcc for vb2 and an on switch into the 3-unit level copy in the dac array (level), about 150 uA
* as in a gain-stage unit
xq_level vcc vcc level_e vss npn13G2 Nx=1
xsw_level level_e vddd level vss sg13_lv_nmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.7u ps=48.7u
* 5 uA through a gate diode at the cascode's density
xmp_gate cascode_gate sum vcc vcc sg13_lv_pmos w=8u l=4u ng=1 ad=1.36p as=1.36p pd=16.7u ps=16.7u
xmn_gate cascode_gate cascode_gate level vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends trim_mirror
