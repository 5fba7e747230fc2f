.subckt input_stage b1_p b1_n c1_p c1_n vb1 vss
xq1p1 c1_p b1_p vss vss npn13G2 Nx=1 ; about 1.1 mA, three instances a side so that Ccb tracks CN
xq1p2 c1_p b1_p vss vss npn13G2 Nx=1 ; as xq1p1
xq1p3 c1_p b1_p vss vss npn13G2 Nx=1 ; as xq1p1
xq1n1 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1
xq1n2 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1
xq1n3 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1

* base diodes on the pair's emitter ground, 1 mA per unit like the pair
* their emitters join the pair's emitter strap on the symmetry axis through a strap of their own, because a
* millivolt of shared return moves the pair about 4%
xqd_1 vb1 vb1 vss vss npn13G2 Nx=1 ; two instances average the area draw
xqd_2 vb1 vb1 vss vss npn13G2 Nx=1 ; as xqd_1
.ends input_stage
