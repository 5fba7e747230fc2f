.subckt stage_bias iref1 iref3 vb1 vb3 vcc vss

* input stage reference, 0.2 mA in, 2 mA out to the base diodes in the core
* the 1:1 copy is 4 x Nx=1 a side, because each instance's area is drawn with 10% sigma
xqd1_1 iref1 iref1 vss vss npn13G2 Nx=1
xqd1_2 iref1 iref1 vss vss npn13G2 Nx=1
xqd1_3 iref1 iref1 vss vss npn13G2 Nx=1
xqd1_4 iref1 iref1 vss vss npn13G2 Nx=1
xqm1_1 pg1 iref1 vss vss npn13G2 Nx=1
xqm1_2 pg1 iref1 vss vss npn13G2 Nx=1
xqm1_3 pg1 iref1 vss vss npn13G2 Nx=1
xqm1_4 pg1 iref1 vss vss npn13G2 Nx=1
xmp1 pg1 pg1 vcc vcc sg13_lv_pmos w=180u l=1.5u ng=18 ad=30.6p as=33.6p pd=184u ps=205u ; wide, so xqm1 keeps its Vcb near zero at 1.3 V, l=1.5u for a flatter mirror ratio against vcc
xmp2 vb1 pg1 vcc vcc sg13_lv_pmos w=1800u l=1.5u ng=180 ad=306p as=309p pd=1836u ps=1856u ; 10 times xmp1, 1 mA a diode

* output stage reference, the same into the base diode in output_stage (vb3)
xqd3_1 iref3 iref3 vss vss npn13G2 Nx=1
xqd3_2 iref3 iref3 vss vss npn13G2 Nx=1
xqd3_3 iref3 iref3 vss vss npn13G2 Nx=1
xqd3_4 iref3 iref3 vss vss npn13G2 Nx=1
xqm3_1 pg3 iref3 vss vss npn13G2 Nx=1
xqm3_2 pg3 iref3 vss vss npn13G2 Nx=1
xqm3_3 pg3 iref3 vss vss npn13G2 Nx=1
xqm3_4 pg3 iref3 vss vss npn13G2 Nx=1
xmp3 pg3 pg3 vcc vcc sg13_lv_pmos w=180u l=1.5u ng=18 ad=30.6p as=33.6p pd=184u ps=205u ; as xmp1
xmp4 vb3 pg3 vcc vcc sg13_lv_pmos w=900u l=1.5u ng=90 ad=153p as=156p pd=918u ps=938u ; 5 times xmp3
.ends stage_bias
