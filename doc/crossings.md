# Crossing runs

The locked corners pair process, supply, temperature and the passive and HBT corners in four fixed ways. The specification's ranges allow other pairings, and four of them were run once, each block's shortest testbench at each, outside CI. These runs are not part of `signoff run`, are not repeated on landing and gate nothing. Their figures are held to the same rows as the locked corners so that a miss shows, and every miss is listed at the end.

## Configuration

The crossings run from `benches/crossings.toml`, a development configuration of kind models for ihp-sg13g2 with the project's `no_liberty` reason. It does not include the locked limits file, so that only the crossings below are simulated. Its library, the drawn rf_core with its extracted netlist, the `[spice]` options (`reltol=1e-4 method=gear itl1=500 itl2=200 gminfactor=3 pivrel=0.1`) and the testbenches are those of the project configuration. sparam, noise and cm_stability run through the static testbench driver (`benches/static_bench.py`), as in the sign-off.

| Crossing | MOS | Resistors | Capacitors | HBT | VCC (V) | VDDD (V) | Temperature (°C) |
|---|---|---|---|---|---|---|---|
| aligned_slow | ss | wcs | wcs | wcs | 1.3 | 1.08 | −40 |
| aligned_fast | ff | bcs | bcs | bcs | 1.5 | 1.32 | −40 |
| fast_hot | ff | bcs | bcs | bcs | 1.5 | 1.32 | 105 |
| fast_hot_low | ff | bcs | bcs | bcs | 1.3 | 1.08 | 105 |

The two aligned crossings move the capacitor and HBT corners together. The locked slow_cold and fast_cold corners cross them (capacitors bcs with HBT wcs, and capacitors wcs with HBT bcs), so the aligned runs are their counterparts for the ratio of neutralization capacitance to Ccb. fast_hot puts the fast process and the highest supplies at the hot end, where HBT avalanche is strongest. fast_hot_low is the specification's fast and hot case at low supply, where the fast bias chain has the least headroom.

The configuration holds the rows of the locked limits file and of the project configuration that these testbenches feed, with the same limits. The comparator_offset row is nominal here, so its figure shows that the comparator works at the crossing and says nothing about offset. Rows tail_calibration and replica_tracking run the calibration testbench at VDDD 1.08 and 1.32 V.

## Runs

Every run used nominal devices, from the project root after `make all`, on 2026-12-21:

```
signoff sim benches/crossings.toml sparam noise cm_stability startup replica comparator_offset supply_monitor calibration --corner CROSSING --samples 0 -j 1
```

