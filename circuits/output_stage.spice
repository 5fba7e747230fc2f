.subckt output_stage b3_p b3_n c3_p c3_n vb3 vss
xq3p c3_p b3_p vss vss npn13G2 Nx=5 ; 5 mA a side, about 1 mA per unit
xq3n c3_n b3_n vss vss npn13G2 Nx=5 ; matches xq3p

* base diode on the pair's emitter ground, 1 mA per unit like the pair
* its emitter joins the pair's emitter strap on the symmetry axis through a strap of its own, because a
* millivolt of shared return moves the pair about 4%
xqd vb3 vb3 vss vss npn13G2 Nx=1
.ends output_stage
