# rf_core layout

## Design

`layout/rf_core.py` draws rf_core with klayout.db from the PDK's PCells (`npn13G2`, `nmosHV`, `nmos`, `cmim`, `ptap1`, `via_stack` of library SG13_dev) and writes `build/layout/rf_core.gds`. Every wire, via, gate strap and label is drawn by the script itself. `make layout` runs it, and `make all` includes it. The cell is 172 µm wide and 471 µm high (signoff figure rf_core.area_um2 = 80,772 µm²).

![rf_core layout](../rf_core_layout.png)

The picture is written by `layout/plot_rf_core.py` from the GDS of `make layout` (`$PYTHON_EXE layout/plot_rf_core.py`, run on 2026-12-21 after the DAC was redrawn in wide fingers).

## Floorplan

The tail DAC fills the lower part of the cell: a wide row of 320 µm fingers at the bottom, a short row of 80 µm fingers above its left end, the eight group buses on the right of the rows and two columns of switches beside the buses. The signal path sits above it in four rows, from the bottom: the input pair, the two rows of the gain-stage quad and the output pair. A Metal3 vss line runs up the left edge and joins every tap rail and the emitter track of the input and output pairs. The quad's collector, base and tail tracks end at six Metal4 lines on its right, and the two tail lines run down from there to the tail buses between the switch columns.

| Block | Devices | Placement |
|---|---|---|
| input pair | 6 × npn13G2 Nx = 1 | one row, p n n p p n |
| gain-stage quad | 28 × npn13G2 Nx = 2 | two rows of 14, below |
| output pair | 2 × npn13G2 Nx = 5 | one row, p n |
| CN1, CN3 | cap_cmim 1.75 and 2.27 µm | one at each end of their pair's row |
| sources, wide row | 34 × sg13_hv_nmos 320/2 µm (four units each), 4 dummies | 17 two-finger cells, a dummy cell at each end |
| sources, short row | 8 × sg13_hv_nmos 80/2 µm (one unit each), 4 dummies | 4 two-finger cells, a dummy cell at each end |
| switches | 20 × sg13_lv_nmos, 0.13 µm, fingers of up to 128 µm | two columns of slots, the on and off switch of a bit side by side in one slot |

Each npn row carries its collector tracks above the devices, its base tracks below and its emitter tracks through the emitter row, all on Metal3, with Metal2 stubs from each device. A ptap1 strip runs under every row. Each neutralization capacitor takes its top plate (the base side) down on TopMetal1 and its bottom plate up on Metal5 to the track of the opposite collector. The left capacitor of a pair joins b_p to c_n, the right one b_n to c_p, so the two are mirror images about the row centre. The two collector tracks of a pair differ in height (c_p is the inner one), which gives the p and n collectors slightly different wire loads.

## Common-centroid order

The quad rows read, with A main p, B main n, C steering p and D steering n:

| Row | Order |
|---|---|
| upper | B D A C B C A C D B D C A B |
| lower | A B D C A C D B D A D B C A |

The lower row is the upper one turned by 180° with p and n exchanged, so every device has a partner of the opposite side at the point-mirrored place. The main pair and the steering pair then each have their centroid on the centre of the quad. With seven devices at a position, a single position cannot be centred exactly, and each one is off by 1/14 of the device pitch and of the row pitch.

Each DAC row is filled in point-symmetric pairs of fingers about its own centre. The pairs are handed out from the centre outwards, each to the group that is furthest behind its share, so every group spreads over the whole row. The wide row holds main (19 fingers), bit 5 (8), bit 4 (4), bit 3 (2) and bit 2 (1). The short row holds what is left in single units: steering (4), bit 1 (2), one unit of main and bit 0 (1). In each row the two odd groups share the central pair, so main and bit 2 in the wide row and the main unit and bit 0 in the short row sit half a finger pitch off centre. Every other group's centroid is on its row's centre. Each cell holds two fingers with a shared source and their own drains, so any two groups can sit side by side, and a dummy cell with its gates tied to its source closes each row. Tap columns between groups of cells keep every point of the fingers within 20 µm of a substrate tap (rule LU.b).

Every source strip is contacted to a Metal2 vss track at every 80 µm of its height as well as to the rail below, so a 320 µm finger sees the same source strip drop as an 80 µm one (under 1 mV at the middle of a segment). The switch fingers longer than 40 µm have two source rows and two drain rows, at a quarter and three quarters of the finger, and each switch has a tap column beside it. Wire and poly resistance are not extracted (`parasitics = "c"`), so none of these drops reaches the simulations.

## Finger widths and CPU time

