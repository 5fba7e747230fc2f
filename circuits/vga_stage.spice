.subckt vga_stage b2_p b2_n c2_p c2_n tail_main tail_steer vss

* main pair, seven devices a side
xqmp1 c2_p b2_p tail_main vss npn13G2 Nx=2 ; 14 units a position at 0.28 mA per unit at code 63, seven instances average the area draw
xqmp2 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmp3 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmp4 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmp5 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmp6 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmp7 c2_p b2_p tail_main vss npn13G2 Nx=2 ; as xqmp1
xqmn1 c2_n b2_n tail_main vss npn13G2 Nx=2 ; matches xqmp1
xqmn2 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1
xqmn3 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1
xqmn4 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1
xqmn5 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1
xqmn6 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1
xqmn7 c2_n b2_n tail_main vss npn13G2 Nx=2 ; as xqmn1

* steering pair, collectors crossed so that its Ccb cancels that of the main pair
xqsp1 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; same size as main
xqsp2 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsp3 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsp4 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsp5 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsp6 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsp7 c2_n b2_p tail_steer vss npn13G2 Nx=2 ; as xqsp1
xqsn1 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; same size as main
xqsn2 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
xqsn3 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
xqsn4 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
xqsn5 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
xqsn6 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
xqsn7 c2_p b2_n tail_steer vss npn13G2 Nx=2 ; as xqsn1
.ends vga_stage
