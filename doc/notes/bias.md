# Bias, trim, gain DAC, replica and comparator

## Design

`bias_core` is a delta-Vbe core with npn13G2 devices at 1:8. Its current is VT·ln(8) over the difference of two resistors, a 1.21 kΩ rsil (159.2 squares) in the emitter of the degenerated device (Q2) and a short rhigh of about 70 Ω in the emitter of the diode (Q1). The rsil alone has +3100 ppm/K, short of the 1/T needed to hold VT·ln(8)/R flat, and the rhigh's −2300 ppm/K in the subtracted part lifts the net coefficient to about +3500 ppm/K. The kit draws each npn13G2 instance's emitter area with a 10% sigma whatever its Nx, so a single Q1 against a single Q2 spread the core current by about 7% (one sigma). Q1 is therefore 32 Nx = 1 devices and Q2 32 Nx = 8 devices, which brings the trim code needed to a sigma of about 1.1 to 1.3 codes. Self-heating is off on these 64 devices (about 0.01 K at 1.6 µA each), because their thermal nodes stalled transients at the supply monitor's trip. The PMOS mirror diode sits over Q2, and the mirror output drives Q1, so no branch stacks a PMOS diode on an npn diode. The mirror devices have l = 8 µm, because the drains of the Q1 branch and of the output follow VCC while the diode's does not. The start-up branch senses the mirror current with a quarter-size PMOS against a 1 µA pull-down and, while that node is low, a small PMOS injects current into Q1's base.

`trim_mirror` takes the core current into an hv NMOS diode of 77.56 units and mirrors it at four times the current density into a fixed part of 63.6 units and five binary trim bits. Each branch has an lv NMOS switch in its source, scaled with the branch current, and the diode and fixed branch carry always-on copies, so every branch sees the same degeneration and the scale factor is (63.6 + trim)/77.56. Self-biased lv cascodes of equal density, gated by iptat, hold the input drain and the common output drain at the same voltage (about 0.4 V). A 260-square rppd (w = 0.5 µm, l = 130 µm) from VCC into the common output drain supplies about 14 µA of the sum, so the PMOS diode's share falls by about 0.65% for each 100 mV of VCC. This cancels most of the rise that the core and the PMOS mirror still have. The trimmed sum feeds a PMOS mirror (l = 4 µm) that sources iref1, iref3 and the vbn reference current. The vbn reference is 12 DAC units in three 320 µm fingers, drawn in the DAC array (ref_drain), under an lv NMOS cascode in trim_mirror. The DAC drains sit at vb2 − Vbe − one switch drop and follow VCC 1:1, so the cascode gate is one matched Vgs above a copy of that level: an npn with its base on VCC and an on-state switch in trim_mirror, into 3 DAC units on vbn in the DAC array (level). The reference drain then tracks the DAC drains within about 15 mV, and the tail over the reference current moves by less than 0.05%/100 mV at every corner.

`tail_dac` has 144 units of sg13_hv_nmos (w = 80 µm, l = 2 µm, 55.6 µA each), drawn as 320 µm fingers of four units, with the odd remainder (one unit of the main part, bit 1 and bit 0) in 80 µm fingers. Every bit and both fixed parts are one wide device, so each mismatch draw scales with its own area. Each unit has an lv NMOS switch of 8 µm to each tail, and the fixed parts pass through one switch each with its gate on VDDD, as the replica's switch. The array also holds the replica's source units and switch copy, the vbn reference and its level copy, all on the DAC's own source tracks (below).

The replica is 9 DAC units made 0.66% small, eight of them in two fingers of 317.88 µm and one in a finger of 79.47 µm, as the DAC mixes its finger widths, and an always-on copy of the 9-unit switch, both in the DAC array. `cal_sense` takes the replica current from rep_tail into an npn13G2 (Nx = 2, 0.25 mA a unit against 0.28 mA a unit in the gain stage at code 63) with its base on vb2. The reference current passes through a matched npn13G2, also based on vb2, before it reaches the iref pin. Both sense resistors then carry alpha times their emitter current, and the comparison is between emitter currents. The sense resistors are rppd of 7 µm by 16 µm (about 600 Ω). The replica's fingers must follow the DAC's, because the current per width of the PSP model falls with the finger width (at tt and a 0.5 V drain, 2.5% from an 80 µm to a 320 µm finger), and a replica of 10 µm fingers against a DAC of 40 µm fingers tracked at −1.4%.

`stage_bias` turns iref1 and iref3 into vb1 and vb3 with npn13G2 diodes and PMOS mirrors of l = 1.5 µm, 1:10 for the input stage and 1:5 for the output stage. The npn diode that takes each reference and its copy are 4 Nx = 1 devices each. The PMOS outputs drive vb1 and vb3 as currents into the base diodes, which sit in input_stage (two Nx = 1) and output_stage (one Nx = 1) on their pair's emitter ground. Each diode runs at 1 mA, the stage devices' current density, so the diodes' 10% area draws still move each stage current by several percent.

The core's ground is not the bias blocks' ground. It returns about 30 mA of the three stages and the DAC through its own tracks and exit, so it can sit several millivolts above or below the ground of the blocks around it. Every device whose gate-to-source or base-to-emitter voltage copies one in the core is therefore placed in rf_core on the core's own ground: the replica's sources and switch copy, the vbn reference and its level copy in the DAC array, and each base diode on its pair's emitter ground. Only currents and drain or emitter nodes cross between the two grounds (ref_drain, level, rep_tail, vb1 and vb3), so an offset between them moves no copied voltage.

