# DAC switch drive

## Design

Each bit of `tail_dac` sends its unit sources to tail_main or tail_steer through a pair of lv NMOS switches, whose sources sit on the bit's drain node at 0.38 to 0.65 V. A switch therefore conducts only in about the top fifth of its gate swing. The logic's code pins reach the switch gates through one `switch_driver` a bit, in `circuits/arrow_taper.spice`, which drives the pair make before break: the gate that is to rise is released at once, and the gate that is to fall waits until its partner is within a few percent of VDDD. Both switches of a bit are never off together, so the bit's current keeps flowing and its drain node moves by tens of millivolts rather than collapsing.

The driver is built from kit cells, rppd resistors and MIM capacitors on VDDD:

- An inv_1 and two cross-coupled nand2_1. The NAND of the gate to rise has the code (or its complement) low on one input and pulls up at once. The NAND of the gate to fall has the code high and waits for its partner's sense node.
- Each NAND drives its gate through a series rppd of 12 kΩ (bit 5), 24 kΩ (bit 4) or 48 kΩ (bits 3 to 0), which gives bits 5 and 4 a rising 10 to 90% edge of 8.6 to 11.3 ns over the corners.
- Each NAND output also reaches the partner's NAND through 96 kΩ into 0.29 pF. This sense is open loop: it copies the NAND output, not the gate, and its delay is made long enough to cover the slowest gate at every corner. The partner is released 22 to 39 ns after the code change, with the rising gate at 97.7 to 99.5% of VDDD.

The driver holds 10 MOS devices a bit, 60 in all, where the earlier version with two buf_1 gate drivers and two buf_1 sense buffers held 26 a bit (156). The falling gate of bit 5 is below 10% of VDDD 40 ns after the code change at tt, 35 ns at fast_cold and 50 to 55 ns at the slow corners, well inside the 100 ns clock period. It falls more slowly than it rises (13 to 22 ns from 90 to 10%), because the slow sense edge turns the NAND's pull-down on gradually. The series resistors are there because the charge that a gate edge pushes through the switch's overlap and forming channel into its tail node lifts that emitter and cuts the pair's current. With 0.5 ns edges this alone dipped the tail by 20 to 25%, even with make before break. The charge is fixed by the switch (about 0.5 pF of gate on bit 5), so the dip scales with the gate current, which the resistor limits.

| Port | Function |
|---|---|
| code | code bit from the logic, VDDD levels |
| gate_main | gate of the bit's switch to tail_main, high when code is 1 |
| gate_steer | gate of the bit's switch to tail_steer, high when code is 0 |
| vddd, vss | logic supply and ground |

Every internal net carries a 2 fF wire estimate (local runs of about 10 µm), and the gate nets keep their 15 fF.

## Figures of the whole testbench

`benches/whole.sp` writes the code pins, the trim pins, vbn and the tail current (i(vvga_meter)), and `benches/whole_figures.py` reads them after the run.

| Figure | Definition |
|---|---|
| tail_dip_pct | largest dip of the tail current below its mean over the 50 to 5 ns before a word change's code change, in the 100 ns after it, in % of that mean, over the 16 word changes |
| vbn_mv_per_code | slope of vbn over the trim code, fitted to the calibration's own search in the same run |
| vbn_recovery_ns | longest time from a word change's code change until vbn stays within 0.1 trim code of its value 1 ns before the next change (at the end of the run for the last change) |

The script finds every code change on the code pins and prints each with its dip and recovery. The calibration's first code (0 to 5) is printed but not judged, because it comes one clock after the search's last decision, while vbn and the tail still settle from that trim change. A scheduled word change that does not reach the code pins within 5 ns fails the run, as do a missing or garbled file, a run that ends inside a dip window and a calibration that never changes the code. Row tail_dip holds tail_dip_pct to at most 5% at every corner.

The volts per trim code come from the search itself: vbn is read 1 ns before each trim change from the hold at code 31 on (the last value 1 ns before the first code change), and a straight line is fitted to the values within 8 codes of the final code. The calibration testbench shows vbn within 0.1 code of its settled value at each of these moments (row vbn_strobe_settling).

## Results

Whole testbench on the extracted rf_core, one `signoff sim signoff/arrow_taper.toml whole --corner CORNER -j 1` a corner on 2026-12-21, circuits of commit 88f9007 (testbench and `benches/whole_figures.py` unchanged since commit a6e75d4). CPU is the user time of the whole command, with up to four other simulations sharing the machine.

| Corner | Trim code | tail_dip_pct (%) | Worst change | vbn_recovery_ns | Worst change | vbn_mv_per_code | range_db | power_mw | cal_done, cal_error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 1.68 | 28 to 32 | 28.7 | 28 to 32 | 1.404 | 17.545 | 44.432 | 1, 0 | 744 |
| slow_cold | 25 | 1.36 | 63 to 5 | 37.3 | 28 to 32 | 1.088 | 18.233 | 39.676 | 1, 0 | 750 |
| slow_hot | 26 | 1.27 | 63 to 5 | 42.3 | 28 to 32 | 1.360 | 18.072 | 39.522 | 1, 0 | 651 |
| fast_cold | 4 | 2.20 | 28 to 32 | 21.7 | 63 to 5 | 1.362 | 16.902 | 50.057 | 1, 0 | 895 |

