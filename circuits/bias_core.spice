.subckt bias_core iptat vcc vss

* pmos mirror
* l=8u: the drains of xmp_a and xmp_out follow vcc while the diode's does not
* w=160u keeps about 0.6 V of source-gate at 50 uA, which leaves Q2 out of saturation at 1.3 V
xmp_a vbase pgate vcc vcc sg13_lv_pmos w=160u l=8u ng=16 ad=27.2p as=30.2p pd=165u ps=186u
xmp_b pgate pgate vcc vcc sg13_lv_pmos w=160u l=8u ng=16 ad=27.2p as=30.2p pd=165u ps=186u
xmp_out iptat pgate vcc vcc sg13_lv_pmos w=160u l=8u ng=16 ad=27.2p as=30.2p pd=165u ps=186u

* delta-vbe pair, 1:8, Q1 as 32 x Nx=1 and Q2 as 32 x Nx=8
* the kit draws every instance's area with 10% sigma whatever its Nx, so 32 instances a side
* bring the core current's sigma from about 7% to about 1.5%
* self-heating off: at 1.6 uA a device it is about 0.01 K, and 64 thermal nodes on two shared nets
* stalled the transient (time step too small) at the monitor's trip
xq1_1 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_2 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_3 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_4 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_5 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_6 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_7 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_8 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_9 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_10 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_11 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_12 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_13 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_14 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_15 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_16 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_17 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_18 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_19 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_20 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_21 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_22 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_23 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_24 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_25 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_26 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_27 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_28 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_29 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_30 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_31 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq1_32 vbase vbase emitter1 vss npn13G2 Nx=1 selft=0
xq2_1 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_2 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_3 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_4 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_5 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_6 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_7 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_8 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_9 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_10 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_11 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_12 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_13 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_14 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_15 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_16 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_17 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_18 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_19 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_20 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_21 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_22 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_23 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_24 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_25 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_26 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_27 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_28 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_29 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_30 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_31 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0
xq2_32 pgate vbase emitter2 vss npn13G2 Nx=8 selft=0

* the current is VT*ln(8) over rsil minus the rhigh in Q1's emitter
* rsil alone (+3100 ppm/K) falls short of 1/T; rhigh's -2300 ppm/K in the subtracted part makes up the rest
* rsil 159.2 squares centres the corners in the trim range with the supply compensation of trim_mirror
xr_ptat emitter2 vss vss rsil w=1u l=159.2u
xr_emitter1 emitter1 vss vss rhigh w=10u l=0.5u

* start-up, sensed on the mirror current rather than on vbase
* at -40 C a core stalled at a few nA already holds vbase near 0.6 V, which a vbase sensor reads as running
* quarter-size sense against about 1 uA of pull-down
xms_sense running pgate vcc vcc sg13_lv_pmos w=40u l=8u ng=4 ad=6.8p as=9.8p pd=41.4u ps=62.0u
xms_pull running vcc vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* w=2u l=0.5u kick: tens of uA into q1 until the sense node rises
xms_kick vbase running vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias_core
