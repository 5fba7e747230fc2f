# Bias, trim, gain DAC, replica and comparator

## Design

`bias_core` is a delta-Vbe core with npn13G2 devices at 1:8. Its current is VT·ln(8) over the difference of two resistors, a 1.22 kΩ rsil in the emitter of the degenerated device (Q2) and a short rhigh of about 70 Ω in the emitter of the diode (Q1). The rsil alone has +3100 ppm/K, short of the 1/T needed to hold VT·ln(8)/R flat, and the rhigh's −2300 ppm/K in the subtracted part lifts the net coefficient to about +3500 ppm/K. The core then stays within 1.1 to 2.5% from −40 to 105 C at every process corner, and the tail within 1.7%. The PMOS mirror diode sits over Q2, and the mirror output drives Q1, so no branch stacks a PMOS diode on an npn diode. The mirror devices have l = 6 µm, because the drains of the Q1 branch and of the output follow VCC while the diode's does not. The start-up branch senses the mirror current with a quarter-size PMOS against a 1 µA pull-down and, while that node is low, a small PMOS injects current into Q1's base.

`trim_mirror` takes the core current into an hv NMOS diode of 77.56 units and mirrors it at four times the current density into a fixed part of 63.6 units and five binary trim bits. Each branch has an lv NMOS switch in its source, scaled with the branch current, and the diode and fixed branch carry always-on copies, so every branch sees the same degeneration and the scale factor is (63.6 + trim)/77.56. Self-biased lv cascodes of equal density, gated by iptat, hold the input drain and the common output drain at the same voltage (about 0.3 V), so the ratio does not move with VCC. The trimmed sum feeds a PMOS mirror that sources iref1, iref3 and the vbn reference current. The vbn reference is 12 DAC units under an lv NMOS cascode. The DAC drains sit at VCC − 0.03 V − Vbe and follow VCC, so the cascode gate is taken from an rhigh divider at 0.57 of VCC (1.4 MΩ, 1 µA) rather than from vbn. The reference drain then sits at 0.28 to 0.44 V over the corners and follows VCC by about half, which halves the DAC's part of the tail's rise with VCC.

`tail_dac` has 144 units of sg13_hv_nmos (w = 80 µm, l = 2 µm, 55.6 µA each, about 0.43 pF of gate each). Every bit and both fixed parts are one wide device, so each mismatch draw scales with its own area. Each unit has an lv NMOS switch of 8 µm to each tail. The fixed main and steering parts also pass through a switch pair gated by code5 and code_n5, exactly one of which is on, so every source sees one switch drop, as the replica does.

`cal_sense` holds the replica: 9 DAC units with fingers of 9.934 µm instead of 10 µm (0.66% small), an always-on copy of the 9-unit switch and an npn13G2 (Nx = 1) with its base on vb2. The reference current passes through a matched npn13G2, also based on vb2, before it reaches the iref pin. Both sense resistors then carry alpha times their emitter current, and the comparison is between emitter currents. The sense resistors are rppd of 7 µm by 16 µm (about 600 Ω).

`stage_bias` turns iref1 and iref3 into vb1 and vb3 with npn13G2 diodes and a 1:5 PMOS mirror of l = 1.5 µm each.

`comparator` is a resistively loaded preamplifier followed by a StrongARM latch on VDDD. The StrongARM's tail is a clocked device in series with a device gated by rst_n, so nothing is evaluated during reset. Identical inverters buffer both outputs into a NOR SR latch, which rst_n clears. When neither input can discharge its side, both outputs stay precharged and the latch holds its state. The preamplifier was added later to take the latch's mismatch out of the offset, and `comparator.md` describes it.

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

Schematic, trim 14, with the gain stage of `vga_stage` as the DAC load. fast_hot is the crossing of ff, 1.5 V, 105 C with every passive and HBT corner at bcs, which is not a signoff corner.

| Corner | Tail at trim 14 (mA) | Trim factor needed | Lowest DAC drain (V) | Tail over 16 × replica (%) | Tracking against the design ratio (%) | Start-up settle (µs) |
|---|---|---|---|---|---|---|
| tt | 7.93 | 1.015 | 0.542 | 0.93 | 0.27 | 0.37 |
| slow_cold | 6.96 | 1.158 | 0.380 | 0.99 | 0.33 | 0.36 |
| slow_hot | 6.89 | 1.169 | 0.470 | 0.88 | 0.22 | 0.48 |
| fast_cold | 9.30 | 0.866 | 0.602 | 0.92 | 0.26 | 0.27 |
| fast_hot | 9.28 | 0.868 | 0.714 | 0.89 | 0.23 | |

