.subckt stage_bias iref1 iref3 vb1 vb3 vcc vss

* input stage reference, 0.2 mA in, 1 mA into the base diode
xqd1 iref1 iref1 vss vss npn13G2 Nx=1 ; takes iref1
xqm1 pg1 iref1 vss vss npn13G2 Nx=1 ; copies iref1 at the same density
xmp1 pg1 pg1 vcc vcc sg13_lv_pmos w=60u l=0.5u ng=6 ad=8.7p as=11.6p pd=63.5u ps=84.6u ; wide, so xqm1 keeps its Vcb near zero at 1.3 V
xmp2 vb1 pg1 vcc vcc sg13_lv_pmos w=300u l=0.5u ng=30 ad=43.5p as=46.4p pd=308.7u ps=329.9u ; 5 times xmp1
xqd2 vb1 vb1 vss vss npn13G2 Nx=1 ; 1 mA per unit like the input pair, base impedance about 30 ohm

* output stage reference
xqd3 iref3 iref3 vss vss npn13G2 Nx=1 ; takes iref3
xqm3 pg3 iref3 vss vss npn13G2 Nx=1 ; copies iref3
xmp3 pg3 pg3 vcc vcc sg13_lv_pmos w=60u l=0.5u ng=6 ad=8.7p as=11.6p pd=63.5u ps=84.6u ; as xmp1
xmp4 vb3 pg3 vcc vcc sg13_lv_pmos w=300u l=0.5u ng=30 ad=43.5p as=46.4p pd=308.7u ps=329.9u ; 5 times xmp3
xqd4 vb3 vb3 vss vss npn13G2 Nx=1 ; 1 mA per unit like the output pair
.ends stage_bias
