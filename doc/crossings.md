# Crossing runs

The locked corners pair process, supply, temperature and the passive and HBT corners in four fixed ways. The specification's ranges allow other pairings, and three of them were run once, each block's shortest bench at each, outside CI. These runs are not part of `signoff run`, are not repeated on landing and gate nothing. Their figures are held to the same rows as the locked corners so that a miss shows, and every miss is listed at the end.

Every run used the schematic netlists with nominal devices (`--samples 0`), on the circuits and benches of commit 0e4fde5.

## Configuration

The crossings run from a development configuration of kind models for ihp-sg13g2, with the project's `no_liberty` reason. It does not include the locked limits file, so that only the crossings below are simulated. Its `[library]`, `[spice]` (`reltol=1e-4 method=gear`) and bench entries are copied from the project configuration.

| Crossing | MOS | Resistors | Capacitors | HBT | VCC (V) | VDDD (V) | Temperature (°C) |
|---|---|---|---|---|---|---|---|
| aligned_slow | ss | wcs | wcs | wcs | 1.3 | 1.08 | −40 |
| aligned_fast | ff | bcs | bcs | bcs | 1.5 | 1.32 | −40 |
| fast_hot | ff | bcs | bcs | bcs | 1.5 | 1.32 | 105 |
| fast_hot_low | ff | bcs | bcs | bcs | 1.3 | 1.08 | 105 |

The two aligned crossings move the capacitor and HBT corners together. The locked slow_cold and fast_cold corners cross them (capacitors bcs with HBT wcs, and capacitors wcs with HBT bcs), so the aligned runs are their counterparts for the ratio of neutralization capacitance to Ccb. fast_hot puts the fast process and the highest supplies at the hot end, where HBT avalanche is strongest. fast_hot_low is the specification's fast and hot case at low supply, where the fast bias chain has the least headroom.

The configuration holds these rows, with the limits of the locked limits file and the project configuration:

| Row | Figure | Limit |
|---|---|---|
| s21_max | sparam.s21_max_db | at least 6 dB |
| gain_range | sparam.gain_range_db | at least 15 dB |
| phase_rms | sparam.phase_rms_deg | at most 5 deg |
| s11 | sparam.s11_max_db | at most −7 dB |
| s22 | sparam.s22_max_db | at most −7 dB |
| stability | sparam.k_min | at least 1 |
| dac_headroom | sparam.dac_drain_min_v | at least 0.26 V |
| noise_figure | noise.nf_db | at most 12 dB |
| bias_startup | startup.settle_us | at most 2 µs |
| dac_headroom_calibration | replica.dac_drain_min_v | at least 0.26 V |
| replica_tracking_block | replica.replica_tracking_pct | −0.5 to 0.5 % |
| comparator_offset | comparator_offset.comparator_offset_mv | −2.7 to 2.7 mV |
| common_mode_ringing | cm_stability.cm_ring_max | at most 0.1 |
| monitor_supply_margin | supply_monitor.supply_margin_mv | at least 0 mV |
| tail_calibration | calibration.tail_error_pct, at VDDD 1.08 and 1.32 V | at most 4 % |
| replica_tracking | calibration.replica_tracking_pct | −0.5 to 0.5 % |

The comparator_offset row takes 8 mismatch samples in the project configuration. Here it is nominal only, so its figure shows that the comparator works at the crossing and says nothing about offset.

Every run was made from the project root after `make logic`, one crossing at a time:

```
signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 2
```

## Signal path

The sparam bench was run at all three crossings. The slow_cold and fast_cold columns were run the same way from the project configuration, for comparison (`signoff sim signoff/arrow_taper.toml sparam --corner slow_cold --samples 0`, and the same for fast_cold).

| Figure | Limit | aligned_slow | slow_cold | aligned_fast | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Maximum-gain S21, lowest in band (dB) | ≥ 6 | 27.16 | 27.29 | 37.17 | 38.08 | 30.42 |
| Gain range at 60 GHz (dB) | ≥ 15 | 17.00 | 16.90 | 16.51 | 16.45 | 16.33 |
| RMS phase error, highest in band (deg) | ≤ 5 | 1.88 | 1.83 | 1.85 | 2.29 | 1.64 |
| S11, highest in band (dB) | ≤ −7 | −15.49 | −12.93 | −11.18 | −13.19 | −12.11 |
| S22, highest in band (dB) | ≤ −7 | −15.96 | −16.89 | −13.19 | −16.09 | −13.67 |
| Rollett K, lowest from 1 to 100 GHz | ≥ 1 | 7834 | 2205 | 3238 | 1699 | 4110 |
| Lowest DAC drain over the 16 words (V) | ≥ 0.26 | 0.381 | 0.381 | 0.601 | 0.601 | 0.707 |

Every sparam row is met at every crossing. The lowest K falls on word 15 in every run. The table below was read with numpy from the same runs' word-15 S-parameter files (`sparam_word15.txt`), and is not a bench figure.

