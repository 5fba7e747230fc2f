.subckt input_stage b1_p b1_n c1_p c1_n vss
xq1p c1_p b1_p vss vss npn13G2 Nx=3 ; 3 mA a side, about 1 mA per unit
xq1n c1_n b1_n vss vss npn13G2 Nx=3 ; matches xq1p
.ends input_stage
