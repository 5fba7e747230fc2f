.subckt tail_dac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn rep_tail ref_drain level vddd vss

* unit source: sg13_hv_nmos w=80u l=2u at 55.6 uA, vdsat 0.16 to 0.21 V, drawn in fingers of 320 um
* (four units) and 80 um for the rest (five units of main, steering, bit 1, bit 0)
* unit switch: sg13_lv_nmos w=8u l=0.13u, about 15 mV at VDDD 1.08 V, in fingers of up to 128 um
* every bit is one wide device, so its mismatch draw scales with its own area

* fixed main part, 77 units
* its switch is held on from vddd, so it never toggles with the code and still gives the one switch drop
* that every other source and the replica see
xmain main_d vbn vss vss sg13_hv_nmos w=5760u l=2u ng=18 ad=1958.4p as=1094.4p pd=11532.24u ps=5766.84u ; 18 fingers of four units
xmain_unit main_d vbn vss vss sg13_hv_nmos w=400u l=2u ng=5 ad=136p as=136p pd=803.4u ps=803.4u ; the other five units, one a finger
xmain_on tail_main vddd main_d vss sg13_lv_nmos w=616u l=0.13u ng=5 ad=135.52p as=135.52p pd=741.4u ps=741.4u

* fixed steering part, 4 units
xsteer steer_d vbn vss vss sg13_hv_nmos w=320u l=2u ng=4 ad=108.8p as=60.8p pd=642.72u ps=321.52u
xsteer_on tail_steer vddd steer_d vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* bit 5, 32 units
xsrc5 d5 vbn vss vss sg13_hv_nmos w=2560u l=2u ng=8 ad=870.4p as=486.4p pd=5125.44u ps=2563.04u
xon5 tail_main code5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=2 ad=48.64p as=87.04p pd=256.76u ps=513.36u
xoff5 tail_steer code_n5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=2 ad=48.64p as=87.04p pd=256.76u ps=513.36u

* bit 4, 16 units
xsrc4 d4 vbn vss vss sg13_hv_nmos w=1280u l=2u ng=4 ad=435.2p as=243.2p pd=2562.72u ps=1281.52u
xon4 tail_main code4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=1 ad=43.52p as=43.52p pd=256.68u ps=256.68u
xoff4 tail_steer code_n4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=1 ad=43.52p as=43.52p pd=256.68u ps=256.68u

* bit 3, 8 units
xsrc3 d3 vbn vss vss sg13_hv_nmos w=640u l=2u ng=2 ad=217.6p as=121.6p pd=1281.36u ps=640.76u
xon3 tail_main code3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.68u ps=128.68u
xoff3 tail_steer code_n3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.68u ps=128.68u

* bit 2, 4 units
xsrc2 d2 vbn vss vss sg13_hv_nmos w=320u l=2u ng=1 ad=108.8p as=60.8p pd=640.68u ps=320.38u
xon2 tail_main code2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xoff2 tail_steer code_n2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* bit 1, 2 units
xsrc1 d1 vbn vss vss sg13_hv_nmos w=160u l=2u ng=2 ad=54.4p as=30.4p pd=321.36u ps=160.76u
xon1 tail_main code1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xoff1 tail_steer code_n1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* bit 0, 1 unit
xsrc0 d0 vbn vss vss sg13_hv_nmos w=80u l=2u ng=1 ad=27.2p as=15.2p pd=160.68u ps=80.38u
xon0 tail_main code0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoff0 tail_steer code_n0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* references on the dac's own source tracks
* a millivolt between the dac's ground and a reference's moves the tail about 0.8%, so the replica, the vbn
* reference and its level copy sit in the array. A centre-fed source track drops parabolically, which a
* common centroid does not cancel, so the tracks must drop under 0.5 mV from feed to end.

* replica, 9 units made 0.66% narrow
* a replica that is half a code small turns the sar's truncation into rounding
xrep_wide rep_drain vbn vss vss sg13_hv_nmos w=635.76u l=2u ng=2 ad=216.16p as=120.79p pd=1272.88u ps=636.52u
xrep_unit rep_drain vbn vss vss sg13_hv_nmos w=79.47u l=2u ng=1 ad=27.02p as=15.10p pd=159.62u ps=79.85u
xrep_on rep_tail vddd rep_drain vss sg13_lv_nmos w=72u l=0.13u ng=3 ad=13.7p as=24.5p pd=73.0u ps=146u

* vbn reference, 12 units under trim_mirror's cascode
xref ref_drain vbn vss vss sg13_hv_nmos w=960u l=2u ng=3 ad=326.4p as=182.4p pd=1928u ps=964u

* level copy for the cascode gate, 3 units
xlevel level vbn vss vss sg13_hv_nmos w=240u l=2u ng=3 ad=81.6p as=45.6p pd=482u ps=241u
.ends tail_dac