The extracted netlist keeps every MOS finger as a device, and the CPU time of the testbenches follows the device count. The DAC therefore uses 320 µm hv fingers of four units wherever a group allows it and lv switch fingers of up to 128 µm, and `circuits/tail_dac.spice` gives the same finger counts and the junction geometry of the drawn cells. The extracted core holds 50 hv devices (8 of them dummies), 20 lv devices, 36 npn13G2 and 4 cap_cmim.

| DAC part | Units | hv fingers | lv switch fingers (on, off) |
|---|---|---|---|
| main | 77 | 19 × 320 µm and 1 × 80 µm | 5 × 123.2 µm |
| steering | 4 | 4 × 80 µm | 1 × 32 µm |
| bit 5 | 32 | 8 × 320 µm | 2 × 128 µm, 2 × 128 µm |
| bit 4 | 16 | 4 × 320 µm | 1 × 128 µm, 1 × 128 µm |
| bit 3 | 8 | 2 × 320 µm | 1 × 64 µm, 1 × 64 µm |
| bit 2 | 4 | 1 × 320 µm | 1 × 32 µm, 1 × 32 µm |
| bit 1 | 2 | 2 × 80 µm | 1 × 16 µm, 1 × 16 µm |
| bit 0 | 1 | 1 × 80 µm | 1 × 8 µm, 1 × 8 µm |
| dummies | | 4 × 320 µm and 4 × 80 µm | |

The hv model gives a 320 µm finger less current per width than an 80 µm finger at the same gate voltage: 2.8%, 2.5% and 2.0% at −40, 27 and 105 °C (an ngspice operating point of single devices at 0.5 V drain, mos_tt, 2026-12-21). The parts drawn in 80 µm fingers (steering, bits 1 and 0, one main unit) are therefore that much heavier than the rest, which moved tail_split from −0.105 to −0.277 unit. The replica in cal_sense and the vbn reference in trim_mirror first kept fingers of about 80 µm, so the DAC tail fell about 2.4% against them (see Design failures). The replica now has eight of its units in two wide fingers and one in a unit finger, and the reference is three 320 µm fingers (bias notes).

