# Bias, trim, gain DAC, replica and comparator

## Design

`bias_core` is a delta-Vbe core with npn13G2 devices at 1:8 and a 1.08 kΩ rsil emitter resistor. It runs at about 52 µA a branch at tt and holds within 44 to 53 µA from −40 to 105 C across the corners, so the trim mainly takes out the ±14% of the rsil corner. The PMOS mirror diode sits over the degenerated device (Q2), and the mirror output drives the diode-connected Q1, so no branch stacks a PMOS diode on an npn diode. The start-up branch senses the mirror current with a quarter-size PMOS against a 1 µA pull-down and, while that node is low, a small PMOS injects current into Q1's base.

`trim_mirror` takes the core current into an hv NMOS diode of 77.56 units and mirrors it at four times the current density into a fixed part of 63.6 units and five binary trim bits. Each branch has an lv NMOS switch in its source, scaled with the branch current, and the diode and fixed branch carry always-on copies, so every branch sees the same degeneration and the scale factor is (63.6 + trim)/77.56. The trimmed sum feeds a PMOS mirror that sources iref1, iref3 and the vbn reference current. The vbn reference is 12 DAC units under a self-biased lv NMOS cascode, so its drain sits at 0.32 to 0.36 V, near the DAC drains, while vbn stays at its gate voltage.

`tail_dac` has 144 units of sg13_hv_nmos (w = 80 µm, l = 2 µm, 55.6 µA each, about 0.43 pF of gate each). Every bit and both fixed parts are one wide device, so each mismatch draw scales with its own area. Each unit has an lv NMOS switch of 8 µm to each tail. The fixed main and steering parts also pass through a switch pair gated by code5 and code_n5, exactly one of which is on, so every source sees one switch drop, as the replica does.

`cal_sense` holds the replica: 9 DAC units with fingers of 9.934 µm instead of 10 µm (0.66% small), an always-on copy of the 9-unit switch and an npn13G2 (Nx = 1) with its base on vb2. The reference current passes through a matched npn13G2, also based on vb2, before it reaches the iref pin. Both sense resistors then carry alpha times their emitter current, and the comparison is between emitter currents. The sense resistors are rppd of 7 µm by 16 µm (about 600 Ω).

`comparator` is a StrongARM latch on VDDD with an lv NMOS input pair of 40 µm² each. Its tail is a clocked device in series with a device gated by rst_n, so nothing is evaluated during reset. Identical inverters buffer both outputs into a NOR SR latch, which rst_n clears. When neither input can discharge its side, both outputs stay precharged and the latch holds its state.

## Ports

| Block | Ports |
|---|---|
| bias_core | iptat vcc vss |
| trim_mirror | iptat trim4 trim3 trim2 trim1 trim0 vbn iref1 iref3 vcc vddd vss |
| tail_dac | tail_main tail_steer code5 .. code0 code_n5 .. code_n0 vbn vss |
| cal_sense | vbn vb2 iref sense_rep sense_ref vcc vddd vss |
| comparator | inp inn clk rst_n out vddd vss |

iptat is sourced by bias_core into trim_mirror. The iref pin is the emitter of the reference npn and sits at about vb2 − Vbe (0.4 to 0.7 V), not near VCC, so the bench sink must work down to 0.3 V.

## Results

Schematic, trim 14, with the gain stage of `vga_stage` as the DAC load.

| Corner | Tail at trim 14 (mA) | Trim factor needed | Lowest DAC drain (V) | Tail over 16 × replica (%) | Tracking against the design ratio (%) | Start-up settle (µs) |
|---|---|---|---|---|---|---|
| tt | 8.29 | 0.97 | 0.519 | 0.82 | 0.16 | 0.013 |
| slow_cold | 6.77 | 1.19 | 0.365 | 0.85 | 0.19 | 0.016 |
| slow_hot | 7.31 | 1.10 | 0.450 | 0.82 | 0.15 | 0.035 |
| fast_cold | 9.57 | 0.84 | 0.583 | 0.81 | 0.14 | 0.0001 |

The trim factor needed is 16 × iref × 1.0066 over the tail at trim 14, and the trim reaches 0.82 to 1.22. The unit source's saturation voltage (PSP vdss) is 0.16 V at slow_cold, 0.18 V at tt and 0.21 V at slow_hot. The replica bench prints both the raw ratio (tail_over_replica_pct), which contains the intended 0.66%, and the ratio against the design value (replica_tracking_pct).

A trim step settles on the tail current to 1.1% of the step 100 ns after the trim edge at tt, which is 0.011 code for a one-code step and 0.18 code for the 16-code MSB step. The MSB step is within 0.01 code after 150 ns.

The bias blocks draw 2.5 mA from VCC at tt, including the 0.5 mA replica and the 0.5 mA reference.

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

## Not met or not run

The comparator's input offset over 8 mismatch samples at tt is −0.8 to 6.9 mV (sigma 3.0 mV, from a 3 µs ramp of ±8 mV). The calibration budget needs a 3-sigma offset of about 2.7 mV (0.9% of the 0.3 V drop), so the comparator misses it by about 3x. The input pair alone accounts for 0.6 mV of sigma, so the rest comes from the latch, the precharge devices or the dynamic behaviour, which has not been separated yet.

The fast_hot crossing (ff, 1.5 V, 105 C) needs a trim factor of 0.79 at trim 14, below the 0.82 end of the range, so calibration there would end at code 0 and raise cal_error. It is not a signoff corner and is listed here as unmet.
