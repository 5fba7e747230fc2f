.subckt input_stage b1_p b1_n c1_p c1_n vss
xq1p1 c1_p b1_p vss vss npn13G2 Nx=1 ; about 1.1 mA, three instances a side so that Ccb tracks CN
xq1p2 c1_p b1_p vss vss npn13G2 Nx=1 ; as xq1p1
xq1p3 c1_p b1_p vss vss npn13G2 Nx=1 ; as xq1p1
xq1n1 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1
xq1n2 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1
xq1n3 c1_n b1_n vss vss npn13G2 Nx=1 ; matches xq1p1
.ends input_stage