`comparator` is a resistively loaded preamplifier followed by a StrongARM latch on VDDD. The StrongARM's tail is a clocked device in series with a device gated by rst_n, so nothing is evaluated during reset. Identical inverters buffer both outputs into a NOR SR latch, which rst_n clears. When neither input can discharge its side, both outputs stay precharged and the latch holds its state. The preamplifier was added later to take the latch's mismatch out of the offset, and `comparator.md` describes it.

## Ports

| Block | Ports |
|---|---|
| bias_core | iptat vcc vss |
| trim_mirror | iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1 iref3 vcc vddd vss |
| stage_bias | iref1 iref3 vb1 vb3 vcc vss |
| tail_dac | tail_main tail_steer code5 .. code0 code_n5 .. code_n0 vbn rep_tail ref_drain level vddd vss |
| cal_sense | rep_tail vb2 iref sense_rep sense_ref vcc vss |
| comparator | inp inn clk rst_n out vddd vss |

iptat is sourced by bias_core into trim_mirror. rep_tail, ref_drain and level join cal_sense and trim_mirror to their devices in the DAC array, and vb1 and vb3 carry the stage_bias currents into the base diodes in rf_core. The iref pin is the emitter of the reference npn and sits at about vb2 − Vbe (0.4 to 0.7 V), not near VCC, so the bench sink must work down to 0.3 V.

## Results

Schematic, testbench `replica` (trim 14, the gain stage of `vga_stage` as the DAC load, every point a 4 µs transient from a bias supply ramped up in 1 µs), from the CI sign-off of commit 8d70503 on 2026-12-21 (`bash .ci/run`, which runs every row of the bench at its corners and samples).

| Corner | Trim code needed | Trim code, 8 samples | Tail change per 100 mV of VCC (%) | Lowest DAC drain (V) | Tracking against the design ratio (%) |
|---|---|---|---|---|---|
| tt | 15.30 | | 0.11 | 0.546 | −0.09 |
| slow_cold | 25.48 | | 0.40 | 0.385 | −0.11 |
| slow_hot | 26.27 | 23.92 to 28.39 (sigma 1.35) | 0.01 | 0.479 | 0.09 |
| fast_cold | 4.53 | 2.46 to 6.38 (sigma 1.17) | 0.19 | 0.605 | −0.12 |
| slow_cold at 1.18 V | | 23.77 to 28.91 (sigma 1.56) | | 0.281 | |
| slow_hot at 1.18 V | | 24.44 to 28.89 (sigma 1.35) | | 0.394 | |

The trim code needed is found from the tails at trim 0 and 31 (code 63), by linear interpolation to 16 × iref. The trim factor needed is (63.6 + code)/77.56 against the range of 0.820 to 1.220. Row trim_range_mismatch holds every sample two codes inside the range (lowest 2.46 at fast_cold, highest 28.39 at slow_hot). Rows trim_range_sigma and trim_range_trip hold the mean plus and minus three sigma inside 0 to 31: 0.53 at fast_cold, 29.8 at slow_hot, and 30.5 at slow_cold at 1.18 V, about the lowest sampled trip of the supply monitor (1.174 V at slow_hot). These margins are small. The corner spread alone is 21.7 codes of the 31, and the remaining sigma (about 1.2 codes) comes from the core's npn area draws, which 32 devices a side only bring down by a factor of four. The tail change is measured from 1.2 to 1.5 V at trim 14 and holds row tail_supply_sensitivity (at most 0.45%/100 mV).

The unit source's saturation voltage (PSP vdss) is 0.16 V at slow_cold, 0.18 V at tt and 0.21 V at slow_hot. The replica bench prints both the raw ratio (tail_over_replica_pct), which contains the intended 0.66%, and the ratio against the design value (replica_tracking_pct).

Start-up (testbench `startup`, commit f01aee4, `signoff sim signoff/arrow_taper.toml startup --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 2`) settles after the 100 ns ramp in 0.69, 0.67, 0.88 and 0.53 µs at tt, slow_cold, slow_hot and fast_cold, and at once after the 20 µs ramp. The larger core (64 npn devices, PMOS at l = 8 µm) is about twice as slow as the single-device core (0.27 to 0.48 µs).

### Supply sensitivity

The breakdown below was measured on the circuits of commit 79216c2, before the changes, with a DC sweep of VCC from 1.2 to 1.5 V of bias_core, trim_mirror (with 0 V meters added in the sum and vbn branches of a copy), tail_dac, cal_sense and vga_stage at trim 14, run with `ngspice -b` outside signoff on 2026-12-20. It is given in %/100 mV.

| Corner | Core | NMOS trim ratio | PMOS mirror ratio | DAC over vbn reference | Tail |
|---|---|---|---|---|---|
| tt | 0.45 | 0.03 | 0.45 | 0.00 | 0.93 |
| slow_cold | 0.62 | 0.03 | 0.62 | −0.26 | 1.01 |
| slow_hot | 0.37 | 0.03 | 0.39 | −0.31 | 0.48 |
| fast_cold | 0.53 | 0.02 | 0.50 | 0.24 | 1.31 |
| fast_hot_low | 0.34 | 0.03 | 0.33 | −0.11 | 0.59 |

