# RF signal path

The signal path is a balun, a neutralized common-emitter input pair, the interstage transformer T1, the current-steering gain stage, T2, a neutralized common-emitter output pair and an output balun. The three stages, the neutralization capacitors and the tail DAC form `rf_core`. The transformers and `stage_bias` sit outside the drawn core.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| input_stage | b1_p b1_n c1_p c1_n vss | three npn13G2 Nx=1 a side, grounded emitters, about 3.3 mA a side |
| vga_stage | b2_p b2_n c2_p c2_n tail_main tail_steer vss | main and steering pairs, seven npn13G2 Nx=2 in parallel at each position, collectors crossed |
| output_stage | b3_p b3_n c3_p c3_n vss | npn13G2 Nx=5 a side, about 5.5 mA a side |
| rf_core | b1_p b1_n c1_p c1_n b2_p b2_n c2_p c2_n b3_p b3_n c3_p c3_n code5..code0 code_n5..code_n0 vbn vss | the three stages, tail_dac, CN1 = 4.6 fF and CN3 = 7.7 fF, 3 fF wire estimates on each RF net |
| balun_in | p1 p2 s1 s2 sct vss | 160 pH / 460 pH |
| interstage | p1 p2 pct s1 s2 sct vss | 100 pH / 50 pH, 208 ohm rppd across the primary |
| balun_out | p1 p2 pct s1 s2 vss | 296 pH / 166 pH, 350 ohm rppd across the primary |
| stage_bias | iref1 iref3 vb1 vb3 vcc vss | npn13G2 diodes at 1 mA, fed by a 1:5 PMOS mirror from each 0.2 mA reference |

Each transformer winding is two coupled halves, so that the center tap is a real node. The halves of one winding couple at 0.5 and each half couples at 0.45 to both halves of the other winding, which gives a differential coupling of 0.6. The series resistors give Q = 15 at 60 GHz. They model winding loss and are therefore ideal resistors, while every physical resistor and capacitor is a kit device. Each center tap is bypassed by 1 pF of cap_cmim in series with a 20 ohm rppd, which damps the common mode of the neutralized stages.

The neutralization capacitors are 0.88 of the measured Ccb of their pair (1.74 fF per emitter unit at the operating point). With the interstage and output loading resistors, Rollett K stays above 9 at fast_cold even with CN/Ccb at 1.4 of the design value, and above 600 for CN/Ccb of 0.7 at slow_cold.

The gain stage follows gm_main minus gm_steer. Its phase spread comes mostly from the intrinsic base resistance against the current-dependent Cpi of each device, and it grows as the two tail currents approach each other. Two Nx=7 devices at each position halve that resistance, which brought the schematic phase error from 2.6 to 2.1 degrees at tt.

The kit draws the mismatch of an npn13G2 as one emitter-area factor for each instance (10 % sigma whatever its Nx), which scales its capacitances, currents and resistances together. Under mismatch the phase error keeps its nominal shape over the words, with the steep rise in the top words, and only its size changes. Re-running the worst of 8 samples at tt (5.4 degrees) with one block's draws removed gave 1.3 degrees without the input pair's, 2.0 without the gain stage's, 4.5 without the DAC's, 4.9 without the output pair's and 4.7 without the bias blocks'. An area error in the input pair leaves its Ccb off the fixed CN on that side, and an area error in the gain stage unbalances main against steering. Each gain-stage position is therefore built from seven Nx=2 instances and each input side from three Nx=1 instances, so that the draws average out. The emitter area, the currents and CN are unchanged.

`stage_bias` sinks iref1 (and iref3) into an Nx=1 diode, copies it with a second Nx=1 device into a PMOS diode, and mirrors it five times into an Nx=1 diode at vb1 (vb3). That diode runs at the same 1 mA per emitter unit as the stage it biases, so the stage gets Nx times 1 mA. The base DC impedance is about 30 ohm. The block draws 2.4 mA from vcc beyond iref1 and iref3.

## Results

Schematic, benches `sparam` and `noise` of `signoff/arrow_taper.toml` with the bias blocks as they stand, trim word 14, iref 0.5 mA.

| Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| s21_max_db | 29.7 | 27.1 | 17.1 | 38.5 | at least 6 |
| gain_range_db | 16.6 | 17.0 | 16.9 | 16.5 | at least 15 |
| phase_rms_deg | 1.92 | 1.72 | 1.66 | 2.23 | at most 5 |
| s11_max_db | -14.4 | -13.5 | -12.6 | -12.6 | at most -7 |
| s22_max_db | -17.3 | -16.9 | -15.8 | -15.9 | at most -7 |
| k_min | 6750 | 2520 | 11500 | 2070 | above 1 |
| nf_db | 4.62 | 4.54 | 6.58 | 3.10 | at most 12 |
| dac_drain_min_v | 0.541 | 0.380 | 0.469 | 0.602 | |

In 8 mismatch samples at tt the phase error ranges from 1.21 to 3.09 degrees (0.56 to 5.43 with single-instance input devices and two instances at each gain-stage position). Against the earlier split, the gain is 1.2 dB lower at slow_hot and S11 is up to 0.4 dB higher at fast_cold, most likely because the model scales the collector-substrate capacitance as Nx to the power 0.8, so the smaller instances add some to the collector nodes.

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
| slow_hot mismatch sample 8 has no operating point (timestep too small in the input pair) | not resolved; the nominal slow_hot run converges | open |
