.subckt cal_sense vbn vb2 iref sense_rep sense_ref vcc vddd vss

* replica source, 9 dac units made 0.66% narrow
* a replica that is half a code small turns the sar's truncation into rounding
* eight units in two wide fingers and one in a unit finger, as the dac draws most units in 320u fingers,
* because the current per width falls about 2.5% from an 80u to a 320u finger
xmn_rep_wide rep_drain vbn vss vss sg13_hv_nmos w=635.76u l=2u ng=2 ad=216.16p as=120.79p pd=1272.88u ps=636.52u
xmn_rep_unit rep_drain vbn vss vss sg13_hv_nmos w=79.47u l=2u ng=1 ad=27.02p as=15.10p pd=159.62u ps=79.85u

* on-state copy of a dac switch, 9 units of w=8u
xsw_rep rep_tail vddd rep_drain vss sg13_lv_nmos w=72u l=0.13u ng=3 ad=13.7p as=24.5p pd=73.0u ps=146u

* Nx=2 at 0.5 mA, 0.25 mA a unit against 0.28 mA a unit in the gain stage at code 63
* (Nx=1 ran at 1.8 times that density and left the replica drain 15 mV below the dac drains)
xq_rep rep_collector vb2 rep_tail vss npn13G2 Nx=2

* reference through a matched npn, so both resistors carry alpha times their emitter current
* alpha is 0.996 at slow_hot, enough to skew the comparison by 0.4% without this
xq_ref ref_collector vb2 iref vss npn13G2 Nx=2

* sense resistors, rppd w=7u l=16u (112 um2, about 600 ohm, 0.3 V at 0.5 mA)
xr_rep vcc rep_collector vss rppd w=7u l=16u
xr_ref vcc ref_collector vss rppd w=7u l=16u

* equal series taps to the comparator, so kickback sees the same impedance on both sides
xr_tap_rep rep_collector sense_rep vss rppd w=1u l=2u
xr_tap_ref ref_collector sense_ref vss rppd w=1u l=2u
.ends cal_sense