The core and the PMOS mirror each gave about half of the rise, and the DAC term changed sign over the corners because the 0.57·VCC cascode gate held the reference drain near triode at the slow corners. The same sweep on the changed chain, before the last finger and centring changes, gave 0.26 to 0.46 for the core (l = 8 µm), 0.21 to 0.39 for the PMOS mirror (l = 4 µm) and 0.01 to 0.05 for the DAC over the tracking reference. The rppd from VCC into the trim mirror's output drain took about 0.6%/100 mV off the sum at its first length of 140 µm. The replica bench's figures above are the result.

### Slow supply ramp

Testbench `slow_ramp` runs the whole circuit with the logic, with VCC driven through the harness's offset input: it rises with VDDD to 1.15 V, then at 30 mV/µs until bias_ready rises, stays there through the wait and the search, and rises at 0.3 V/µs to the corner supply once cal_done rises. The tail is averaged over the last 300 ns, 2 µs or more after VCC reaches the corner supply, and the figure is printed only for a calibration that ended with cal_done high and cal_error low. The search thus runs just above each run's own trip, sample by sample.

| Circuit | Corner | Search at (V) | Final code | Tail error at 1.5 V (%) |
|---|---|---|---|---|
| commit e143669 (before the changes) | fast_cold | 1.207 | 6 | 4.38 |
| commit f01aee4 | fast_cold | 1.217 | 4 | 0.42 |

Both runs are `signoff sim signoff/arrow_taper.toml slow_ramp --corner fast_cold --samples 0` on 2026-12-21. The first ran in a copy of commit e143669 with this testbench and harness added, and it misses row tail_calibration_slow_ramp (at most 4%). The second ran on the drawn and extracted rf_core and took 17 CPU minutes. The row was not run at tt, slow_cold and slow_hot here. At the slow corners VCC rises only from about 1.22 to 1.3 V after the search.

The CI sign-off of commit 94cf53f (C3) ran the row at every corner: 0.43% at tt, 0.62% at slow_cold, 0.85% at slow_hot and 0.85% at fast_cold. The slow-ramp figure is taken against 16 times the measured reference since commit d8bdb6c, as in the calibration testbench, and is printed only for a calibration that ended with cal_done high and cal_error low, a reference of at least a tenth of its target and VCC 2 µs at the corner supply before the read. With the bench reference at its nominal value the figures are the same to every printed digit before and after (`signoff sim signoff/arrow_taper.toml slow_ramp --corner fast_cold,tt --samples 0`, commits 4077ebb and d8bdb6c): 0.4267% with the search at 1.22295 V at tt, and 0.8508% at 1.21713 V at fast_cold.

Over 8 mismatch samples at tt and at fast_cold (`make slow-ramp-mismatch`, that is `signoff sim signoff/arrow_taper.toml slow_ramp --corner tt --samples 8` and the same at fast_cold, on 2026-12-21 with commit d24b84e, run with `-j 2`), every sample ended in range and within the 4% of the calibration rows:

| Corner | Search at (V), lowest and highest | Tail error (%), each sample 1 to 8 | Worst (%) |
|---|---|---|---|
| tt | 1.179, 1.293 | 0.21, 1.04, 0.43, 0.69, 0.56, 1.51, 0.41, 0.25 | 1.51 over the samples |
| fast_cold | 1.184, 1.275 | 0.01, 0.73, 0.25, 0.62, 0.15, 0.24, 0.74, 0.63 | 0.85 at the nominal corner, 0.74 over the samples |

Sample 8 trips at 1.293 V at tt and 1.275 V at fast_cold. With the stop at 10.8 µs of commit 94cf53f its VCC reached the corner supply less than 2 µs before the read, so it printed no figure in a first run of both corners, and the stop is now 13 µs. Samples 1 to 7 of that first run gave the same figures within 0.001 percentage points.

### Calibration testbench

Testbench `calibration` runs the whole circuit with the logic: the supply ramp, reset, the wait, the hold at trim 31 and the search. The transient halts when cal_done rises and then stops 850 ns after the clock edge that raised it, which is 5.6 µs for a normal calibration, as the fixed stop was before. The tail, the reference and the two sense drops are averaged over the last 300 ns. A limit of 12 µs (plus any VCC delay) leaves room for the top-code hold to expire after 64 clocks, so a part whose replica never reads above the reference now ends with cal_done and cal_error high instead of undecided at code 31. The tail error is taken against 16 times the measured reference current, not the nominal 0.5 mA. The tail error, the replica figures (tail_over_replica_pct, replica_tracking_pct) and the strobe figures of `calibration_figures.py` (vbn_strobe_mv, vbn_strobe_codes) are printed only when cal_done is high and cal_error low at the read and a reference of at least a tenth of its target flows. Otherwise the deck and the script each print why, and the rows tail_calibration, replica_tracking and vbn_strobe_settling fail for want of a figure. The script reads cal_done and cal_error from the same waveform as vbn and the trim bits, and fails on a missing or garbled file.

The runs below are `signoff sim signoff/arrow_taper.toml calibration --samples 0` with the `--corner` and `--at` given, on the schematic blocks around the extracted rf_core, on 2026-12-21. "Before" is commit 4077ebb, "after" the calibration testbench of commit 572b09a (the runs with the reference at 1.1 and 2 times and the open-reference runs were made with the same deck before its threshold file moved ahead of the transient, a change that leaves the simulation alone).

