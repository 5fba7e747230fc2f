.subckt output_stage b3_p b3_n c3_p c3_n vss
xq3p c3_p b3_p vss vss npn13G2 Nx=5 ; 5 mA a side, about 1 mA per unit
xq3n c3_n b3_n vss vss npn13G2 Nx=5 ; matches xq3p
.ends output_stage