| Word 15 | aligned_slow | slow_cold | aligned_fast | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Frequency of the lowest K (GHz) | 61.5 | 62.5 | 66.5 | 65.5 | 66.5 |
| Highest S12 from 1 to 100 GHz (dB) | −112.5 | −101.3 | −117.6 | −112.5 | −112.0 |

The noise bench at fast_hot gives a noise figure of 5.03 dB at maximum gain and 60 GHz (limit 12 dB). The bench adds the source's noise at 290 K, so this figure does not follow the crossing's temperature at the source.

## Bias and calibration at fast_hot

| Bench | Figure | Limit | fast_hot |
|---|---|---|---|
| startup | Settling after a 100 ns ramp (µs) | ≤ 2 | 0.0070 |
| startup | Settling after a 20 µs ramp (µs) | ≤ 2 | 0 |
| startup | Core supply current, settled (mA) | | 0.194 |
| replica | Lowest DAC drain over the codes (V) | ≥ 0.26 | 0.708 |
| replica | Tracking against the design ratio, worst code (%) | −0.5 to 0.5 | 0.231 |
| replica | Tail over 16 times the replica, raw (%) | | 0.897 |
| replica | Tail at trim 14, codes 63 and 0 (mA) | | 10.20 |
| comparator_offset | Offset, nominal (mV) | −2.7 to 2.7 | 0.00013 |
| cm_stability | Common-mode ringing, worst node | ≤ 0.1 | 0.00077 |
| supply_monitor | Supply margin (mV) | ≥ 0 | no figure |

A settling time of 0 means that the core current was already within 1% of its final value when the slow ramp ended.

