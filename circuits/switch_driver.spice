.subckt switch_driver code gate_main gate_steer vddd vss l_series=92u

* cross-coupled nands, smallest cells, as the series rppd sets every edge
* a gate is released only once its partner's sense node is high
xinv_code code_inv code vddd vss sg13g2_inv_1
xnand_main main_pre code_inv steer_sense vddd vss sg13g2_nand2_1
xnand_steer steer_pre code main_sense vddd vss sg13g2_nand2_1

* gate drive
* the series rppd slows every gate edge, because the charge that a fast gate edge pushes through
* the switch's overlap and channel into the tail dips the tail current by 20% for a nanosecond.
* 23 um (12 kohm) gives bit 5 a 10 to 90% edge of about 10 ns, and the smaller bits get longer ones.
xr_main main_pre gate_main vss rppd w=0.5u l={l_series}
xr_steer steer_pre gate_steer vss rppd w=0.5u l={l_series}

* partner sense
* taken open loop from the nand output, not from the gate, to spare a buffer a side.
* 96 kohm into 0.29 pF releases the partner 22 to 39 ns after the change, once the rising gate
* is above 97% of vddd at every corner, also on bit 3, whose gate is the slowest.
xrs_main main_pre main_sense vss rppd w=0.5u l=184u
xrs_steer steer_pre steer_sense vss rppd w=0.5u l=184u
xcs_main main_sense vss cap_cmim w=14u l=14u
xcs_steer steer_sense vss cap_cmim w=14u l=14u

* wire estimates, local runs of about 10 um
cw_code_inv code_inv vss 2f
cw_main_pre main_pre vss 2f
cw_steer_pre steer_pre vss 2f
cw_main_sense main_sense vss 2f
cw_steer_sense steer_sense vss 2f
.ends switch_driver
