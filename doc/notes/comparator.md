# Comparator

## Design

`comparator` is a resistively loaded preamplifier followed by a StrongARM latch and a NOR SR latch, all on VDDD. The preamplifier is an lv NMOS pair of 160 µm² a device with 19 kΩ rppd loads and a 31 kΩ rppd tail, so it draws about 25 µA and needs no bias pin. It has a gain of about 3 and places the StrongARM inputs about 0.23 V below VDDD. The StrongARM has a 64 µm² input pair, a weak clocked tail in series with a device gated by rst_n, and cross-coupled devices at l = 2 µm (NMOS) and 1 µm (PMOS). Identical inverters buffer both outputs into the SR latch, which rst_n clears, so out holds through precharge.

| Port | Function |
|---|---|
| inp, inn | sense inputs, 1.0 to 1.2 V |
| clk | evaluates on the rising edge, precharges while low |
| rst_n | low clears out to 0 and holds the tail off |
| out | 1 when inp is above inn |

## Results

The offset bench ramps inp up and down around inn in three passes of 16 decisions each way, with steps of 1, 0.125 and 0.019 mV, each centred on the result of the pass before. It prints nothing when the output does not cross inside a ramp. A run takes 44 s of CPU, against 77 s for the single 16 µs ramp it replaces, whose step was 0.1 mV.

| Case | Offset (mV) |
|---|---|
| tt, samples 1 to 8 | 0.500, 0.639, −0.582, 0.371, −0.019, −0.600, −0.178, 0.082 (sigma 0.47) |
| tt nominal | 0.00001 |
| slow_cold nominal | 0.0005 |
| slow_hot nominal | 0.0005 |
| fast_cold nominal | 0.00001 |

Decision time from the clock edge to out, nominal part:

| Corner | 1 mV overdrive (ns) | 0.1 mV overdrive (ns) |
|---|---|---|
| tt | 15.8 | 19.5 |
| slow_cold | 16.4 | 21.3 |
| slow_hot | 28.0 | 34.1 |
| fast_cold | 9.5 | 11.7 |

The average VDDD current with the bench clock is 26 to 39 µA, most of it the preamplifier.

A larger step ceiling for the offset bench was tried over the eight samples that CI runs (`signoff sim signoff/arrow_taper.toml comparator_offset -j 2`, testbench of commit a6e75d4 before and the same testbench with the ceiling added to its `tran` line after, on 2026-12-21). Neither ceiling is taken, because the last pass of sample 7 decides one step later and sample 5 moves by a unit in its third significant digit. CPU is the user time of `signoff sim` (`/usr/bin/time`) for all eight runs, with two other simulations on the machine.

| Sample | Offset (mV), 0.5 ns ceiling | 2 ns ceiling | 1 ns ceiling |
|---|---|---|---|
| 1 | 0.49958 | 0.499592 | 0.49944 |
| 2 | 0.638782 | 0.638697 | 0.638728 |
| 3 | −0.581715 | −0.581622 | −0.581693 |
| 4 | 0.371206 | 0.371246 | 0.371225 |
| 5 | −0.0184922 | −0.0185934 | −0.0185953 |
| 6 | −0.599667 | −0.590607 | −0.599216 |
| 7 | −0.177862 | −0.195833 | −0.195727 |
| 8 | 0.082281 | 0.0823634 | 0.0823169 |
| CPU, eight runs (s) | 437.8 | 356.9 | 400.3 |

Sample 7 moves by 0.018 mV, about the 0.019 mV step of the last pass, so a decision near its threshold changed with the time points around the clock edge. The figures stay far inside the ±2.7 mV row either way.

Split by device group over the same 8 seeds (other groups ideal), an earlier sizing gave a sigma of 0.32 mV from the preamplifier pair, 0.16 mV from its load resistors at w = 1 µm, 0.35 mV from the StrongARM input pair at 32 µm² and 0.21 mV from the latch, precharge and tail devices. The loads and the StrongARM pair were then enlarged.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| Offset sigma 3.0 mV over 8 samples with a StrongARM alone | With the inputs within 0.1 V of VDDD, the input pair enters triode as soon as the latch NMOS conduct. A gate-offset source on each device showed that 1 mV of latch NMOS threshold mismatch moved the offset by 1.5 mV, the input pair by 1 mV and every other device by under 0.05 mV. | preamplifier that lowers the common mode and adds gain, latch NMOS at l = 2 µm |
| A weaker tail alone (w = 1 µm, l = 4 µm) still left 0.56 mV per mV of latch mismatch | same triode limit | as above |
| Double-tail latch tried in place of the preamplifier left about 1 mV per mV at the second stage | its first-stage drains can fall only about 0.35 V before the pair leaves saturation, less than a PMOS threshold, so the second stage acted after the gain had collapsed | not used |
| Offsets from a per-decision bisection did not match the ramp bench | the bisection deck left out resistor mismatch, which also shifts every later random draw | corner libraries with mismatch for every device type in scratch runs |
| Stronger StrongARM tail (w = 2 µm, l = 1 µm) raised the sigma to 1.5 mV | strong inversion in the StrongARM pair brings back the latch mismatch | tail kept at w = 1 µm, l = 3 µm |

## Not met or not run

With the inputs above VDDD (1.2 V against 1.08 V) the comparator still decides correctly in 23 ns, but the preamplifier has less drain headroom there, so its gain and the offset were not measured in that case. The offset was measured at tt only, and the nominal part at the other corners.