The earlier driver, with buf_1 gate drivers and buffered sense (circuits of commit 1f9aaae), gave in the same testbench (figures read with `benches/whole_figures.py` of commit 06725c2):

| Corner | tail_dip_pct (%) | vbn_recovery_ns | range_db | power_mw | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.71 | 28.5 | 17.544 | 44.432 | 1061 |
| slow_cold | 1.40 | 29.4 | 18.232 | 39.676 | 1101 |
| slow_hot | 1.30 | 34.4 | 18.068 | 39.522 | 966 |
| fast_cold | 2.22 | 21.9 | 16.902 | 50.057 | 1211 |

Row power holds at tt alone, where the specification states it, so the 50.06 mW at fast_cold is printed and not judged. The same testbench on the buffer and inverter drive (commit 4077ebb, tt) gave a dip of 29.17% at the wrap from code 63 to 5, and 25.34% from 28 to 32, with range_db 17.545 and power_mw 44.432.

The deepest point of every dip lies 0.2 to 0.6 ns after the code change, while the rising gates' resistors pass their highest current. The second part, when the falling gates are released 20 to 40 ns later, is at most 0.15% at every corner (the earlier driver had its deepest point there for the change from 55 to 63), because the released gate now falls over 13 to 22 ns. The longest vbn recoveries follow the changes of bit 5. They are 8 ns longer than with the earlier driver at the slow corners, where the later release moves the last gate edge back, and no row limits them. Against the earlier driver the whole testbench takes 26 to 33% less CPU.

### Calibration testbench

`signoff sim signoff/arrow_taper.toml calibration --corner tt --samples 0 -j 2` runs VDDD 1.08 and 1.32 V. The code is held at 0 through the calibration, so its figures do not depend on the drivers, and they agree to the fifth digit. CPU is the user time of the whole command for both runs, with other simulations sharing the machine.

| Figure (VDDD 1.08 V, 1.32 V) | Earlier driver (circuits of commit a6e75d4) | Present driver (commit 88f9007) |
|---|---|---|
| code, cal_done, cal_error | 15, 1, 0 and 15, 1, 0 | 15, 1, 0 and 15, 1, 0 |
| tail_error_pct | 0.33966, 0.44617 | 0.33966, 0.44619 |
| replica_tracking_pct | −0.027828, −0.12285 | −0.027828, −0.12286 |
| vbn_strobe_codes | 0.0414, 0.0414 | 0.0414, 0.0414 |
| user CPU of both runs (s) | 519.8 | 395.7 |

### Open reference

`signoff sim signoff/arrow_taper.toml whole --corner tt --at iref_on=0 -j 1` (commit 06725c2, circuits of 1f9aaae) printed power_mw = 39.617, code = 8, cal_done = 0 and cal_error = 0, and no range_db. Without a reference the search ends at code 0, repeats, and was still running at the first word change (5.2 µs). The code left 0 only at about 6.86 µs, so `whole_figures.py` stopped on the missing code change at word change 1 and the run gave no value. Rows function_typical, function, power and tail_dip were reported as not measured, which fails them. The run took 988 s of CPU.

## Time step of the whole testbench

The whole testbench allows steps of up to 10 ns and puts breakpoints 2 ns ahead of each tone window and at both its ends, so that the 1.2 ns windows cannot be stepped over. Each code change sits on a clock edge, which is a breakpoint already. It forced steps of at most 1 ns before.

Both runs are on the circuits of commit 1f9aaae at tt, with other simulations sharing the machine:

| Figure | Steps of at most 1 ns | Steps of up to 10 ns |
|---|---|---|
| range_db | 17.544 (17.5439) | 17.544 (17.5442) |
| power_mw | 44.432 | 44.432 |
| code | 15 | 15 |
| cal_done, cal_error | 1, 0 | 1, 0 |
| tail_dip_pct | 1.7063 | 1.7063 |
| vbn_mv_per_code | 1.4042 | 1.4042 |
| vbn_recovery_ns | 28.54 | 28.54 |
| time points | 38848 | 35227 |
| user CPU (s) | 1110.6 | 1061.5 |

The range differs in the fourth decimal, below the printed digits. The saving is only 4%, because the limit on the step was not what made the run long. Each clock edge is followed by about 100 steps of some 50 ps in the next 5 ns (comparator, clock and logic buffers), on both edges of every period, and the median step between 2 and 5 µs is 60 ps. The buffer and inverter drive of commit 4077ebb took 791 s with steps of at most 1 ns, so the buffered make-before-break drivers cost about 40% of CPU. They replaced 36 MOS devices with 156 and added 24 rppd and 12 MIM capacitors, and every device is evaluated at every step, also through the calibration, where they do not switch. The present drivers hold 60 MOS devices with the same resistors and capacitors, and the whole testbench at tt took 744 s (Results).