CPU time of one run at tt, from `/usr/bin/time` around `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, with other simulations sharing the machine. CONFIG was a copy of the models configuration that lists rf_core with its layout (extracted, 2026-12-20) or a copy of the configuration before that change (schematic), and for the wide fingers `signoff/arrow_taper.toml` itself (2026-12-21). The schematic sparam and noise times include the trim search that these testbenches run first.

| Testbench | Schematic (s) | Extracted, 40 µm hv and 8 µm lv fingers (s) | Extracted, 80 µm hv and up to 32 µm lv fingers (s) | Extracted, 320 µm hv and up to 128 µm lv fingers (s) |
|---|---|---|---|---|
| sparam | 46 | 236 (without the trim search) | 118 | see below |
| noise | 12 | | 48 | |
| cm_stability | 66 | | 155 | |
| calibration (both VDDD values) | 662 | over 1,050 for one value, stopped | 1,094 | |
| whole | 336 | | 745 | |

With 80 µm fingers (156 hv and 57 lv devices) the extracted core made the transient testbenches 1.7 to 2.2 times slower than the schematic and the small-signal ones 2.4 to 4 times. On the wide fingers only sparam has been run (2026-12-21, with itl1=500 and itl2=200 in the deck options). Its trim search ended at code 15 as before and the trim search with words 0 to 5 took about a minute of wall time, but ngspice found no operating point for words 6, 11, 12 and 14, each of which spent minutes in gmin and source stepping. The run took 1,075 s of user time and measured no row, so it gives no CPU figure that compares with the others. In the CI sign-off of commit 8d70503 (2026-12-21), with the solver settings of the bias and RF notes, a converged sparam run took 176 to 421 s, calibration 466 s, whole 886 s and cm_stability 205 s on average, while eight simulations shared the eight cores (README, Testbenches and CPU time).

## Verification

`signoff run signoff/rf_core.toml` checks the cell alone: DRC in the PDK's KLayout deck, LVS after parallel devices are merged and the shorted dummies dropped, a capacitance-only extraction and one row, tail_split. Its testbench `benches/core_dc.sp` switches the quad fully to the p side, so c2_p carries the main tail and c2_n the steering tail, and the row holds 144 · (I(c2_p) − I(c2_n)) / (I(c2_p) + I(c2_n)) within 0.5 unit of 10 + 2 · code at codes 5 and 63. The planted fault `tests/faults/uncrossed_steering.patch` draws the p-side steering devices to c2_p, and LVS must catch it.

Results of `signoff run signoff/rf_core.toml -j 2` on 2026-12-21, with the wide DAC fingers (SIGNOFF PASS):

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 62 devices and 27 ports match |
| pex | 4,501 fF of wiring |
| tail_split | −0.277 unit at worst (slow_cold), −0.160 at best, every corner |
| fault uncrossed_steering | caught by lvs |

The layout adds these wire capacitances to the signal path (from `signoff extract signoff/rf_core.toml rf_core` of 2026-12-20, before the DAC was redrawn; the signal path itself did not change), where the schematic estimated 3 fF on each node:

| Nets | Total (fF) | p to n coupling (fF) |
|---|---|---|
| b1_p, b1_n, c1_p, c1_n | 5.8 to 6.6 | 1.2 |
| b2_p, b2_n | 30 and 33 | 6.9 |
| c2_p, c2_n | 23 | 4.7 |
| b3_p, b3_n, c3_p, c3_n | 4.8 to 5.3 | 0.7 to 0.8 |

The sparam testbench on the extracted core (`signoff sim` of a copy of the models configuration that lists rf_core with its layout, 2026-12-20) gives, against the schematic in the same run conditions:

| Corner | S21 (dB) | Gain range (dB) | RMS phase (°) | S11 (dB) | S22 (dB) |
|---|---|---|---|---|---|
| tt, schematic | 29.0 | 16.5 | 1.89 | −11.2 | −14.5 |
| tt, extracted | 25.7 | 17.0 | 1.77 | −10.2 | −16.4 |
| slow_hot, extracted | 13.7 | 17.3 | 1.80 | −8.8 | −13.3 |

slow_cold, fast_cold and the mismatch samples were not run on the extracted core here. Metal current density is not checked, and the 0.5 µm collector tracks carry up to 4 mA.

The extracted netlist keeps the seven Nx = 2 devices of each gain-stage position and the three Nx = 1 devices of each input side as separate npn13G2 instances, so each keeps its own mismatch draw. Their instance names are lost, and only the two output devices keep theirs (Xout_xq3p, Xout_xq3n). Inner nets are renamed from x1.n to x1_n, so the sparam testbench probes `v(xdut.xcore.xdac_d0)` and so on, and it no longer runs with `--schematic`.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found eight extra hv devices | the dummy units had their gates on the shared vbn strap, so they were not shorted devices | separate gate straps on the dummies, tied to their source strip |
| Metal2 spacing and Via2 errors in the bus region | the switch source tracks ran on Metal2 through the DAC's own Metal2 tracks | Metal4 from the group bus to each switch |
| Points in the middle of the 40 µm rows were 21.6 µm from the nearest tap | tap rails only above and below each row | tap columns between groups of cells |
| Extracted sparam 4.8 times and calibration more than 3 times slower than the schematic | 511 MOS fingers (40 µm hv, 8 µm lv) | one 80 µm finger per unit and lv fingers of up to 32 µm, 213 MOS devices |
| Extracted whole testbench still 2.2 times slower than the schematic (745 against 336 s) | 213 MOS devices | 320 µm hv fingers for four units and lv fingers of up to 128 µm, 70 MOS devices |
| Extracted S21 at tt 13 dB below the schematic (16.0 against 29.0 dB) and S11 at −6.2 dB | 28 to 29 fF between the p and n tracks of the gain stage, 0.4 µm apart over two rows of 120 µm | the quad rows face each other and share one pair of collector tracks, p and n tracks 1.7 to 1.9 µm apart, base tracks 0.3 µm wide (25.7 dB and −10.2 dB) |
| tail_main shorted to tail_steer | drain tracks of both switch columns at one height where they cross between the tail buses | the two columns place their tracks at other heights |
| Lowest switches left off their group nets | the group buses stopped at the lowest DAC track | buses run down to the bottom of the switch columns |
| Tail over 16 times the replica moved from +0.26% to −1.0% (40 µm fingers) and −2.9% (80 µm fingers) in the replica testbench at tt, and the trim factor needed rose by 3.1% | the hv model's current per width depends on finger width, and the replica (cal_sense) and the vbn reference (trim_mirror) keep 10 µm fingers | open: with the replica as 9 fingers of 79.47 µm and the reference as 12 fingers of 80 µm the replica testbench gives +0.34% and a trim factor of 1.0095 at tt |
| tail_split moved from −0.105 to −0.277 unit, and the DAC tail falls about 2.4% against the replica and the vbn reference | the hv model gives a 320 µm finger 2.0 to 2.8% less current per width than an 80 µm finger | open: the replica and the vbn reference need the DAC's finger widths (for example the replica as two 320 µm fingers and one 80 µm finger, scaled as now) |