| Case | Code | cal_done, cal_error | Tail error (%) | Replica tracking (%) | vbn at the strobe (code) | Stopped at (µs) |
|---|---|---|---|---|---|---|
| tt, VDDD 1.08 V, before | 15 | 1, 0 | 0.339663 | −0.0278284 | 0.0414 | 5.6 |
| tt, VDDD 1.08 V, after | 15 | 1, 0 | 0.339663 | −0.0278284 | 0.0414 | 5.6 |
| tt, VDDD 1.32 V, before | 15 | 1, 0 | 0.446175 | −0.122847 | 0.0414 | 5.6 |
| tt, VDDD 1.32 V, after | 15 | 1, 0 | 0.446175 | −0.122847 | 0.0414 | 5.6 |
| tt, VDDD 1.08 V, reference at 1.1 times (`--at iref_on=1.1`), after | 23 | 1, 0 | 0.3826 | −0.0212 | 0.0413 | 5.6 |
| tt, VDDD 1.08 V, reference at 2 times (`--at iref_on=2`), after | 31 | 1, 1 | none | none | none | 9.6 |

With the reference at 1.1 times its value the tail (8.834 mA) reads 0.38% from 16 times the reference, where the comparison with the nominal 8 mA would read 10.4%. With the reference at twice its value the replica never reads above it, the hold expires 64 clocks after it began (8.75 µs), and the run stops at 9.6 µs with no figure. Before the change such a part was read at 5.6 µs at code 31 with both flags low.

The open-reference case of the design review was run again on the 8-clock wait (`--corner slow_cold,fast_cold --at iref_on=0`, both VDDD values, after). The replica reads above the absent reference at every decision, so the search ends at code 0, searches again from the range end and finishes with cal_done and cal_error high 56 clocks after the reset release, at 6.75 µs. Each run printed the lines below and no tail error, replica or strobe figure, and signoff reported the rows tail_calibration, replica_tracking and vbn_strobe_settling as not measured at both corners and both VDDD values.

| Corner | VDDD (V) | Code | cal_done, cal_error | Tail (mA) | Reference (A) | Replica drop (V) | Reference drop (mV) | Stopped at (µs) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.08 | 0 | 1, 1 | 5.595 | −2e-19 | 0.2282 | −0.005 | 7.6 |
| slow_cold | 1.32 | 0 | 1, 1 | 5.593 | −1e-19 | 0.2283 | −0.013 | 7.6 |
| fast_cold | 1.08 | 0 | 1, 1 | 7.436 | 2e-18 | 0.2490 | 0.003 | 7.6 |
| fast_cold | 1.32 | 0 | 1, 1 | 7.426 | −1e-18 | 0.2490 | −0.004 | 7.6 |

Against the nominal 8 mA these tails are 30.1% low at slow_cold and 7.1% low at fast_cold, which no figure reports because cal_error flags the part. The same four runs with the testbench of commit 4077ebb stopped at 5.6 µs in the middle of the repeated search (trim 4, cal_done and cal_error low). The deck printed no tail or replica figure, and `calibration_figures.py` failed with no strobe after the trim change at 5.551 µs, so signoff voided every run. The four runs took 744 s of CPU before and 1106 s after, because each now runs on to 7.6 µs.

### Testbench CPU time

A normal calibration run spends its time after the reset release, where every clock period takes about 150 time points (about 25 within 10 ns of the rising edge, 30 after the falling edge and 35 in between), at about 5 newton iterations a point on the extracted rf_core. At tt and VDDD 1.08 V the run took 36404 iterations for 7457 points and 188 s of CPU, of which the operating point and the supply ramp up to the reset release take about an eighth. The calibration stop above leaves a normal run exactly as long as before, with the same time points and figures.

The cuts below leave every figure unchanged to the digits that the deck prints. CPU is the user time of `signoff sim` (`/usr/bin/time`, niced, on the machine shared with other runs) with the testbench of commit 4077ebb before and of this branch after, on 2026-12-21.

| Testbench | Change | Run | CPU before (s) | CPU after (s) | Figures |
|---|---|---|---|---|---|
| startup | the slow 20 µs ramp with a 20 ns step ceiling instead of 2 ns, the fast ramp as before | `--corner tt,slow_cold,slow_hot,fast_cold --samples 0` | 190.5 | 53.0 | settle_us 0.69771, 0.67707, 0.88306, 0.54037 and 0 after the slow ramp, before and after |
| replica | the sampled trim-range rows run with `trim_only = 1`, only the tails at trim 0 and 31 | `--corner slow_cold --samples 8 --at vdd=1.18` (after with `--at trim_only=1`), nominal and 8 samples | 288.1 | 101.3 | trim_code_needed of each run equal (26.528, 26.0337, 24.8031, 25.7384, 26.488, 26.4611, 24.6795, 28.9128, 23.773) |
| replica | none at the nominal corners, which still run every point | `--corner tt --samples 0` | 23.4 | 21.4 | all six figures equal |

In CI, where replica ran 32 sampled runs of the 36 and startup 4, these take about 16 CPU minutes off, from 1332 to about 560 s for replica and from 248 to about 70 s for startup. The supply monitor's rows run without the falling ramp, so its CI cost is unchanged, and a run with the fall (`falling = 1`) takes about 1.6 times one without.

These cuts were tried and not taken, because they move a printed figure:

