.subckt tail_dac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn vddd vss

* unit source: sg13_hv_nmos w=80u l=2u, one finger, at 55.6 uA, vdsat 0.16 to 0.21 V
* unit switch: sg13_lv_nmos w=8u l=0.13u, about 15 mV at VDDD 1.08 V, in fingers of up to 32 um
* every bit is one wide device, so its mismatch draw scales with its own area

* fixed main part, 77 units
* its switch is held on from vddd, so it never toggles with the code and still gives the one switch drop
* that every other source and the replica see
xmain main_d vbn vss vss sg13_hv_nmos w=6160u l=2u ng=77 ad=2094p as=1170p pd=12372u ps=6189.3u
xmain_on tail_main vddd main_d vss sg13_lv_nmos w=616u l=0.13u ng=22 ad=117p as=125.4p pd=624.36u ps=680.96u

* fixed steering part, 4 units
xsteer steer_d vbn vss vss sg13_hv_nmos w=320u l=2u ng=4 ad=108.8p as=60.8p pd=642.72u ps=321.52u
xsteer_on tail_steer vddd steer_d vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* bit 5, 32 units
xsrc5 d5 vbn vss vss sg13_hv_nmos w=2560u l=2u ng=32 ad=870.4p as=486.4p pd=5141.8u ps=2572.2u
xon5 tail_main code5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=8 ad=48.64p as=58.24p pd=259.04u ps=323.64u
xoff5 tail_steer code_n5 d5 vss sg13_lv_nmos w=256u l=0.13u ng=8 ad=48.64p as=58.24p pd=259.04u ps=323.64u

* bit 4, 16 units
xsrc4 d4 vbn vss vss sg13_hv_nmos w=1280u l=2u ng=16 ad=435.2p as=243.2p pd=2570.9u ps=1286.1u
xon4 tail_main code4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=4 ad=24.32p as=33.92p pd=129.52u ps=194.12u
xoff4 tail_steer code_n4 d4 vss sg13_lv_nmos w=128u l=0.13u ng=4 ad=24.32p as=33.92p pd=129.52u ps=194.12u

* bit 3, 8 units
xsrc3 d3 vbn vss vss sg13_hv_nmos w=640u l=2u ng=8 ad=217.6p as=121.6p pd=1285.4u ps=643.04u
xon3 tail_main code3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=2 ad=12.16p as=21.76p pd=64.76u ps=129.36u
xoff3 tail_steer code_n3 d3 vss sg13_lv_nmos w=64u l=0.13u ng=2 ad=12.16p as=21.76p pd=64.76u ps=129.36u

* bit 2, 4 units
xsrc2 d2 vbn vss vss sg13_hv_nmos w=320u l=2u ng=4 ad=108.8p as=60.8p pd=642.72u ps=321.52u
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
.ends tail_dac
