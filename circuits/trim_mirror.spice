.subckt trim_mirror iptat trim4 trim3 trim2 trim1 trim0 vbn iref1 iref3 vcc vddd vss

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
* w=160u l=2u diode: about 0.15 V of overdrive at 210 uA, so outputs work into a 0.95 V base at -40 C
xmp_sum sum sum vcc vcc sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166u ps=187u
* 0.2 mA into each stage_bias diode
xmp_iref1 iref1 sum vcc vcc sg13_lv_pmos w=165u l=2u ng=16 ad=31.4p as=34.4p pd=171u ps=192u
xmp_iref3 iref3 sum vcc vcc sg13_lv_pmos w=165u l=2u ng=16 ad=31.4p as=34.4p pd=171u ps=192u
* 680 uA into the vbn reference, so 65 pF of gate settles to 0.1 code within one clock
xmp_vbn vbn sum vcc vcc sg13_lv_pmos w=516u l=2u ng=64 ad=98.0p as=100p pd=540u ps=557u

* vbn reference, 12 dac units under an lv cascode
* the dac drains sit at vcc - 0.03 V - Vbe and follow vcc, so the cascode gate is 0.57 of vcc rather than vbn
* the reference drain then follows vcc by about half as much, which halves the tail's rise with vcc
xmn_ref ref_drain vbn vss vss sg13_hv_nmos w=960u l=2u ng=96 ad=182p as=185p pd=997u ps=1017u
xmn_casc vbn cascode_gate ref_drain vss sg13_lv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=125u ps=145u
* rhigh divider, 1.4 Mohm in all: 1 uA from vcc, 0.28 V reference drain at slow_cold and 0.44 V at fast_cold
xr_upper vcc cascode_gate vss rhigh w=0.5u l=220u
xr_lower cascode_gate vss vss rhigh w=0.5u l=294u
.ends trim_mirror