| Testbench | Change | CPU | Figure before and after |
|---|---|---|---|
| calibration | `xtrtol=3`, which keeps trtol at 3 where ngspice lowers it to 1 for the XSPICE bridges | 188 to 131 s (tt, VDDD 1.08 V) | replica_tracking_pct −0.0278284 to −0.0279876, tail_error_pct 0.339663 both |
| calibration | `xtrtol=7` | stopped at 3.17 µs, time step too small in an npn of the bias core | none |
| calibration | the read 300 ns earlier (550 ns after the cal_done edge) | 5% of the run | tail_error_pct 0.339662 to 0.339658 (averages of the same waveform taken outside ngspice), because the tail still creeps by about 1e-6 |
| slow_ramp | stop 2.3 µs after VCC reaches the corner supply, following the sequence | 25% fewer time points at tt and fast_cold | tail_error_pct 0.4267 both at tt, 0.8508 to 0.8506 at fast_cold (from the waveform of the same run), because the tail creeps by about 3e-6 a microsecond after the supply step |
| replica | transients of 2 or 3 µs instead of 4 µs | 25 to 50% | the tail at 2 µs is 2e-4 and at 3 µs 5e-6 from its value at 4 µs, which moves trim_code_needed in the fourth to sixth digit |
| comparator_offset | 2 ns step ceiling instead of 0.5 ns | 56 to 43 s (tt, sample 2) | comparator_offset_mv 0.638782 to 0.638697 |

A later pass kept a cut only if every run that CI makes of the bench gave the same decisions (code, cal_done, cal_error) and moved every printed figure by less than 0.1% of its row's limit span and by less than one unit in its third significant digit. It took none for the calibration testbench. The runs are `signoff sim signoff/arrow_taper.toml calibration --samples 0` with the `--corner` and `--at` given, on the schematic blocks around the extracted rf_core, on 2026-12-21, with the testbench of commit a6e75d4 before and the same testbench with `xtrtol=2` added to its `option` line after. CPU is the user time of `signoff sim` (`/usr/bin/time`), on a machine that ran two other helpers' simulations at the same time, so it reads about 1.4 times the 188 s above.

| Case | Code | cal_done, cal_error | Tail error (%) | Replica tracking (%) | vbn at the strobe (code, unrounded) | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, VDDD 1.08 V, before | 15 | 1, 0 | 0.339663 | −0.0278284 | 0.041366 | 7632 | 279 |
| tt, VDDD 1.08 V, `xtrtol=2` | 15 | 1, 0 | 0.339663 | −0.0278402 | 0.041330 | 6247 | 236 |
| slow_cold, VDDD 1.08 V, before | 25 | 1, 0 | 0.583787 | −0.106492 | 0.034176 | 7836 | |
| slow_cold, VDDD 1.08 V, `xtrtol=2` | 25 | 1, 0 | 0.583787 | −0.106494 | 0.034094 | 6498 | |
| fast_cold, VDDD 1.08 V, before | 4 | 1, 0 | 0.715413 | −0.00522557 | 0.029896 | 8116 | |
| fast_cold, VDDD 1.08 V, `xtrtol=2` | none | none | none | none | none | stopped at 3.66 µs | |

The eight nominal runs before (`--corner tt,slow_cold,slow_hot,fast_cold`, both VDDD values, `-j 2`) took 2017 s of CPU in all and gave codes 15, 25, 26 and 4 at tt, slow_cold, slow_hot and fast_cold at both VDDD values, each with cal_done high and cal_error low. With `xtrtol=2` the fast_cold run at VDDD 1.08 V stopped with a time step too small in an npn of the supply monitor (xq_alive_2), so the cut fails a run and is not taken, although the two runs that finished moved no decision and no figure beyond the rule. The vbn strobe figure is printed to four decimals, so 0.041366 and 0.041330 print as 0.0414 and 0.0413. The remaining runs with `xtrtol=2` were stopped once the failure was found, and the eight sampled runs at tt (row tail_calibration_mismatch) were not run either way.

Whole-circuit calibration (testbench `calibration`), on the circuits before the matching and supply changes and not run again here:

| Corner | VDDD (V) | Final code | cal_error | Tail error (%) | Replica tracking (%) |
|---|---|---|---|---|---|
| tt | 1.08 | 15 | 0 | 0.08 | 0.08 |
| tt | 1.32 | 15 | 0 | 0.50 | 0.20 |
| fast_hot | 1.08 | 4 | 0 | 0.60 | 0.04 |
| fast_hot | 1.32 | 3 | 0 | 0.13 | 0.14 |

Before the PMOS trim mirror went to l = 4 µm, a trim step settled on the tail current to 1.1% of the step 100 ns after the trim edge at tt, which is 0.011 code for a one-code step and 0.18 code for the 16-code MSB step. The MSB step was within 0.01 code after 150 ns. The larger PMOS gates (four times the area on the sum node) have not been run in the calibration bench, whose row vbn_strobe_settling judges them.

The bias blocks drew 2.4 mA from VCC at tt at trim 14, including the 0.5 mA replica and the 0.5 mA reference, before the level copy of the vbn reference added about 0.17 mA.

### Ground offset