The trim factor needed is 16 × iref × 1.0066 over the tail at trim 14, and the trim reaches 0.82 to 1.22, so the corners keep 5.6% of margin at the low end and 4.5% at the high end. The unit source's saturation voltage (PSP vdss) is 0.16 V at slow_cold, 0.18 V at tt and 0.21 V at slow_hot. The replica bench prints both the raw ratio (tail_over_replica_pct), which contains the intended 0.66%, and the ratio against the design value (replica_tracking_pct).

Supply and temperature sensitivity, from DC sweeps of the bias chain with its loads at trim 14 (VCC from 1.2 to 1.5 V at the corner temperature, and temperature from −40 to 105 C at the corner supply):

| Corner | Core (%/100 mV) | Tail (%/100 mV) | Replica (%/100 mV) | stage_bias supply current (%/100 mV) | Core over temperature (%) | Tail over temperature (%) |
|---|---|---|---|---|---|---|
| tt | 0.45 | 0.99 | 1.07 | 2.40 | 1.2 | 0.9 |
| slow_cold | 0.62 | 1.04 | 1.14 | 3.04 | 1.7 | 1.1 |
| slow_hot | 0.37 | 0.46 | 0.53 | 1.84 | 1.7 | 1.1 |
| fast_cold | 0.53 | 1.42 | 1.48 | 3.18 | 0.6 | 0.5 |
| fast_hot | 0.34 | 0.82 | 0.87 | 1.98 | 0.6 | 0.5 |

The temperature columns give the highest over the lowest value minus one. Before the changes below, the core rose 5.5% over temperature, and between 1.2 and 1.5 V the core rose 0.6 to 1.1%/100 mV, the tail 1.6 to 2.8%/100 mV and stage_bias 3.0 to 4.9%/100 mV.

Whole-circuit calibration (testbench `calibration`):

| Corner | VDDD (V) | Final code | cal_error | Tail error (%) | Replica tracking (%) |
|---|---|---|---|---|---|
| tt | 1.08 | 15 | 0 | 0.08 | 0.08 |
| tt | 1.32 | 15 | 0 | 0.50 | 0.20 |
| fast_hot | 1.08 | 4 | 0 | 0.60 | 0.04 |
| fast_hot | 1.32 | 3 | 0 | 0.13 | 0.14 |

A trim step settles on the tail current to 1.1% of the step 100 ns after the trim edge at tt, which is 0.011 code for a one-code step and 0.18 code for the 16-code MSB step. The MSB step is within 0.01 code after 150 ns.

The bias blocks draw 2.4 mA from VCC at tt at trim 14, including the 0.5 mA replica and the 0.5 mA reference.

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

## Not met or not run

The first comparator's input offset over 8 mismatch samples at tt was −0.8 to 6.9 mV (sigma 3.0 mV), about 3x the 2.7 mV that the calibration budget allows at 3 sigma. The latch NMOS pair turned out to dominate, and the preamplifier described in `comparator.md` brought the 8 samples within ±0.64 mV.

The tail and replica still rise 0.46 to 1.42%/100 mV between 1.2 and 1.5 V, against an aim of 0.5%/100 mV. What remains is about 0.35 to 0.6%/100 mV from the core, where Q2's collector follows VCC and no cascode fits under 1.3 V at −40 C, about 0.5%/100 mV from the PMOS trim mirror, whose outputs at 0.8 to 0.9 V leave no room for a cascode at 1.2 V, and the half of the DAC's drain sensitivity that the divider does not track. stage_bias still rises 1.8 to 3.2%/100 mV.

The supply_monitor testbench stopped at slow_hot with a time step too small in the core's Q1 (`xcore.xq1`) near the monitor's trip and release, with the old and the new core alike, and with step ceilings of 20 and 40 ns. It now runs its slow ramp at reltol 1e-3, which completes at every corner of CI (slow_hot trips at 1.228 V). At the fast_hot crossing it still stops at the release, which is on the pending list.