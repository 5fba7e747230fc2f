.subckt bias_core iptat vcc vss

* pmos mirror
* w=120u l=6u: about 50 uA at 0.6 to 0.7 V source-gate, leaves Q2 out of saturation at 1.3 V
* l=6u, because the drains of xmp_a and xmp_out move with vcc while the diode's does not
xmp_a vbase pgate vcc vcc sg13_lv_pmos w=120u l=6u ng=12 ad=20.4p as=23.4p pd=124u ps=145u
xmp_b pgate pgate vcc vcc sg13_lv_pmos w=120u l=6u ng=12 ad=20.4p as=23.4p pd=124u ps=145u
xmp_out iptat pgate vcc vcc sg13_lv_pmos w=120u l=6u ng=12 ad=20.4p as=23.4p pd=124u ps=145u

* delta-vbe pair, 1:8
xq1 vbase vbase emitter1 vss npn13G2 Nx=1
xq2 pgate vbase emitter2 vss npn13G2 Nx=8

* the current is VT*ln(8) over rsil minus the rhigh in Q1's emitter
* rsil alone (+3100 ppm/K) falls short of 1/T, and the core rose 5.5% from -40 to 105 C
* rhigh's -2300 ppm/K in the subtracted part lifts the net coefficient to about +3500 ppm/K
* rsil 174 squares, 1.22 kohm: centres the corners in the trim range
xr_ptat emitter2 vss vss rsil w=1u l=174u
* rhigh 0.05 squares, about 6% of the rsil
xr_emitter1 emitter1 vss vss rhigh w=10u l=0.5u

* start-up, sensed on the mirror current rather than on vbase
* at -40 C a core stalled at a few nA already holds vbase near 0.6 V, which a vbase sensor reads as running
* w=30u l=6u sense: a quarter of the core current, against about 1 uA of pull-down
xms_sense running pgate vcc vcc sg13_lv_pmos w=30u l=6u ng=3 ad=5.1p as=7.2p pd=32.5u ps=49.4u
xms_pull running vcc vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* w=2u l=0.5u kick: tens of uA into q1 until the sense node rises
xms_kick vbase running vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias_core
