# RF signal path

The signal path is a balun, a neutralized common-emitter input pair, the interstage transformer T1, the current-steering gain stage, T2, a neutralized common-emitter output pair and an output balun. The three stages, the neutralization capacitors and the tail DAC form `rf_core`. The transformers and `stage_bias` sit outside the drawn core.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| input_stage | b1_p b1_n c1_p c1_n vb1 vss | three npn13G2 Nx=1 a side, grounded emitters, about 3.3 mA a side, and two Nx=1 base diodes at vb1 |
| vga_stage | b2_p b2_n c2_p c2_n tail_main tail_steer vss | main and steering pairs, seven npn13G2 Nx=2 in parallel at each position, collectors crossed |
| output_stage | b3_p b3_n c3_p c3_n vss | npn13G2 Nx=5 a side, about 5.5 mA a side |
| rf_core | b1_p b1_n c1_p c1_n b2_p b2_n c2_p c2_n b3_p b3_n c3_p c3_n code5..code0 code_n5..code_n0 vbn vss | the three stages, tail_dac, CN1 = 4.6 fF and CN3 = 7.7 fF, 3 fF wire estimates on each RF net |
| balun_in | p1 p2 s1 s2 sct vss | 160 pH / 430 pH |
| interstage | p1 p2 pct s1 s2 sct vss | 100 pH / 50 pH, 208 ohm rppd across the primary |
| balun_out | p1 p2 pct s1 s2 vss | 296 pH / 166 pH, 350 ohm rppd across the primary |
| stage_bias | iref1 iref3 vb1 vb3 vcc vss | npn13G2 mirrors of each 0.2 mA reference, a 1:10 PMOS mirror into vb1 and a 1:5 one into vb3 |

Each transformer winding is two coupled halves, so that the center tap is a real node. The halves of one winding couple at 0.5 and each half couples at 0.45 to both halves of the other winding, which gives a differential coupling of 0.6. The series resistors give Q = 15 at 60 GHz. They model winding loss and are therefore ideal resistors, while every physical resistor and capacitor is a kit device. Each center tap is bypassed by 1 pF of cap_cmim in series with a 20 ohm rppd, which damps the common mode of the neutralized stages.

The neutralization capacitors are 0.88 of the measured Ccb of their pair (1.74 fF per emitter unit at the operating point). With the interstage and output loading resistors, Rollett K stays above 9 at fast_cold even with CN/Ccb at 1.4 of the design value, and above 600 for CN/Ccb of 0.7 at slow_cold.

The gain stage follows gm_main minus gm_steer. Its phase spread comes mostly from the intrinsic base resistance against the current-dependent Cpi of each device, and it grows as the two tail currents approach each other. Two Nx=7 devices at each position halve that resistance, which brought the schematic phase error from 2.6 to 2.1 degrees at tt.

The kit draws the mismatch of an npn13G2 as one emitter-area factor for each instance (10 % sigma whatever its Nx), which scales its capacitances, currents and resistances together. Under mismatch the phase error keeps its nominal shape over the words, with the steep rise in the top words, and only its size changes. Re-running the worst of 8 samples at tt (5.4 degrees) with one block's draws removed gave 1.3 degrees without the input pair's, 2.0 without the gain stage's, 4.5 without the DAC's, 4.9 without the output pair's and 4.7 without the bias blocks'. An area error in the input pair leaves its Ccb off the fixed CN on that side, and an area error in the gain stage unbalances main against steering. Each gain-stage position is therefore built from seven Nx=2 instances and each input side from three Nx=1 instances, so that the draws average out. The emitter area, the currents and CN are unchanged.

`stage_bias` sinks iref1 into four Nx=1 diodes, copies it with four more Nx=1 devices into a PMOS diode, and mirrors it ten times into vb1. The two Nx=1 base diodes in `input_stage` take 1 mA each, the current of each pair device, and the six pair devices carry about 6.8 mA at tt. The output side is the same with iref3, a 1:5 PMOS mirror and one Nx=1 diode at vb3. The base DC impedance at vb1 is about 15 ohm, half that of one diode. The block draws 3.4 mA from vcc beyond iref1 and iref3.

## Input match