Testbench `ground_offset` holds bias_core, trim_mirror, stage_bias, cal_sense and rf_core, whose vss is tied to the bias blocks' ground through a source of 0, +10 and −10 mV in turn. The transformer windings are left out, so each pair's bases sit on vb1, vb2 or vb3 and its collectors on their supply, and vb2 is fed through the rppd from vcc_vga as in arrow_taper. At each offset the deck runs the five SAR steps, MSB first, each as a 4 µs transient from a VCC ramp with the DAC code at 0, and keeps a bit while sense_rep is at or above sense_ref, as the logic does. It then reads the tail (the vcc_vga current), the reference and the input and output pair currents at code 63. `ground_offset_figures.py` checks each offset's trials against that rule and prints the tail error against 16 times the reference, worst over ±10 mV (tail_error_pct), the same at zero offset (tail_error_zero_pct), and each pair's change against zero offset, worst over ±10 mV with its sign (input_pair_change_pct, output_pair_change_pct). A search that ends at trim 0 or 31 gives no figure, because the logic would raise cal_error there. Row ground_offset holds tail_error_pct at most 4% at tt and slow_hot. The bench runs 18 points, about 116 s of CPU a corner as transients (commit 965f329), against 28 s at tt and 73 s at slow_hot as operating points.

The runs below are `signoff sim signoff/arrow_taper.toml ground_offset --corner CORNER` on 2026-12-21. Before is commit 2620eba (the circuits of commit 762cab9) on its extracted rf_core. After is commit 8360713, once on the schematic rf_core (a scratch copy of the configuration without rf_core's layout key, because the drawn core of that commit still had the old ports) and once on the extracted rf_core drawn by commit 34f7d9d. Tail errors are signed here, and tail_error_pct is the largest magnitude at ±10 mV.

| Circuit and core | Corner | Code | Tail error at −10, 0 and +10 mV (%) | tail_error_pct | Input pair at −10 and +10 mV (%) | Output pair at −10 and +10 mV (%) |
|---|---|---|---|---|---|---|
| before, extracted | tt | 15 | +9.778, −0.427, −10.008 | 10.008 | +19.13, −17.41 | +19.37, −17.62 |
| before, extracted | slow_hot | 26 | +8.299, −0.286, −8.425 | 8.425 | +14.63, −13.64 | +14.52, −13.59 |
| before, extracted | slow_cold | 25 | +10.496, −0.584, −10.940 | 10.940 | +17.70, −16.56 | +17.84, −16.68 |
| before, extracted | fast_cold | 4 | +10.808, −0.851, −11.703 | 11.703 | +26.77, −23.31 | +27.82, −23.98 |
| after, schematic | tt | 15 | −0.390, −0.422, −0.454 | 0.454 | +0.25, −0.25 | +0.30, −0.30 |
| after, schematic | slow_hot | 26 | −0.246, −0.282, −0.318 | 0.318 | +0.20, −0.20 | +0.22, −0.23 |
| after, extracted | tt | 15 | −0.326, −0.359, −0.391 | 0.391 | +0.25, −0.25 | +0.30, −0.30 |
| after, extracted | slow_hot | 26 | −0.193, −0.228, −0.265 | 0.265 | +0.20, −0.20 | +0.22, −0.23 |
| after, extracted | slow_cold | 25, 25, 26 | −0.448, −0.506, +0.638 | 0.638 | +0.28, +0.91 | +0.32, +0.89 |
| after, extracted | fast_cold | 4 | −0.739, −0.775, −0.809 | 0.809 | +0.34, −0.34 | +0.43, −0.43 |

Before the move, the calibration cannot see the offset: the search ends at the same code at every offset, and the tail moves by about 1% a millivolt while the replica and the vbn reference stay put. After the move the code stays the same because the vbn reference, the DAC and the replica all move together, except at slow_cold and +10 mV, where the search sits at a decision boundary and ends one code higher. That code step moves the tail by 1.1%, and both stage currents, which follow the trim through iref1 and iref3, read about 0.9% high. The remaining 0.0032% a millivolt of tail and 0.025% a millivolt of stage current are of the size that the output conductance of the PMOS outputs gives, in trim_mirror (into vbn) and in stage_bias (into vb1 and vb3), whose drains follow the core's ground. slow_cold and fast_cold were run once outside CI and sit outside the row, because the Metal2 returns that set the offset are about 25% and 40% lower in resistance there than at tt and at 105 °C.

The S-parameters were run once outside CI with the offset, in a scratch copy of commit 8360713 with the core drawn by commit 34f7d9d, whose arrow_taper ties rf_core's vss to vss through a source of `core_offset` (`signoff sim signoff/arrow_taper.toml sparam --corner slow_hot --at core_offset=±0.01`). The run at +10 mV failed the trim search's second point on every solver setting and stopped at the 30-minute limit, so it was run again with the trim held at code 26 (`--at trim_resume=26`), the code that the search reached at −10 mV and that the ground-offset testbench reaches at slow_hot at every offset.

| Offset | Trim | S21, lowest in band (dB) | S11, highest (dB) | S22, highest (dB) | Gain range (dB) | RMS phase (°) | K, lowest | µ, lowest | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| −10 mV | 26, searched | 11.279 | −8.058 | −10.659 | 17.409 | 1.642 | 16611 | 1.182 | 1074 |
| 0 mV | 26, searched | 11.253 | −8.055 | −10.651 | 17.408 | 1.640 | 16555 | 1.182 | 1360 |
| +10 mV | 26, held | 11.227 | −8.053 | −10.642 | 17.408 | 1.639 | 16497 | 1.182 | 2068 |

Against zero offset S21 moves by −0.026 and +0.026 dB and S11 by at most 0.003 dB, and every row is met at all three. The run at 0 mV is the scratch copy with `--at core_offset=0`, and it needed 90 minutes of patience, because the testbench of commit 8360713 without the source had stopped twice at word 2 on the transient fallback of a failed operating point.

On the merged circuits of commit 462ac34 (two input base diodes and a 1:10 input mirror) the ground-offset testbench gave 0.3906% at tt, and at slow_hot its first operating point at −10 mV failed with every stepping method, which voids the run. A retry with other gmin settings converged, but the failed attempt's errors in the log void the run, so each point is now a 4 µs transient from a VCC ramp (commit 965f329), as in the replica testbench. C7 and C8 measured 0.39% at tt and 0.26% at slow_hot.

The move changes no node of the bias testbenches that hold the DAC's schematic, whose grounds are all one node. Their figures at tt before (commit 2620eba) and after (commit 8360713), from `signoff sim signoff/arrow_taper.toml BENCH --corner tt --samples 0`:

| Testbench | Figure | Before | After |
|---|---|---|---|
| replica | trim_code_needed | 15.3036 | 15.3036 |
| replica | replica_tracking_pct | −0.0933489 | −0.0933488 |
| replica | tail_supply_pct | 0.111759 | 0.111759 |
| replica | dac_drain_min_v | 0.546118 | 0.546118 |
| startup | settle_us, fast ramp | 0.697709 | 0.697709 |
| supply_monitor | supply_margin_mv | 78.562 | 78.501 |

The supply monitor's trip moved by 61 µV (3 ns on the 50 µs ramp). Its netlist differs only in the order of the moved devices, and the testbench runs at reltol 1e-3. Copies of both testbenches at reltol 1e-4 gave 78.168 mV before and after.

The calibration testbench at tt gave these figures (`signoff sim signoff/arrow_taper.toml calibration --corner tt --samples 0`, both VDDD values):

| Circuit and core | VDDD (V) | Code | Tail error (%) | Replica tracking (%) | vbn at the strobe (code) |
|---|---|---|---|---|---|
| C6 (README results), commit 35e40e5, extracted | 1.08 | 15 | 0.34 | not listed | 0.041 |
| C6 (README results), commit 35e40e5, extracted | 1.32 | 15 | 0.45 | not listed | 0.041 |
| before, commit 2620eba, schematic | 1.08 | none | none | none | none |
| before, commit 2620eba, schematic | 1.32 | 15 | 0.441388 | −0.118044 | 0.0413 |
| after, commit 8360713, schematic | 1.08 | none | none | none | none |
| after, commit 8360713, schematic | 1.32 | 15 | 0.441388 | −0.118044 | 0.0413 |
| after, commit 8360713, extracted (drawn by commit 34f7d9d) | 1.08 | 15 | 0.271712 | 0.0403342 | 0.0416 |
| after, commit 8360713, extracted (drawn by commit 34f7d9d) | 1.32 | 15 | 0.37815 | −0.0545679 | 0.0416 |

On the schematic core the run at VDDD 1.08 V stopped with a time step too small at 3.26277 µs in an npn of the core, before and after the move alike, so the schematic core cannot stand in for that case. At 1.32 V the move leaves every figure unchanged. The redrawn core, whose DAC array now holds the replica, gives a tail error 0.07 percentage points lower than C6 at both VDDD values.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| Tail spread at trim 14 was 1.50 over the corners, beyond the trim's 1.49 | lv NMOS trim mirror at 0.7 µA a unit has strong drain sensitivity (halo devices), and its output sits 0.25 V higher at 1.5 V than at 1.3 V, so the ratio moved 6% | trim mirror in hv NMOS, PMOS mirror at l = 2 µm, spread now 1.41 |
| Raw tail over replica was 0.99 to 1.48% | the replica resistor carried the collector current while the tail is an emitter current (alpha 0.996 at slow_hot), and the fixed DAC parts had no switch drop | reference through a matched npn, switch pair on the fixed parts |
| Core stalled at about 1 nA at slow_cold with both ramps | at −40 C a few nA already hold vbase near 0.6 V, which turned on the start-up's vbase sensor, so the kick never fired | start-up senses the mirror current with a PMOS copy instead |
| Operating point failed at slow_cold after `reset` in the replica bench | trapezoidal transient fallback with the kit's MOS | gear integration with reltol 1e-4, as in the project configuration, and the bench refuses to print on a failed point |
| vbn and the trim sum left 13% of a trim step after 100 ns | 340 µA reference for 65 pF and a 52 µA PMOS diode driving 10 pF of mirror gates | 680 µA reference, trim outputs at 4× density into a larger PMOS diode |
| Comparator offset sigma 4.2 mV over 8 samples | minimum-length latch devices and a wide tail left the latch's own mismatch ahead of the input pair's gain | latch devices at l = 0.5 µm and a narrower tail gave 3.0 mV, still too large (below) |
| Input pair at w = 80 µm, l = 0.5 µm did not lower the offset and one of 8 samples stopped with a time step too small at inn | not found | reverted to w = 40 µm, l = 1 µm |
| Tail needed a trim factor of 0.79 at the fast_hot crossing, below the 0.82 end of the range, and calibration there ended at code 0 with cal_error | the core rose 5.5% from −40 to 105 C, because rsil's +3100 ppm/K is short of the 1/T that holds VT·ln(8)/R flat, and the chain added 1.5% | rhigh subtracted in Q1's emitter, rsil lengthened to 174 squares to recentre, now 0.866 to 1.169 |
| A 52 kΩ rppd from vbase to vss, meant as a falling correction current, made the core rise 20 to 34% over temperature | it takes its current from Q1, so Q1's share falls further at cold and delta-Vbe shrinks there | removed |
| rppd instead of rhigh in Q1's emitter flattened temperature but left slow_cold over fast_cold at 1.44 | rppd's coefficient is close to zero, so it needs twice the subtracted fraction, which adds its own corner | rhigh, 1.39 at the same supply sensitivity |
| Tail rose 1.6 to 2.8%/100 mV between 1.2 and 1.5 V | core PMOS at l = 2 µm (0.8%), trim outputs at VCC − Vsg against an input at iptat (0.3%), the PMOS trim mirror (0.5%) and DAC drains that follow VCC against a fixed reference drain (0.65%) | core PMOS at l = 6 µm, cascoded trim mirror, reference cascode gate from a divider of VCC, now 0.46 to 1.42%/100 mV |
| The core current spread by about 7% (one sigma), more than the trim's 4.5% margin at slow_hot | single Q1 and Q2, each drawn with a 10% area sigma | Q1 32 × Nx = 1, Q2 32 × Nx = 8, rsil re-centred to 159.2 squares, trim code sigma now 1.2 to 1.6 codes |
| Replica tracking went from 0.25% to −1.4% at fast_cold when the DAC was redrawn with wide fingers | the replica kept 10 µm fingers, and the PSP width effects differ | replica fingers follow the DAC's (79.47 µm against 80 µm) |
| Replica drain 15 mV below the DAC drains | the replica npn (Nx = 1 at 0.5 mA) ran at 1.8 times a gain-stage device's density | replica and reference npn at Nx = 2, tracking 0.09 to 0.14% |
| Tail rose 0.46 to 1.42%/100 mV, and on a slow ramp the search at the trip left 4.38% at fast_cold 1.5 V | core and PMOS mirror about 0.35 to 0.6%/100 mV each, and the 0.57·VCC cascode gate tracked the DAC drains only in part, with a sign that changed over the corners | core PMOS at l = 8 µm, trim PMOS at l = 4 µm, a compensating rppd into the trim output drain, and a cascode gate from a copy of the DAC drain level, now 0.03 to 0.39%/100 mV and 0.42% on the slow ramp |
| A divider of 0.45 to 0.5 of VCC on the cascode gate flattened the tail at tt but made it fall 2.3%/100 mV at slow_cold | the reference drain ran into triode, where its current depends steeply on the drain | not used |
| The core PMOS at l = 12 µm settled in 2.03 µs at slow_hot, over the 2 µs row | four times the gate capacitance on pgate | l = 8 µm, 0.88 µs |
| With the DAC redrawn in 320 µm fingers, the tail fell about 2.4% against the replica and the vbn reference, which kept 80 µm fingers, and tail_supply_sensitivity read 0.454%/100 mV at slow_cold | the current per width of sg13_hv_nmos falls by 2 to 2.8% from 80 to 320 µm fingers, and the reference's drain behaviour changed with it | replica as 2 × 317.88 µm and 1 × 79.47 µm, reference as 3 × 320 µm, compensating rppd from 140 to 130 µm, now tracking −0.12 to 0.09% and 0.01 to 0.40%/100 mV (replica testbench, every corner and sample, 2026-12-21, commit 4b8d8b5) |
| The replica bench's operating points failed or found a wrong state in 2 to 5 of 16 mismatch samples with the multi-device core | the cold operating point from full supply, in ngspice, not the circuit (a transient from a supply ramp settles normally) | every point of the replica bench is a 4 µs transient from a bias supply ramp |
| The calibration testbench crashed (signal 11) at tt and VDDD 1.32 V, once its transient had been halted at cal_done and again at the read, but not at 1.08 V or in the open-reference runs | ngspice 45 crashed on the `echo ... > calibration_level.txt` that followed the second halt, in both runs of that case; the cause inside ngspice was not found | the threshold file is written before the transient, and the run then ended normally at both VDDD values |
| With the core's ground 10 mV off the bias blocks' ground, the calibrated tail was 8.4 to 11.7% off and the stage currents 14 to 28% (testbench ground_offset, extracted core, commit 2620eba) | the replica and the vbn reference sat in cal_sense and trim_mirror, and the base diodes in stage_bias, all on the bias blocks' ground, so the offset moved the DAC and the pairs and no copy of them | the replica, the vbn reference, its level copy and the base diodes moved into rf_core on the core's ground, now within 0.4% of tail and 0.3% of stage current at tt and slow_hot |

## Not met or not run

The first comparator's input offset over 8 mismatch samples at tt was −0.8 to 6.9 mV (sigma 3.0 mV), about 3x the 2.7 mV that the calibration budget allows at 3 sigma. The latch NMOS pair turned out to dominate, and the preamplifier described in `comparator.md` brought the 8 samples within ±0.64 mV.

The trim range rows are met with little room. A sixth trim bit or a wider LSB would widen it, and the core's remaining sigma would need more than 32 devices a side.

stage_bias still rises with VCC, and the base diodes are one or two devices, so each stage current keeps 7 to 10% of area sigma.

The calibration, whole and slow_ramp testbenches run on the current bias chain in every CI sign-off (README results).