## Short word-change transient

The drivers were developed with a short transient deck that is not part of the project and not run by the sign-off: arrow_taper with the extracted rf_core, the trim held at the corner's calibrated code, and the code pins driven through 50 Ω with 100 ps edges through nine code changes 150 ns apart (5 to 63, 63 to 5, 5 to 63, 63 to 31, 31 to 32, 32 to 31, 31 to 30, 30 to 28 and 28 to 5). It measures the dips as the whole testbench does, over 100 ns. The drivers of commit 1f9aaae gave 1.90% at tt. The same drivers without the 2 fF estimates on their internal nets gave 1.55% at slow_cold, 1.51% at slow_hot and 2.46% at fast_cold. There the two gates of bit 5 crossed at 1.044 to 1.066 V at slow_cold and slow_hot (VDDD 1.08 V) and at 1.273 to 1.284 V at fast_cold (VDDD 1.32 V), bit 5's drain moved by at most 36 mV, and vbn by at most 1.1 mV. With the buffer and inverter drive the deck gave 30.8% at tt.

The same deck, rebuilt on the circuits of commit 88f9007 with the clock and reset held low and the first change 2.5 µs after the supply ramp starts, gave the figures below for the present drivers. The release level is the rising gate's voltage, in % of VDDD, when the falling side's NAND output crosses VDDD/2, read on bits 5, 3 and 0 at every change of those bits. The lowest higher gate is the lowest value of the higher of a bit's two gates over the changes, so one switch of each of these bits stays on throughout. The deck's CPU at tt was 31 s against 79 s for the earlier drivers (1.90% at tt, as before).

| Corner | VDDD (V) | Worst dip (%) | Release level (%) | Release after the change (ns) | Lowest higher gate (V) | vbn kick (mV) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 1.87 | 97.7 to 99.3 | 23.7 to 28.7 | 1.170 | 0.53 |
| slow_cold | 1.08 | 1.51 | 98.1 to 99.3 | 28.7 to 38.6 | 1.057 | 0.40 |
| slow_hot | 1.08 | 1.40 | 97.7 to 99.0 | 30.8 to 39.2 | 1.054 | 0.58 |
| fast_cold | 1.32 | 2.44 | 98.3 to 99.5 | 22.2 to 25.5 | 1.289 | 0.42 |

Bit 3 is released lowest, because its 48 kΩ into the gate of 64 µm gives the longest gate time constant. The release does not follow the gate, so a gate slower than these corners (a larger switch, or a longer series resistor) needs a longer sense resistor to keep the margin.

## Design failures met

The second, third and fourth cases were found with the short deck.

| Case | Cause | Fix |
|---|---|---|
| The tail dipped by 29.2% at tt in the whole testbench (25.6 to 29.2% over the corners in the C3 sign-off) and vbn was kicked at every word change (3.5 mV at tt in the short deck) | the switch pair was driven by an sg13g2_buf_2 and an sg13g2_inv_2, whose rail-to-rail edges cross at VDDD/2, where neither switch conducts, so the bit's drain fell and its source left saturation | make before break from cross-coupled NANDs |
| Make before break with buf_4 and buf_2 gate drivers and a buf_1 or dlygate4sd1_1 in each feedback still dipped the tail by 19.5 to 24.9% at tt in the short deck, although the drain moved by only 15 mV and the vbn kick fell from 3.5 to 0.7 mV | the 0.5 ns gate edges couple the switch gate's charge into the tail node, a dip when a gate rises and an overshoot when the other falls later | a series rppd on every gate |
| NANDs fed straight from the gates, with buf_1 drivers and no delay, dipped by 7 to 10% at tt in the short deck | the partner was released when the rising gate passed the NAND's threshold, so the gates crossed at 0.89 V of 1.2 V and the drain fell by 0.11 V | a delay in the sense path |
| A 24 kΩ rppd into a MIM capacitor, taken straight from the gate as the sense, dipped by 2.1 to 3.5% at tt in the short deck, the small bits' gates crept for 50 ns, and the partner was released with the rising gate at 83% of VDDD | the sense capacitor charged through the gate's own series resistor and loaded the gate | a buf_1 between the gate and its sense resistor |
| The drivers with buf_1 gate drivers and buf_1 sense buffers held 26 MOS devices a bit, 156 in all, and made every whole-circuit transient about 40% longer (whole testbench at tt 791 to 1061 s) | every device is evaluated at every time step, also while it does not switch | the NANDs drive the series resistors, and the sense is taken open loop from the NAND output through a longer RC, 10 MOS devices a bit |
| In the whole testbench at slow_hot the first code after the calibration gave the longest vbn recovery, 52.6 ns, and a dip measured against a tail that was still moving | that code comes one clock after the search's last decision, while vbn and the tail still settle from the last trim change | the figures judge the 16 word changes, and the first code is printed only |