The input match is the secondary of `balun_in` (430 pH in all) against the base capacitance of the input pair, with the 160 pH primary on the 50 ohm port, 6.0 fF of cap_cmim across the port (xcp) and 3.3 fF across the secondary (xcs). With a 460 pH secondary, S11 was highest at 64 GHz and lowest near 57 GHz at every corner, so the match sat at the low end of the band, and slow_hot, where the capacitor and HBT corners and the heat pull the tank down most, had the least margin (−8.8 dB). A 430 pH secondary centres the match between slow_hot, whose worst point stays at 64 GHz, and fast_cold, whose worst point moves to 57 GHz. The series resistance of the winding was scaled with it to keep Q = 15 at 60 GHz.

The input stage current moves S11 little. In scratch decks of the static harness (extracted core of the layout of commit 762cab9, trim held at the C6 code of each corner, words 0 and 15), scaling xmp2 by 0.9 and 1.1 moved the highest S11 by −0.24 and +0.21 dB at slow_hot with the 460 pH secondary, and by −0.39 and +0.34 dB with the 430 pH one, about 0.04 dB a percent. At fast_cold, trim 12 against 4 gave 13% more input stage current and moved S11 by 0.35 dB. The input stage current spreads by about 11% at one sigma (the base diodes 7.1%, the 4 + 4 npn mirror of `stage_bias` 7.1% and the six pair instances 4.1%), which is worth about 0.4 dB of S11. A resistive loss to lower the Q of the match was therefore not needed (design failures below).

The base diodes are two Nx=1 instances at 1 mA each, the density of the input pair, fed by a 1:10 PMOS mirror. Against one diode this lowers the spread of the stage current from 12.9% to 10.8% at one sigma. The extra 1 mA raises the power at tt from 44.35 to 45.89 mW in a scratch deck of the static harness (word 0, trim 15), against the 48 mW of the specification. The whole testbench, which gives the power row, was not run with it. A third diode would bring the spread to 10.0% for another 1.4 mW, which buys about 0.03 dB of S11, so it was not taken.

The row s11_mismatch (testbench input_match, 8 samples at slow_hot and at fast_cold, at most −7 dB) holds the match under the kit's mismatch draws, which cover every npn of the pair, the base diodes and both mirrors. The testbench runs the trim search and then sweeps S11 from 57 to 64 GHz on the 0.5 GHz grid of the sparam testbench at words 0 and 15 only. The word reaches S11 only through the gain stage's input, which is set by the split of the constant tail, and in the nominal sparam run at slow_hot before the change (commit 762cab9) S11 rose monotonically from word 15 (−8.838 dB) to word 0 (−8.796 dB). At fast_cold word 0 was 0.3 dB above word 15 in the scratch decks. The two ends of the code range therefore hold the highest S11.

### Figures of the retuned match

The runs after the change are `signoff sim signoff/arrow_taper.toml BENCH --corner CORNER --samples 0 -j 1` on the extracted rf_core of the unchanged layout, with the circuits of commit f53ac59 (430 pH secondary, both base diodes still in `stage_bias`) and the testbenches of commit 94e623c. The runs before are the CI sign-off C6 (commit 35e40e5, whose circuits equal those of commit 762cab9) and, at slow_hot, the same sparam command on commit 762cab9. Each bench ran at the trim code of its own search, which the change left unchanged (15, 25, 26 and 4).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| S11, every word, 57 to 64 GHz (dB) | at most −7 | −13.46 | −15.48 | −11.02 | −10.72 |
| The same before | | −10.1 | −11.3 | −8.80 | −9.9 |
| S21 at the highest gain, 57 to 64 GHz (dB) | at least 6 | 26.28 | 24.59 | 14.33 | 37.19 |
| The same before | | 25.8 | 24.1 | 13.81 | 36.7 |
| Gain control range at 60 GHz (dB) | at least 15 | 17.08 | 17.65 | 17.39 | 16.77 |
| The same before | | 17.1 | 17.6 | 17.39 | 16.8 |
| RMS phase error over the 16 words (degrees) | at most 5 | 1.80 | 1.86 | 1.81 | 1.86 |
| The same before | | 1.81 | 1.85 | 1.82 | 1.88 |
| S22, every word (dB) | at most −7 | −16.35 | −16.74 | −13.25 | −17.29 |
| Rollett K, lowest | above 1 | 11214 | 3357 | 12624 | 2403 |
| Edwards–Sinsky mu, lowest | at least 1 | 1.182 | 1.182 | 1.182 | 1.182 |
| Lowest DAC drain (V) | at least 0.26 | 0.545 | 0.378 | 0.469 | 0.610 |
| Noise figure at 60 GHz (dB) | at most 12 | | | 6.36 | |
| The same before | | | | 6.34 | |

