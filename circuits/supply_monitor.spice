.subckt supply_monitor vcc vddd vss ready iptat

* reference feed from the core current
xmn_ref pref iptat vss vss sg13_hv_nmos w=12u l=4u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u ; 8 uA, 12/77.56 of the trim mirror input
xmp_ref pref pref vcc vcc sg13_lv_pmos w=9.6u l=4u ng=1 ad=3.26p as=3.26p pd=19.9u ps=19.9u ; diode for the feed, about 0.6 V at 8 uA
xmp_feed wbase pref vcc vcc sg13_lv_pmos w=9.6u l=4u ng=1 ad=3.26p as=3.26p pd=19.9u ps=19.9u ; 8 uA into the widlar diode

* widlar sink, about 5 uA that rises with temperature
* its drop across xr_e is VT times ln(8 x 8 uA / 5 uA), so the sink needs no start-up of its own
* diode 8 x Nx=1 and sink 8 x Nx=8, because each instance's area is drawn with 10% sigma
* self-heating is off on every multi-device npn group here, as in bias_core (under 0.01 K at these currents)
xq_wa_1 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_2 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_3 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_4 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_5 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_6 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_7 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wa_8 wbase wbase vss vss npn13G2 Nx=1 selft=0
xq_wc_1 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_2 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_3 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_4 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_5 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_6 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_7 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xq_wc_8 cmp wbase wemit vss npn13G2 Nx=8 selft=0
xr_e wemit vss vss rppd w=0.5u l=25u ; 13.2 kohm, 5 uA at 27 C

* vcc to current, (vcc - vbe) / xr_a
* xr_a against xr_e sets the trip, near the bandgap voltage, so vbe and the widlar's rise cancel
* stack diode and its copy 16 x Nx=1 each, which brings the copy's spread from 14% to 3.5%
xr_a vcc sbase vss rppd w=0.5u l=212u ; 112 kohm, trips near 1.22 V
xq_t_1 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_2 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_3 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_4 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_5 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_6 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_7 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_8 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_9 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_10 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_11 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_12 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_13 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_14 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_15 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_t_16 sbase sbase vss vss npn13G2 Nx=1 selft=0
xq_m_1 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_2 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_3 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_4 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_5 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_6 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_7 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_8 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_9 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_10 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_11 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_12 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_13 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_14 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_15 pmir sbase vss vss npn13G2 Nx=1 selft=0
xq_m_16 pmir sbase vss vss npn13G2 Nx=1 selft=0
* pmos mirrors at w/l 9.6/4, 16 times the area of 2.4/1 at the same density
xmp_mir pmir pmir vcc vcc sg13_lv_pmos w=9.6u l=4u ng=1 ad=3.26p as=3.26p pd=19.9u ps=19.9u ; same density as xmp_ref
xmp_up cmp pmir vcc vcc sg13_lv_pmos w=9.6u l=4u ng=1 ad=3.26p as=3.26p pd=19.9u ps=19.9u ; 1:1, pulls cmp up

* hysteresis, 6% more pull-up while ready
xmp_hyst hyst_s pmir vcc vcc sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; 1/16 of xmp_up, about 40 mV
xmp_hsw cmp cmp_b hyst_s vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; on while cmp is high

* hold cmp low until the widlar sink runs
* the 16-device stack conducts from about 0.68 V at -40 C, before the core and the widlar feed are up
xq_alive_1 dead wbase vss vss npn13G2 Nx=1 ; copies a unit of the widlar diode, 1 uA each
xq_alive_2 dead wbase vss vss npn13G2 Nx=1 ; as xq_alive_1
xmp_dead dead vss vcc vcc sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; weak pull-up, well under xmn_alive
xmn_hold cmp dead vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; outruns the stack current at 0.6 V

* square up on vcc, then drive ready from vddd
xmp_inv1 cmp_b cmp vcc vcc sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, limits crowbar current on a slow cmp
xmn_inv1 cmp_b cmp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_inv1
xmp_inv2 cmp_q cmp_b vcc vcc sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmp_inv1
xmn_inv2 cmp_q cmp_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_inv1
xbuf ready cmp_q vddd vss sg13g2_buf_1
.ends supply_monitor
