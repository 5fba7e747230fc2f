.subckt tail_dac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn vddd vss

* unit source: sg13_hv_nmos w=80u l=2u, two 40 um fingers, at 55.6 uA, vdsat 0.16 to 0.21 V
* unit switch: sg13_lv_nmos w=8u l=0.13u, one 8 um finger, about 15 mV at VDDD 1.08 V
* every bit is one wide device, so its mismatch draw scales with its own area

* fixed main part, 77 units
* its switch is held on from vddd, so it never toggles with the code and still gives the one switch drop
* that every other source and the replica see
xmain main_d vbn vss vss sg13_hv_nmos w=6160u l=2u ng=154 ad=1170p as=1170p pd=6219u ps=6219u
xmain_on tail_main vddd main_d vss sg13_lv_nmos w=616u l=0.13u ng=77 ad=118.2p as=118.2p pd=653.6u ps=653.6u

* fixed steering part, 4 units
xsteer steer_d vbn vss vss sg13_hv_nmos w=320u l=2u ng=8 ad=60.8p as=60.8p pd=323.0u ps=323.0u
xsteer_on tail_steer vddd steer_d vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* bit 5, 32 units
xsrc5 d5 vbn vss vss sg13_hv_nmos w=2560u l=2u ng=64 ad=486.4p as=486.4p pd=2584u ps=2584u
xon5 tail_main code5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=32 ad=48.64p as=51.04p pd=268.2u ps=284.8u
xoff5 tail_steer code_n5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=32 ad=48.64p as=51.04p pd=268.2u ps=284.8u

* bit 4, 16 units
xsrc4 d4 vbn vss vss sg13_hv_nmos w=1280u l=2u ng=32 ad=243.2p as=243.2p pd=1292u ps=1292u
xon4 tail_main code4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u
xoff4 tail_steer code_n4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u

* bit 3, 8 units
xsrc3 d3 vbn vss vss sg13_hv_nmos w=640u l=2u ng=16 ad=121.6p as=121.6p pd=646.1u ps=646.1u
xon3 tail_main code3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xoff3 tail_steer code_n3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u

* bit 2, 4 units
xsrc2 d2 vbn vss vss sg13_hv_nmos w=320u l=2u ng=8 ad=60.8p as=60.8p pd=323.0u ps=323.0u
xon2 tail_main code2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xoff2 tail_steer code_n2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* bit 1, 2 units
xsrc1 d1 vbn vss vss sg13_hv_nmos w=160u l=2u ng=4 ad=30.4p as=30.4p pd=161.5u ps=161.5u
xon1 tail_main code1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xoff1 tail_steer code_n1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* bit 0, 1 unit
xsrc0 d0 vbn vss vss sg13_hv_nmos w=80u l=2u ng=2 ad=15.2p as=15.2p pd=80.76u ps=80.76u
xon0 tail_main code0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoff0 tail_steer code_n0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends tail_dac