S22, mu and the DAC drains are unchanged to the printed digits and K moved by about 5%, because the input stage is isolated from the output by about 113 dB. The noise figure was run at slow_hot alone. The sparam runs after the change took 55.8 s of ngspice CPU at tt, 419.6 s at slow_cold, 869.5 s at slow_hot (715.8 s before) and 32.9 s at fast_cold, and noise at slow_hot 82.3 s.

The row s11_mismatch ran as `signoff sim signoff/arrow_taper.toml input_match --corner CORNER --samples 8` on the same files (`-j 2` at slow_hot, `-j 1` at fast_cold), and before the change on the circuits of commit 762cab9 with the same testbench. The nominal input_match run at slow_hot gave −11.02 dB, as sparam did.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| slow_hot, s11_max_db | −12.51 | −12.86 | −12.61 | −10.69 | −11.93 | −10.78 | −10.00 | −11.30 |
| slow_hot before | −10.06 | −9.90 | −9.72 | −8.43 | −9.33 | −8.74 | −7.94 | −9.12 |
| slow_hot, trim_code | 25 | 26 | 26 | 27 | 24 | 27 | 26 | 26 |
| slow_hot, ngspice CPU (s) | 71 | 570 | 62 | 73 | 76 | 74 | 53 | 320 |
| fast_cold, s11_max_db | −8.61 | −8.31 | −8.49 | −11.69 | −9.32 | −11.36 | −11.81 | −10.33 |
| fast_cold before | −10.48 | −10.55 | −10.58 | −9.66 | −10.21 | −9.97 | −9.05 | −10.24 |
| fast_cold, trim_code | 4 | 4 | 4 | 5 | 3 | 5 | 4 | 4 |
| fast_cold, ngspice CPU (s) | 38 | 21 | 27 | 31 | 26 | 303 | 280 | 421 |

Every sample meets −7 dB. The highest S11 lies at 64 GHz in every slow_hot sample and at 57 GHz in seven of the fast_cold samples, and its spread over the samples (sigma 1.05 dB at slow_hot and 1.5 dB at fast_cold) is larger than the stage current alone explains (about 0.4 dB), so the area draws of the pair reach the match also through its own base capacitance and resistance. The retuned secondary gained 2.1 dB in the worst slow_hot sample and lost 0.7 dB in the worst fast_cold sample, whose spread is larger, so the worst of both corners moved from −7.94 to −8.31 dB only. For this reason the row runs at both corners. A 440 pH secondary gave −10.14 dB at slow_hot and −11.45 dB at fast_cold in the scratch decks (against −11.02 and −10.72 dB at 430 pH), which would place the worst sample near −9.1 dB at both corners. It was not run through the testbenches.

Samples whose operating point needed gmin stepping in the seed run or a failed attempt took 280 to 570 s. The 8 samples took 1301 s of ngspice CPU at slow_hot and 1146 s at fast_cold, and the nominal run at slow_hot 726 s (three attempts).

The core redrawn with the base diodes and the replica inside it pulls the input match down again. `signoff sim signoff/arrow_taper.toml sparam --corner CORNER --samples 0 -j 1` on the extracted core of commit c7ec84c, with the 430 pH secondary, gave S11 of −10.70 dB at tt (−13.46 dB on the earlier core) and −9.99 dB at fast_cold (−10.72 dB), with the highest point at 64 GHz at tt. The run at slow_hot was stopped after four words, and word 0, whose S11 was the highest of the words at slow_hot on the earlier core, gave −9.32 dB at 64 GHz. S21 at the highest gain fell to 23.74 dB at tt and 34.28 dB at fast_cold, and S22 rose to −12.73 and −13.12 dB. In scratch decks on that core, a 410 pH secondary gave −10.51 dB at fast_cold and −11.03 dB at slow_hot, so the secondary must be retuned to about 410 pH for the redrawn core. That retune and the sampled row on the redrawn core were not run through the testbenches.

## Results

Schematic, `signoff sim signoff/arrow_taper.toml sparam noise cm_stability --corner tt,slow_cold,slow_hot,fast_cold --samples 0` on 2026-12-20 at commit 1062a37, iref 0.5 mA, each bench at the trim code of its own search (below).

| Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| trim_code | 15 | 26 | 27 | 3 | |
| trim_at_end | 0 | 0 | 0 | 0 | at most 0 |
| s21_max_db | 29.0 | 29.0 | 19.5 | 35.4 | at least 6 |
| gain_range_db | 16.5 | 17.1 | 16.9 | 16.5 | at least 15 |
| phase_rms_deg | 1.88 | 1.94 | 1.91 | 1.58 | at most 5 |
| s11_max_db | -11.3 | -9.7 | -14.8 | -8.0 | at most -7 |
| s22_max_db | -14.5 | -14.2 | -18.5 | -13.7 | at most -7 |
| k_min | 6080 | 1980 | 8400 | 2270 | above 1 |
| mu_min | 1.182 | 1.182 | 1.182 | 1.182 | at least 1 |
| nf_db | 4.91 | 4.86 | 6.74 | 3.34 | at most 12 |
| dac_drain_min_v | 0.547 | 0.380 | 0.471 | 0.612 | at least 0.26 |
| cm_ring_max | 0.00048 | 0.00076 | 0.00103 | 0.00085 | at most 0.1 |
| dm_ring_max | 1.0e-10 | 9.9e-11 | 1.0e-10 | 1.2e-10 | at most 0.1 |

The same figures on the extracted core, from the CI sign-off of commit 94cf53f, are in the README's results.

Against the earlier runs at trim 14, the gain at slow_hot is 2.4 dB higher and at fast_cold 3.1 dB lower, and S11 at fast_cold rises from -12.6 to -8.0 dB, because the stage currents now follow the calibrated bias (14% more at slow_hot and 16% less at fast_cold than at trim 14). S11 at fast_cold has the least margin of the RF rows.

In 8 mismatch samples at tt, in the earlier runs at trim 14, the phase error ranges from 1.21 to 3.09 degrees (0.56 to 5.43 with single-instance input devices and two instances at each gain-stage position). Against the earlier split, the gain is 1.2 dB lower at slow_hot and S11 is up to 0.4 dB higher at fast_cold, most likely because the model scales the collector-substrate capacitance as Nx to the power 0.8, so the smaller instances add some to the collector nodes.

## Trim of the static benches

The static benches (sparam, noise, compression and cm_stability) hold the gain word and the trim as DC levels in `benches/lib/static_harness.spice`. Each first runs `benches/lib/trim_search.spice`, which finds the code that the calibration reaches at the bench's corner and mismatch sample, prints it as trim_code and leaves the bench at that code. The search takes five DC operating points, MSB first, with the DAC code held at 0 as in the logic until the calibration has finished. A bit is cleared when v(sense_rep) lies below v(sense_ref), that is when the replica current is above iref, which is the decision of the comparator. Each trial code goes onto the trim sources with `alter`, and a point whose sense voltages are missing or not finite fails the run rather than clearing its bit. A mismatch sample keeps its draws across `alter`, `alterparam` and `reset`.

The top-code hold of the logic needs no step of its own. With a replica current that rises with the trim, the last step of a search that has kept every bit reads at code 31 exactly what the hold reads, and a search that clears no bit ends at 31, as the logic does when the hold runs out. trim_at_end is 1 when the search ends at 0 or 31, and the row trim_at_end (at most 0, sparam bench, every corner) fails such a run, so that the RF rows are never judged silently at a range end.

On the same cells, the search and the whole-circuit calibration bench (fast ramp, VDDD 1.2 V) ended at the same code: 15 at tt (cells of commit b0f9b04, `signoff sim` of noise and calibration on 2026-12-20) and 5 at fast_cold (the noise deck run by ngspice on the cells of the calibration run, with the replica and the vbn reference in 80 µm fingers, 2026-12-20). With the replica still in narrow fingers the search gave 3 at fast_cold, because the tail then sat about 2.8% under its design ratio to the replica.

The benches apply VCC at its corner value from the start, which stands for a fast supply ramp. On a slow ramp the logic searches just above the trip of the supply monitor, and the tail then moves as VCC rises to the corner supply. The design review's DC searches at the trip voltage (scratch decks built from the replica bench, 2026-12-20) ended at 28 against 26 at slow_cold and at 6 against 3 at fast_cold, and the comparator offset (0.64 mV in the worst tt sample, up to 0.2 code) moves some samples by one more code. A part on a slow ramp can therefore run two or three codes away from the code of the static benches.