aligned_slow and aligned_fast ran every testbench. fast_hot_low and fast_hot ran every testbench but calibration, which was left out for time; its last runs there are in the history of this file (fast_hot_low at commit 2e97e22, with the core's schematic). The circuits are those of commit 4077ebb throughout. The static testbenches of aligned_slow and aligned_fast and sparam and noise of fast_hot_low ran with the driver of commit e390457, the rest with that of commits b4e3706 to 9451881, which differ only in the order of the driver's solver settings.

## Figures

Figures of sparam, noise and cm_stability are on the extracted rf_core, the others on the schematics of the bias blocks as the sign-off labels them.

| Testbench | Figure | Limit | aligned_slow | aligned_fast | fast_hot_low | fast_hot |
|---|---|---|---|---|---|---|
| sparam | Trim code of the search | | 25 | 4 | 4 | 4 |
| sparam | Maximum-gain S21, lowest in band (dB) | ≥ 6 | 22.41 | 37.46 | 27.91 | 28.42 |
| sparam | Gain range at 60 GHz (dB) | ≥ 15 | 17.77 | 16.70 | 16.54 | 16.53 |
| sparam | RMS phase error, highest in band (deg) | ≤ 5 | 1.88 | 1.74 | 1.48 | 1.50 |
| sparam | S11, highest in band (dB) | ≤ −7 | −9.89 | −11.97 | −10.76 | −10.83 |
| sparam | S22, highest in band (dB) | ≤ −7 | −13.63 | −14.39 | −14.84 | −14.51 |
| sparam | Rollett K, lowest from 1 to 100 GHz | ≥ 1 | 12880 | 11603 | 13104 | 13935 |
| sparam | Edwards–Sinsky mu, lowest | ≥ 1 | 1.182 | 1.182 | 1.182 | 1.182 |
| sparam | Lowest DAC drain, words 0 and 15 (V) | ≥ 0.26 | 0.378 | 0.610 | 0.523 | 0.727 |
| noise | Noise figure at maximum gain, 60 GHz (dB) | ≤ 12 | 3.97 | 2.98 | 4.59 | 4.59 |
| cm_stability | Common-mode ringing, worst node | ≤ 0.1 | 0.00079 | 0.000076 | 0.000072 | 0.000066 |
| cm_stability | Differential ringing, worst node | ≤ 0.1 | 1.1e-10 | 1.4e-10 | 1.0e-10 | 1.1e-10 |
| startup | Settling after the fast ramp (µs) | ≤ 2 | 0.68 | 0.54 | 0.76 | 0.72 |
| replica | Trim code needed | | 25.48 | 4.53 | 4.25 | 4.20 |
| replica | Tracking against the design ratio, worst code (%) | −0.5 to 0.5 | −0.106 | −0.123 | −0.061 | −0.072 |
| replica | Lowest DAC drain over the codes (V) | ≥ 0.26 | 0.385 | 0.605 | 0.514 | 0.718 |
| replica | Tail change per 100 mV of VCC (%) | | 0.40 | 0.19 | 0.04 | 0.13 |
| comparator_offset | Offset, nominal (mV) | −2.7 to 2.7 | 0.0005 | 0.00001 | 0.0005 | 0.00001 |
| supply_monitor | Supply margin (mV) | ≥ 0 | 80.0 | 83.4 | 81.4 | 80.2 |
| calibration | Final code at VDDD 1.08 and 1.32 V | | 25, 25 | 4, 4 | not run | not run |
| calibration | cal_error | | 0, 0 | 0, 0 | not run | not run |
| calibration | Tail error (%) | ≤ 4 | 0.58, 0.62 | 0.72, 0.85 | not run | not run |
| calibration | Replica tracking (%) | −0.5 to 0.5 | −0.106, −0.151 | −0.005, −0.146 | not run | not run |
| calibration | vbn distance at each strobe (codes) | ≤ 0.1 | 0.034, 0.034 | 0.030, 0.030 | not run | not run |

The trim search of the static testbenches ends at the code that the calibration reaches at both aligned crossings (25 and 4), and the replica testbench's code needed lies 0.48 and 0.53 code above it.

## Solver

At aligned_slow the trim search's second point (code 24) failed in each of sparam, noise and cm_stability with `noopiter` and the project's gmin steps, and converged with `gminfactor=10` on the next attempt. At aligned_fast the seed run of noise failed at the search's first point with the same setting, and at fast_hot_low sparam's word 3, where the initial guess had missed. The driver has since tried `gminfactor=10` first, and at fast_hot, run with that order, every static testbench converged on the first cold attempt. The operating-point notes (section A ground offset at slow_hot and the trim search's second point) show that the failing point at aligned_slow has a single solution.

| Testbench | aligned_slow | aligned_fast | fast_hot_low | fast_hot |
|---|---|---|---|---|
| sparam, ngspice CPU (s) and attempts | 478, 3 | 113, 2 | 299, 3 | 35, 2 |
| noise | 300, 3 | 548, 2 after a failed seed run | 15, 1 | 18, 2 |
| cm_stability | 464, 3 | 166, 2 | 125, 1 | 162, 2 |

The earlier crossing runs, with sparam as a plain deck and the older solver options, had sparam's operating point fail at aligned_slow in word 13. Through the driver every static testbench converged at every crossing that was run.

## Misses

No row is missed at any crossing that was run. The calibration testbench was not run at fast_hot and fast_hot_low.
