.subckt cal_sense rep_tail vb2 iref sense_rep sense_ref vcc vss

* replica npn into the replica's switch copy in the dac array (rep_tail)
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