## Stability

Rollett K stays in the thousands because S12 is near -113 dB, so it only tests the sign of its numerator. The sparam bench therefore also prints the Edwards-Sinsky mu, lowest over every word from 1 to 100 GHz (row stability_mu, at least 1). At every corner the lowest mu is 1.182 at 1 GHz, where S21 and S12 vanish and mu reduces to 1/|S22| of the output balun (|S22| = 0.846). At 60 GHz mu is about 18.

cm_stability kicks the input and output stage bases with antiphase current pulses (1 mA, 2 ps edges, 4 ps flat) 2 ns after the supply step, and judges each differential voltage like the common mode: late (1.45 to 1.85 ns after the kick) over early (10 to 350 ps after it) peak slew, row differential_ringing at most 0.1. The kick leaks into the common mode through the baluns, so it comes after the common-mode windows have closed. The differential ratio is about 1e-10 at every corner, the level of the solver's noise.

The static harness can join the four VCC pins by an estimated on-chip rail (parameter vcc_rail, off by default): 0.17 ohm and 0.2 nH from vcc_in, vcc_out and vcc_bias to vcc_vga, for TopMetal2 at 0.011 ohm/sq, 20 µm wide and 300 µm between pins. With vcc_rail = 1 each pin is also fed through its own bond wire and pad (0.2 ohm, 0.5 nH and 50 fF, estimates for a 1 mm wire and an 80 µm pad) instead of 0.05 ohm of board, so that the rail and the on-chip decoupling of 4 × 1.2 pF on each supply are the only path between the pins above a few hundred MHz. The runs below are `make joined-rail` (`signoff sim signoff/arrow_taper.toml sparam cm_stability --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --at vcc_rail=1`), run once outside CI on 2026-12-21 with the harness of commit 3e04d95 on the extracted core, against the runs without the rail of the same day (sparam at tt from commit 9451881, at the other corners from `sparam noise --corner slow_hot,slow_cold,fast_cold`, and cm_stability at tt from commit 2a304ff).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Rollett K, lowest, joined rail | above 1 | 11483 | 3627 | 13019 | 2525 |
| The same without the rail | | 11802 | 3519 | 13195 | 2541 |
| Edwards–Sinsky mu, lowest, joined rail | at least 1 | 1.182 | 1.182 | 1.182 | 1.182 |
| Common-mode ringing, joined rail | at most 0.1 | 0.057 | 0.034 | 0.090 | 0.079 |
| Differential ringing, joined rail | at most 0.1 | 7.6e-8 | 6.2e-8 | 1.7e-8 | 2.2e-7 |
| Common-mode ringing without the rail | | 0.00018 | | | |

The bond wires leave the small-signal figures nearly unchanged: S21 moves by at most 0.004 dB and mu keeps its 1 GHz value, set by the output balun. The supply step now rings in the bond wire against the decoupling (about 3 GHz for 0.5 nH against 4.8 pF, an estimate), and the common-mode ratio rises from about 2e-4 to between 0.03 and 0.09 (0.079 at fast_cold), highest at the input and output stage bases (b1 and b3). It stays under the limit of row common_mode_ringing at every corner, with the least margin at slow_hot (0.090). Without the rail, cm_stability was rerun at tt alone; the sign-off C3 in the README's results gave 0.00022 to 0.00045 at the other corners. The differential ratio rises from 1e-10 to between 2e-8 and 2e-7, still far under its limit. No row of the sign-off runs with the rail.

## Tail during word changes

The whole bench prints tail_dip_pct, the largest dip of the total tail current (i(vvga_meter)) below its settled value in the 50 ns after each of the 16 code changes of its word sweep, against the mean over the 45 ns before the change. `signoff sim signoff/arrow_taper.toml whole --corner tt --samples 0` on 2026-12-20 (circuits of commit b0f9b04, whole bench of commit f38d31b) gave 32.7%, at the wrap from word 15 to word 0 (code 63 to 5). The dips follow the number of bits that change: 29.5% from word 9 to 10 (code 28 to 32), 13.7% from word 5 to 6, 12.3% from word 12 to 13, and 1.7 to 7% for the others. This is the vbn kick that made the logic hold the code until the calibration has finished. The bench reads its power and its tones 120 ns after each code change, where the kick has gone. Read 10 ns after the change, as before, the gain range was 16.649 dB against 16.623 dB. Those dips came from the buffer and inverter drive of the bit switches, whose edges crossed where neither switch conducts. The switches are now driven make before break, row tail_dip holds the dip to 5% at every corner, and the figures are in the DAC switch drive notes.

