.subckt vga_stage b2_p b2_n c2_p c2_n tail_main tail_steer vss

* main pair, two devices a side
xqmp1 c2_p b2_p tail_main vss npn13G2 Nx=7 ; 0.28 mA per unit at code 63, halves rb and so the phase spread
xqmp2 c2_p b2_p tail_main vss npn13G2 Nx=7 ; pairs with xqmp1
xqmn1 c2_n b2_n tail_main vss npn13G2 Nx=7 ; matches xqmp1
xqmn2 c2_n b2_n tail_main vss npn13G2 Nx=7 ; matches xqmp1

* steering pair, collectors crossed so that its Ccb cancels that of the main pair
xqsp1 c2_n b2_p tail_steer vss npn13G2 Nx=7 ; same size as main
xqsp2 c2_n b2_p tail_steer vss npn13G2 Nx=7 ; same size as main
xqsn1 c2_p b2_n tail_steer vss npn13G2 Nx=7 ; same size as main
xqsn2 c2_p b2_n tail_steer vss npn13G2 Nx=7 ; same size as main
.ends vga_stage
