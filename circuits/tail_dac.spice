.subckt tail_dac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn vddd vss

* unit source: sg13_hv_nmos w=80u l=2u ng=8 at 55.6 uA, vdsat 0.16 to 0.21 V
* unit switch: sg13_lv_nmos w=8u l=0.13u ng=2, about 15 mV at VDDD 1.08 V
* every bit is one wide device, so its mismatch draw scales with its own area

* fixed main part, 77 units
* its switch is held on from vddd, so it never toggles with the code and still gives the one switch drop
* that every other source and the replica see
xmain main_d vbn vss vss sg13_hv_nmos w=6160u l=2u ng=616 ad=1170p as=1173p pd=6394u ps=6415u
xmain_on tail_main vddd main_d vss sg13_lv_nmos w=616u l=0.13u ng=154 ad=117p as=118p pd=675u ps=683u

* fixed steering part, 4 units
xsteer steer_d vbn vss vss sg13_hv_nmos w=320u l=2u ng=32 ad=60.8p as=63.8p pd=332u ps=353u
xsteer_on tail_steer vddd steer_d vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.0u ps=43.6u

* bit 5, 32 units
xsrc5 d5 vbn vss vss sg13_hv_nmos w=2560u l=2u ng=256 ad=486p as=489p pd=2657u ps=2678u
xon5 tail_main code5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=64 ad=48.6p as=49.8p pd=280.3u ps=288.9u
xoff5 tail_steer code_n5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=64 ad=48.6p as=49.8p pd=280.3u ps=288.9u

* bit 4, 16 units
xsrc4 d4 vbn vss vss sg13_hv_nmos w=1280u l=2u ng=128 ad=243p as=246p pd=1329u ps=1349u
xon4 tail_main code4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.3p as=25.5p pd=140.2u ps=148.8u
xoff4 tail_steer code_n4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.3p as=25.5p pd=140.2u ps=148.8u

* bit 3, 8 units
xsrc3 d3 vbn vss vss sg13_hv_nmos w=640u l=2u ng=64 ad=122p as=125p pd=664u ps=685u
xon3 tail_main code3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.2p as=13.4p pd=70.08u ps=78.68u
xoff3 tail_steer code_n3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.2p as=13.4p pd=70.08u ps=78.68u

* bit 2, 4 units
xsrc2 d2 vbn vss vss sg13_hv_nmos w=320u l=2u ng=32 ad=60.8p as=63.8p pd=332u ps=353u
xon2 tail_main code2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xoff2 tail_steer code_n2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* bit 1, 2 units
xsrc1 d1 vbn vss vss sg13_hv_nmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166u ps=187u
xon1 tail_main code1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xoff1 tail_steer code_n1 d1 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* bit 0, 1 unit
xsrc0 d0 vbn vss vss sg13_hv_nmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
xon0 tail_main code0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xoff0 tail_steer code_n0 d0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
.ends tail_dac