## Testbench CPU time

The static benches spend their time in operating points and in the transients of compression and cm_stability. At tt a cold operating point of the whole arrow_taper with the extracted core takes about 4.9 s (1141 Newton iterations, 500 of them in a plain Newton start that always fails), a `reset` 0.8 s, the 199-point sweep of one word 0.6 s, and a transient time point about 17 ms. The operating-point notes (section Initial guess) give the measurements behind the driver's seed run, its initial guess and the `noopiter` settings. A mismatch sample of sparam sweeps 57 to 64 GHz alone on the same 0.5 GHz grid, without the drain points, since it feeds only row phase_rms_mismatch, and prints only the band's figures.

ngspice's own CPU seconds of `signoff sim signoff/arrow_taper.toml BENCH --corner tt -j 1` on 2026-12-21 while CI and other simulations shared the machine, before (commit 4077ebb, read from /proc every 2 s) and after (printed by the driver). The runs after the change at commits 0f8638d and 2a304ff took the initial guess at every point, as the driver of commit 9451881 still does at tt, and that driver's runs (`sparam noise --corner tt`) gave the same figures again.

| Run | Before (s) | After (s) | Figures |
|---|---|---|---|
| sparam, tt | 159 | 23.9 (0f8638d), 19.5 (9451881) | equal to the printed digits |
| sparam, tt sample 1 (`--samples 2`, 0f8638d) | 150 | 18.4 | phase_rms_deg 1.75893 and the other band figures equal; no K, mu or drain |
| noise, tt | 36 | 7.9 (9451881) | nf_db 4.27525 in both |
| compression, tt | 426 | 337 (2a304ff) | compression_gain_db 29.022 in both, p1db_in_dbm −27.017 against −27.016 |
| cm_stability, tt | 198 | 150 (2a304ff) | cm_ring_max 0.000179961 in both, dm_ring_max 1.17245e-10 against 1.18977e-10 |

At the other corners the initial guess missed at the first or second point, and the cold attempts carried the run. `signoff sim signoff/arrow_taper.toml sparam noise --corner slow_hot,slow_cold,fast_cold --samples 0 -j 1` with the driver of commit 9451881 gave every figure of the README's results to its printed digits, with this ngspice CPU:

| Run | ngspice CPU (s) | Attempts after the seed run |
|---|---|---|
| sparam, slow_hot | 286 | 2 |
| sparam, slow_cold | 411 | 3, the first cold one failed at word 8 |
| sparam, fast_cold | 73 | 2 |
| noise, slow_hot | 423 | 3, the first cold one failed |
| noise, slow_cold | 281 | 3, the first cold one failed |
| noise, fast_cold | 21 | 2 |

No run before the change was made at these corners. A cold attempt that fails costs about 250 s of gmin, source and transient stepping before the next one starts, so the cost there depends on which setting a point needs, and the driver's order was chosen from the crossing runs (crossings notes, section Solver).

The two transient benches read figures at the level of their own integration error. The nine window gains of compression moved by up to 0.0025 dB between the runs (−27.01668 against −27.01628 dBm before rounding), and dm_ring_max is the solver's noise floor, 1e-10 against a limit of 0.1. Both follow the last digits of the operating point that the transient starts from, which the initial guess changes within the Newton tolerance.

Shorter compression windows were not taken. Fitting each window of the tt run before the change over 12 to 24 periods after its step, as a 24-period window would be fitted, in place of 16 to 32, moves the window gains by up to 0.053 dB and p1db_in_dbm from −27.017 to −27.005 dBm, and 16-period windows move it to −26.950 dBm. The gain is still settling well after 12 periods, so any shorter window changes the figure.

## Noise figure