The calibration bench runs the whole circuit with the logic at both VDDD values of row tail_calibration. The run took 15 CPU minutes for its three simulations (VDDD 1.08 V, 1.32 V and the crossing's own 1.32 V for row replica_tracking).

| VDDD (V) | Final code | cal_done | cal_error | Tail (mA) | Tail error (%) | Replica tracking (%) | Tail over 16 times the replica, raw (%) |
|---|---|---|---|---|---|---|---|
| 1.08 | 0 | 1 | 1 | 8.337 | 4.21 | 0.046 | 0.717 |
| 1.32 | 0 | 1 | 1 | 8.400 | 5.00 | 0.139 | 0.811 |

The search ends at code 0 and raises cal_error at both supplies, so the tail stays above its 8 mA target by more than the row allows. This agrees with the trim range result of the bias block notes (section "Not met or not run"). The replica bench's tail of 10.20 mA at trim 14 needs a trim factor of 16 × 0.5 mA × 1.0066 / 10.20 mA = 0.789, while the trim reaches (63.6 + trim) / 77.56 = 0.820 to 1.222. At code 0 the expected tail is 8.36 mA, 4.5% over target, which lies between the two calibrated results. The code-0 tail is 0.8% higher at VDDD 1.32 V than at 1.08 V.

The supply_monitor bench gives no figure at fast_hot. Its transient stops with a time step too small at 51.33 µs (VCC 1.237 V on the rising ramp), in the bias core's Q1 (`xcore.xq1`), while the monitor's supply current rises steeply just before its trip. The failure repeats exactly in plain ngspice with the bench's own deck. The same bench at fast_cold (`signoff sim signoff/arrow_taper.toml supply_monitor --corner fast_cold --samples 0`) runs and trips at 1.205 V. A copy of the fast_hot run deck with the step ceiling of its `tran` line changed, run with `ngspice -b` outside signoff and not part of the project, gives the following.

| Step ceiling | Result |
|---|---|
| 20 ns | trip 1.239 V, release 1.183 V, supply margin 61 mV, bias-ready margin −218 mV, monitor current 46.8 µA |
| 40 ns (the bench) | time step too small at 51.33 µs, before the trip |
| 80 ns | time step too small at 51.31 µs, before the trip |
| 100 ns | trips at 51.32 µs, then time step too small at 80.45 µs on the falling ramp, before the release |

## Mixed supplies

The crossings of slow_cold with VDDD at 1.32 V and of fast_cold with VDDD at 1.08 V were not run as corners of their own, because row tail_calibration already runs the calibration bench at VDDD 1.08 and 1.32 V at every locked corner. The replica bench, whose replica drain moves with VDDD, was run at the mixed supplies from the project configuration (`signoff sim signoff/arrow_taper.toml replica --corner CORNER --at vddd=VALUE --samples 0`):

| Corner | VDDD (V) | Tracking against the design ratio (%) | Tail over 16 times the replica, raw (%) | Lowest DAC drain (V) |
|---|---|---|---|---|
| slow_cold | 1.08 (its own) | 0.325 | 0.992 | 0.381 |
| slow_cold | 1.32 | 0.431 | 1.098 | 0.407 |
| slow_hot | 1.32 | 0.405 | 1.072 | 0.521 |
| fast_cold | 1.08 | 0.060 | 0.725 | 0.502 |

Every value meets rows replica_tracking_block (−0.5 to 0.5 %) and dac_headroom_calibration (at least 0.26 V). The other benches were not run at the mixed supplies.

## Misses

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| fast_hot | tail_calibration | 4.21 % at VDDD 1.08 V, 5.00 % at VDDD 1.32 V (code 0, cal_error raised) | at most 4 % |
| fast_hot | monitor_supply_margin | not measured, the bench's transient stops with a time step too small | at least 0 mV |

Every other row is met at every crossing that was run. A check that cannot run counts as failed, so monitor_supply_margin stands as a miss at fast_hot until its bench completes there.

## After the bias change

The tables above were made before the bias core's temperature coefficient was flattened and the trim mirror was cascoded (see the bias notes). With the changed bias, the calibration bench at fast_hot (`signoff sim` of the calibration bench with the fast_hot corner of the crossings configuration, `--samples 0`) ends at code 4 with a tail error of 0.60% at VDDD 1.08 V and at code 3 with 0.13% at 1.32 V, with cal_error low, so the tail_calibration miss above is closed. The trim factor needed at fast_hot moved from 0.789 to 0.868, inside the 0.82 to 1.22 range.

The supply_monitor testbench then ran at reltol 1e-3 (`signoff sim benches/crossings.toml supply_monitor --corner fast_hot --samples 0`). At fast_hot it tripped and then stopped with a time step too small at 80.8 µs, at the release on the falling ramp, so monitor_supply_margin was still not measured there. The falling ramp has since been removed from the testbench (supply monitor notes).

## After the matching and supply changes

The bias core, supply monitor and stage_bias were rebuilt from many npn instances, and the bias chain's supply rise was cut (bias and supply monitor notes). Each block's shortest testbench was then run at the new fast_hot_low crossing, and the supply_monitor testbench again at fast_hot, on commit 2e97e22 with the crossing configuration of this revision, on 2026-12-21:

```
signoff sim benches/crossings.toml BENCH --corner fast_hot_low --samples 0 -j 1
```

supply_monitor, startup, replica, noise, cm_stability and calibration ran while the configuration still listed the core's children as schematics. sparam stopped there, because its testbench now reads the DAC drains by their extracted names, so the configuration took the drawn rf_core from the project configuration, and comparator_offset and sparam ran after that. The calibration testbench ran once, at the crossing's own VDDD of 1.08 V (`--at vddd=1.08`).

| Bench | Figure | Limit | fast_hot_low | fast_hot |
|---|---|---|---|---|
| supply_monitor | Trip (V) | | 1.218 | 1.219 |
| supply_monitor | Supply margin (mV) | ≥ 0 | 81.9 | 80.6 |
| startup | Settling after a 100 ns ramp (µs) | ≤ 2 | 0.76 | |
| replica | Trim code needed | | 4.02 | |
| replica | Tail change per 100 mV from 1.2 to 1.5 V (%) | | 0.06 | |
| replica | Tracking against the design ratio, worst code (%) | −0.5 to 0.5 | 0.123 | |
| replica | Lowest DAC drain over the codes (V) | ≥ 0.26 | 0.514 | |
| noise | Noise figure at the trim search's code 4 (dB) | ≤ 12 | 5.30 | |
| cm_stability | Common-mode ringing, worst node | ≤ 0.1 | 0.00010 | |
| cm_stability | Differential ringing, worst node | ≤ 0.1 | 9.4e-11 | |
| comparator_offset | Offset, nominal (mV) | −2.7 to 2.7 | 0.0005 | |
| sparam | Maximum-gain S21, lowest in band (dB) | ≥ 6 | 27.96 | |
| sparam | Gain range at 60 GHz (dB) | ≥ 15 | 16.51 | |
| sparam | RMS phase error, highest in band (deg) | ≤ 5 | 1.49 | |
| sparam | S11, highest in band (dB) | ≤ −7 | −10.73 | |
| sparam | S22, highest in band (dB) | ≤ −7 | −14.84 | |
| sparam | Rollett K, lowest from 1 to 100 GHz | ≥ 1 | 12963 | |
| sparam | Edwards-Sinsky mu, lowest | | 1.18 | |
| sparam | Lowest DAC drain over the 16 words (V) | ≥ 0.26 | 0.523 | |
| calibration | Final code, cal_done, cal_error at VDDD 1.08 V | | 4, 1, 0 | |
| calibration | Tail error at VDDD 1.08 V (%) | ≤ 4 | 0.022 | |
| calibration | Replica tracking at VDDD 1.08 V (%) | −0.5 to 0.5 | −0.001 | |

Every row is met at fast_hot_low. The supply_monitor testbench now completes at fast_hot, with the rising ramp only and the integration settings of the supply monitor notes, so the monitor_supply_margin miss at fast_hot above is closed. The trim code needed at fast_hot_low (4.0) is close to fast_cold's (4.3), because the tail now moves little with VCC and temperature.
