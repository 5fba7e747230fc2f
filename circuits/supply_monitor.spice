.subckt supply_monitor vcc vddd vss ready iptat

* reference feed from the core current
xmn_ref pref iptat vss vss sg13_hv_nmos w=12u l=4u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u ; 8 uA, 12/77.56 of the trim mirror input
xmp_ref pref pref vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u ; diode for the feed, about 0.6 V at 8 uA
xmp_feed wbase pref vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u ; 8 uA into the widlar diode

* widlar sink, about 5 uA that rises with temperature
* its drop across xr_e is VT times ln(8 x 8 uA / 5 uA), so the sink needs no start-up of its own
xq_wa wbase wbase vss vss npn13G2 Nx=1 ; widlar diode
xq_wc cmp wbase wemit vss npn13G2 Nx=8 ; 8 times the diode's area, pulls cmp down
xr_e wemit vss vss rppd w=0.5u l=25u ; 13.2 kohm, 5 uA at 27 C

* vcc to current, (vcc - vbe) / xr_a
* xr_a against xr_e sets the trip, near the bandgap voltage, so vbe and the widlar's rise cancel
xr_a vcc sbase vss rppd w=0.5u l=195u ; 103 kohm, trips near 1.22 V
xq_t sbase sbase vss vss npn13G2 Nx=1 ; stack diode
xq_m pmir sbase vss vss npn13G2 Nx=1 ; copies the stack current
xmp_mir pmir pmir vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u ; same density as xmp_ref
xmp_up cmp pmir vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u ; 1:1, pulls cmp up

* hysteresis, 6% more pull-up while ready
xmp_hyst hyst_s pmir vcc vcc sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; 0.15/2.4 of xmp_up, about 40 mV
xmp_hsw cmp cmp_b hyst_s vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; on while cmp is high

* hold cmp low until the core runs
* below about 0.65 V the stack already carries some current while the widlar sink has none
xmn_alive dead iptat vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.3 uA, releases the hold at a quarter of the core current
xmp_dead dead vss vcc vcc sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; weak pull-up, well under xmn_alive
xmn_hold cmp dead vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; outruns the stack current at 0.6 V

* square up on vcc, then drive ready from vddd
xmp_inv1 cmp_b cmp vcc vcc sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, limits crowbar current on a slow cmp
xmn_inv1 cmp_b cmp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_inv1
xmp_inv2 cmp_q cmp_b vcc vcc sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmp_inv1
xmn_inv2 cmp_q cmp_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_inv1
xbuf ready cmp_q vddd vss sg13g2_buf_1
.ends supply_monitor