The noise bench drives the input through a noiseless 50 ohm source resistor, and `rf_figures.py` adds the source noise at 290 K to the input-referred noise. Note that in ngspice 45 a resistor's instance `temp` is read 27 C too high (temp=16.85 gives the noise of 43.85 C), so it cannot hold a port at 290 K. The load is noiseless by the definition of noise figure. A matched 6 dB pad reads 10·log10(1 + 3·T/290) to within 0.01 dB at -40, 27 and 105 C (tests/test_rf_figures.py).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Input and output stages at 2 mA and 3.4 mA instead of 3.3 and 5.5 mA a side | the stage_bias PMOS diode was 4 um wide and needed 1.34 V of Vsg, which saturated the copying npn | PMOS 60 um wide (300 um for the 1:5 output) |
| First tuning, 45 dB of gain, K = -57 at 71 GHz and S22 above 0 dB at fast_cold | over-neutralization (CN/Ccb up to 1.26 at fast_cold) with a high-impedance collector load | rppd loading across the interstage and output balun primaries, CN at 0.88 of Ccb, tuning checked at all four corners together |
| Phase error rose to 7 degrees with series base resistors in the gain stage | the resistors add to the rb·Cpi lag that already separates main from steering | resistors removed |
| K below zero with 10 fF cross-coupled phase capacitors in the gain stage, and 1 fF same-side capacitors were the only useful value | the gain stage's own Ccb cancels, so any added capacitor is pure feedback | no phase capacitors, larger gain-stage devices instead |
| Mismatch sample 5 at tt gave 5.3 degrees of phase error | single Nx=7 devices, so rb and mismatch both large | two Nx=7 devices at each gain-stage position |
| Mismatch samples 6 and 8 at tt gave 5.4 and 5.2 degrees of phase error | one area draw per instance, so the single Nx=3 input devices missed CN and the two instances at each gain-stage position left main and steering unbalanced | three Nx=1 instances a side in the input pair, seven Nx=2 at each gain-stage position |
| slow_hot mismatch sample 8 has no operating point (timestep too small in the input pair) | not resolved; the nominal slow_hot run converges | the static driver's third attempt (`.option noopiter`) converges this sample in the input_match testbench of row s11_mismatch, after the initial guess and the first cold setting have stopped |
| The RF benches ran at trim 14 at every corner, so the tail and both stage currents were about 14% under their calibrated value at slow_hot and 16% over it at fast_cold | the trim was a fixed parameter of the static harness | each bench first searches the trim code on the sense nodes, as the calibration does |
| The first differential kick, at the supply step, raised the early common-mode slew up to 40 times at c1, so the common-mode ratio read low | the antiphase kick leaks into the common mode through the baluns | the kick comes 2 ns after the step, after the common-mode windows |
| On the extracted core the operating point diverged in the noise bench at tt, slow_cold and fast_cold and in mismatch samples 1, 4, 6 and 7 of the sparam bench (commit 9cb65f2), with gmin and source stepping failing and the transient operating point stopping in a main-pair npn of the gain stage | not found; the same circuits converged on the schematic core, and the rebuilt bias chain with its many HBT instances came in at the same time | klu and a 1 Tohm shunt on every node for the trim search's operating points let the noise bench converge at tt (4.27 dB), slow_hot and fast_cold, but not at slow_cold; the same settings made the sparam bench's word operating points diverge at tt, so only the noise bench uses them (commit a1d0b68); rows noise_figure, phase_rms_mismatch, common_mode_ringing and differential_ringing stay open; later, longer Newton and gmin-step limits, finer gmin steps and a stricter pivot threshold (`itl1=500 itl2=200 gminfactor=3 pivrel=0.1`), with the DAC drains read at words 0 and 15 only, converged every corner of sparam and cm_stability but not sparam samples 3, 4 and 6, noise at slow_cold and fast_cold or compression at slow_hot (CI sign-off of commit 8d70503); the attempts are recorded under doc/attempts; the static benches now run through a driver (benches/static_bench.py) that stops an attempt at its first failed analysis and resumes in a new ngspice process with the next solver setting, and every corner and sample converged in the CI sign-off of commit 94cf53f (C3), sparam samples 3, 4 and 6 and noise at slow_cold on the second attempt and noise at fast_cold on the third |
| A resistor across the secondary of balun_in, to lower the Q of the input match, gave −6.6 dB of S11 at 300 ohm and −9.7 dB at 1 kohm at slow_hot, against −11.0 dB without it, and cost 4.5 and 1.6 dB of S21 there (scratch decks with a 440 pH secondary and ideal tuning capacitors) | the input's real part at slow_hot already lies below the port's, so a shunt moves it further off, while at fast_cold it lies above and the 1 kohm shunt helped (−12.3 against −10.6 dB) | no resistor, the secondary was retuned instead, because the stage current moves S11 by only about 0.04 dB a percent |
