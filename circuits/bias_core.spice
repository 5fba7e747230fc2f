.subckt bias_core iptat vcc vss

* pmos mirror, long channel for output resistance and matching
* w=40u l=2u: about 50 uA at 0.6 to 0.7 V source-gate, leaves Q2 out of saturation at 1.3 V
xmp_a vbase pgate vcc vcc sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmp_b pgate pgate vcc vcc sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmp_out iptat pgate vcc vcc sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u

* delta-vbe pair, 1:8
xq1 vbase vbase vss vss npn13G2 Nx=1
xq2 pgate vbase emitter2 vss npn13G2 Nx=8

* rsil 155 squares, 1.08 kohm: 52 uA from VT*ln(8), its +3100 ppm/K cancels that of VT
xr_ptat emitter2 vss vss rsil w=1u l=155u

* start-up, sensed on the mirror current rather than on vbase
* at -40 C a core stalled at a few nA already holds vbase near 0.6 V, which a vbase sensor reads as running
* w=10u l=2u sense: a quarter of the core current, against about 1 uA of pull-down
xms_sense running pgate vcc vcc sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xms_pull running vcc vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* w=2u l=0.5u kick: tens of uA into q1 until the sense node rises
xms_kick vbase running vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias_core
