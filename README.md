# arrow-taper

arrow-taper is a 57 to 64 GHz variable-gain amplifier, delivered as hard IP on IHP SG13G2 for the per-element beam-tapering path of a phased-array transceiver. A 4-bit gain word selects 16 gain states on a 16/15 dB grid while the insertion phase stays within a few degrees RMS. The gain stage steers a constant tail current between two cross-coupled pairs, so the port impedances and the phase hold across states. At start-up the IP trims its own bias current against an external reference with a 5-bit successive-approximation search. The three-stage core is drawn, and every testbench simulates its extracted netlist.

The RF core runs from 1.3 to 1.5 V and the comparator and logic from 1.08 to 1.32 V, from −40 to 105 °C.

## Block diagram

```
 rfin ─ balun_in ─ input_stage ─ T1 ─ vga_stage ─ T2 ─ output_stage ─ balun_out ─ rfout
  50 Ω    lumped    CE, CN1    lumped  main+steer lumped   CE, CN3       lumped     50 Ω
             │ vb1               │ vb2      │ tail_main, tail_steer   │ vb3
        stage_bias ◄─ iref1,3    rppd      tail_dac ◄── code[5:0] ◄── logic (gain word, ROM)
             ▲                   from       ▲ vbn
        trim_mirror ◄── trim[4:0] ◄────── logic (SAR) ◄── comp ◄── comparator ◄── cal_sense ◄── iref
             ▲                                         ◄── bias_ready ◄── supply_monitor
        bias_core (delta-Vbe, rsil)
```

rf_core holds the three stages, the neutralization capacitors and the tail DAC, and is the drawn cell (`layout/rf_core.py`). The transformers, bias, calibration blocks and the kit buffers that drive the analog gates from the logic sit around it in `arrow_taper`. The logic is a separate digital block (`arrow_taper_logic`), which the whole-circuit testbenches run in Icarus through ngspice's d_cosim.

## Results

The figures below come from C7, `bash .ci/run` in a clean clone of commit 3ade843 on the 8-core chip machine on 2026-12-22, which ended in SIGNOFF OPEN for arrow_taper, whose only open item is the model's agreement row, and SIGNOFF PASS for rf_core. Every RF and whole-circuit figure is from the extracted rf_core, which since this revision holds the replica, the vbn reference, its level copy and the stage base diodes. The sign-off labels the figures of the decks "on the schematic" and those of the command testbenches "configured", because the blocks around the core are schematics. startup, replica and supply_monitor use the DAC's schematic, and comparator_offset holds no part of the core. ground_offset holds the extracted core, and current_density reads its currents from the extracted core and its widths from the drawing. Where a cell holds two values, they are the two VDDD values of 1.08 and 1.32 V. The earlier sign-offs are listed in the page CI sign-off runs.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Trim code of the trim search (trim_code) | | 15 | 25 | 26 | 4 |
| S21 at the highest gain, 57 to 64 GHz | at least 6 dB | 23.7 | 22.2 | 12.0 | 34.3 |
| Gain control range at 60 GHz | at least 15 dB | 17.2 | 17.7 | 17.4 | 16.9 |
| RMS phase error over the 16 words, about their mean phase, 57 to 64 GHz | at most 5° | 1.69 | 1.74 | 1.67 | 1.71 |
| RMS phase error about the mean phase, mismatch samples at tt | at most 5° | 1.54 to 2.80 | | | |
| S11, every word, 57 to 64 GHz | at most −7 dB | −10.7 | −12.2 | −9.3 | −10.0 |
| S11 at words 0 and 15, 8 mismatch samples (s11_mismatch) | at most −7 dB | | | −11.6 to −8.8 | −10.4 to −8.8 |
| S22, every word, 57 to 64 GHz | at most −7 dB | −12.7 | −13.1 | −10.7 | −13.1 |
| Rollett K, every word, 1 to 100 GHz | above 1 | 13600 | 3520 | 14900 | 3740 |
| Edwards–Sinsky µ, every word, 1 to 100 GHz | above 1 | 1.18 | 1.18 | 1.18 | 1.18 |
| Lowest DAC drain, words 0 and 15 | at least 0.26 V | 0.545 | 0.378 | 0.469 | 0.610 |
| Noise figure at the highest gain, 60 GHz | at most 12 dB | 4.27 | 4.13 | 6.41 | 2.85 |
| Bias core settling after the fast supply ramp (the slow ramp settles at once) | at most 2 µs | 0.70 | 0.68 | 0.88 | 0.54 |
| Tail error after calibration | at most 4% | 0.27, 0.38 | 0.51, 0.54 | 0.23, 0.30 | 0.64, 0.77 |
| Tail error after calibration, mismatch samples at tt | at most 4% | 0.08 to 0.87 | | | |
| Tail error after calibration with the core's ground 10 mV above and below the bias blocks' ground (ground_offset) | at most 4% | 0.39 | | 0.26 | |
| vbn distance from its settled value at each strobe | at most 0.1 code | 0.042 | 0.034 | 0.084 | 0.030 |
| Tail error after a calibration at the monitor's trip (slow_ramp) | at most 4% | 0.36 | 0.70 | 0.91 | 0.77 |
| Whole circuit, gain range from the transient | at least 15 dB | 17.8 | 18.3 | 18.0 | 17.1 |
| Tail dip at the 16 word changes of the whole circuit (tail_dip) | at most 5% | 1.68 | 1.35 | 1.26 | 2.19 |
| Time until vbn is back within 0.1 code after a word change (vbn_recovery_ns, no row) | | 29.3 ns | 37.8 ns | 42.9 ns | 22.4 ns |
| Power, highest over the 16 words, tt | at most 48 mW | 45.9 | | | |
| Common-mode ringing, late over early peak slew | at most 0.1 | 0.00018 | 0.00022 | 0.00044 | 0.00028 |
| Differential ringing, late over early peak slew | at most 0.1 | 1.1e-10 | 1.0e-10 | 9.7e-11 | 1.2e-10 |
| Highest strap current of the drawn core over its electromigration limit at 105 °C (current_density) | at most 1 | | | 0.857 | 0.878 |
| Logic testbench, failed checks; outputs unknown after reset | 0 | 0, 0 | | | |
| Logic setup and hold slack, slow and fast corners | at least 0 ns | 9.84, 0.20 | | | |
| Logic routing, DRC and antenna violations | 0 | 0 | | | |
| rf_core DRC errors, LVS, tail split (signoff/rf_core.toml) | 0, match, ±0.5 unit | 0, match, −0.08 to −0.27 unit over the corners | | | |

The rows of the design review and the bias chain, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Tail over 16 times the replica, against the design ratio, after calibration (replica_tracking) | within ±0.5% | −0.072% | slow_cold, VDDD 1.32 V |
| The same in the replica bench, worst code (replica_tracking_block) | within ±0.5% | 0.15% | slow_hot |
| Tail change per 100 mV of VCC from 1.2 to 1.5 V at a fixed trim (tail_supply_sensitivity) | within ±0.45% | 0.40% | slow_cold |
| Lowest DAC drain over the codes (dac_headroom_calibration) | at least 0.26 V | 0.385 V | slow_cold |
| Supply monitor trip under 1.3 V (monitor_supply_margin), 8 samples (monitor_supply_margin_mismatch) | at least 0 mV | 79.2 mV, 58.6 mV | tt, slow_hot sample 4 |
| Comparator offset, 8 samples | within ±2.7 mV | 0.64 mV | sample 2 |
| Trim factor needed, 8 samples (trim_range_mismatch) | 0.8458 to 1.1939 | 0.852, 1.181 | fast_cold, slow_hot |
| Three sigma of the trim code needed (trim_range_sigma) | 0 to 31 | 0.86 to 7.2, 22.1 to 29.4 | fast_cold, slow_hot |
| The same at the monitor's lowest trip, 1.18 V (trim_range_trip) | 0 to 31 | 30.0 | slow_cold |

The three planted faults were caught in C7: the bias fault (replica width typo) by row replica_tracking_block and the logic fault (range end typed 30 instead of 31) by row logic_bench in the arrow_taper configuration, and the layout fault (steering collectors left uncrossed) by LVS in the rf_core configuration.

The rows that are not met are on the pending list with their figures. The stretch row input_p1db is missed: −26.2 dBm at tt, −24.7 dBm at slow_cold, −15.4 dBm at slow_hot and −37.1 dBm at fast_cold against −15 dBm, because the gain is 12 to 34 dB.

## Running

| Command | What it does |
|---|---|
| `make whole` | the main job: the whole circuit at tt (supply ramp, calibration with the logic in the loop, all 16 gain words, a 60 GHz tone at words 15 and 0) |
| `make test` | the project's tests (pytest: measurement code, ROM table, logic bench and its mutations, d_cosim smoke test, flow report parsing, noise pad, the static testbench driver) |
| `make signoff` | `signoff run signoff/arrow_taper.toml`, every bench at every corner and mismatch sample |
| `make flow` | the logic through the OpenROAD flow on ihp-sg13g2 |
| `make slow-ramp-mismatch` | the slow-ramp calibration over 8 mismatch samples at tt and fast_cold, too long for CI |
| `make joined-rail` | sparam and cm_stability at the four corners with each VCC pin on its bond wire and pad, outside CI |

The project needs the `signoff` command, which judges every row. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. The other tools are those of the chip machine: ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3.11 with numpy and pytest (pinned in `requirements.txt`). `.ci/run` installs the Python packages, builds with `make`, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Pins

| Pin | Domain | Function |
|---|---|---|
| rfin, rfout | RF | 50 Ω single-ended input and output |
| vcc_in, vcc_vga, vcc_out, vcc_bias | 1.3 to 1.5 V | stage supplies, kept apart so that each current can be measured |
| vddd | 1.08 to 1.32 V | comparator, supply monitor output, DAC and trim drivers, logic |
| vss | | ground |
| gain[3:0], clk, rst_n | VDDD | gain word (registered on clk), 10 MHz calibration clock, reset |
| iref | 0.4 to 0.7 V | reference current sink, 0.5 mA |
| cal_done, cal_error, trim[4:0] | VDDD | calibration finished, calibration at a range end, trim readback |

Between `arrow_taper` and `arrow_taper_logic` run comp (comparator latch, 1 when the replica is above iref), bias_ready (supply monitor), code[5:0] (DAC code from the gain ROM) and trim[4:0].

The reference current must be flowing when rst_n rises. A reference that comes up during the search is calibrated against while it is still low and gives a low code without cal_error, whereas one that never comes up ends in cal_error.

## Design

The signal path is a neutralized common-emitter input pair (three Nx = 1 devices a side, about 3.4 mA), the current-steering gain stage and a neutralized common-emitter output pair (Nx = 5 a side, about 5.8 mA). Each pair's base diodes (two Nx = 1 instances for the input pair, one for the output pair) sit in the drawn core on the pair's emitter strap at its symmetry axis, so the pair and its diodes share one ground. Each gain-stage position is seven separate Nx = 2 devices. The large emitter area lowers the base resistance that sets the phase spread between main and steering currents, and separate devices average the kit's per-device area mismatch, which otherwise dominates the phase error of the mismatch samples. The neutralization capacitors are 0.88 of the measured Ccb, and rppd loading across the interstage and output primaries keeps Rollett K far above 1 as CN/Ccb moves over the crossed capacitor and HBT corners. Each transformer center tap is bypassed through a 20 Ω rppd, which damps the common mode, where CN adds to Ccb.

The tail DAC has 144 units of 55.6 µA of sg13_hv_nmos (80 µm of width a unit), drawn mostly as 320 µm fingers of four units: a fixed 77-unit main part, a fixed 4-unit steering part and six binary bits that go to the main or the steering tail. The fixed parts pass through one switch each whose gate is tied to VDDD, so they never toggle with the code and still see the one switch drop of every other source. Each bit's switch pair is driven make before break by a pair of cross-coupled kit NAND gates, whose feedback runs through an RC delay, so the gate that is to fall is released only once its partner has risen to 97% of VDDD or more at every corner. Every gate is driven through a series rppd that stretches its edge to about 10 ns. The switch sources sit at 0.38 to 0.65 V, so a switch conducts only in the top fifth of its gate swing, and a fast edge couples the gate charge into the tail node. The gain follows I_main − I_steer = (10 + 2·code) units. The ROM in the logic places the 16 words on a 16/15 dB grid, with word 0 rounded down to code 5, so the range on paper is 16.65 dB.

The bias core is a delta-Vbe core at 1:8, built from 32 instances of Nx = 1 against 32 of Nx = 8 because the PDK draws each instance's emitter area with a 10% sigma, with an rsil resistor. The trim mirror scales it by (63.6 + trim)/77.56 through a long-channel PMOS mirror, whose rise with VCC an rppd from VCC into the trimmed sum cancels, and drives vbn through a 680 µA reference device whose drain follows a copy of the DAC drain level. The replica is 9 DAC units made 0.66% small, in the DAC's mix of 320 µm and 80 µm fingers, with an on-state switch copy. It sits in the DAC array of the drawn core with the vbn reference's 12 units and the 3-unit level copy, on the DAC's own source tracks, and its current leaves the core (rep_tail) for an npn on vb2 in cal_sense. A millivolt between the DAC's ground and a reference's would move the tail about 0.8%, and a millivolt under a base diode moves its pair about 4%. A StrongARM comparator with an SR latch compares the replica's and the reference's drops across matched rppd resistors. The supply monitor's stack, copy and Widlar devices are 16, 16 and 8 + 8 instances.

The logic waits until the supply monitor reports bias_ready for 8 clocks, holds trim 31 until the replica reads above the reference, then runs five SAR steps of four clocks each, so the comparator decides 300 ns after each trim change. A normal calibration ends 36 clocks (3.6 µs) after reset is released, and 56 clocks when a result at a range end is searched again. If the replica has not read above the reference 64 clocks into the hold, cal_done and cal_error rise at trim 31, and the logic stays armed, so a late supply or reference still gets a normal search. The DAC code is held at 0 until the calibration has finished, so gain word changes never kick vbn during a decision.

Changes from the plan:

| Change | Reason |
|---|---|
| The replica is 0.66% smaller than 1/16, not larger | the SAR ends at the highest code with the replica at or below iref, so only a small replica turns truncation into rounding |
| The reference current passes through an npn matched to the replica's before it reaches iref, so the pin sits near vb2 − Vbe, not near VCC | both sense resistors then carry alpha times an emitter current, which removes up to 0.4% of error at slow_hot |
| A supply monitor (bias_ready) gates the calibration, and the logic gains an input | reset released early in a VCC ramp otherwise lets the search run on a bias that gives about 82% of its current |
| The logic waits 8 clocks after bias_ready, not 32 | the bias core settles within 0.48 µs and the hold at trim 31 still stops a dead bias before any decision, and the long wait took 40% of each whole-circuit testbench's simulated time |
| Each SAR step waits three clocks before the comparator evaluates | vbn carries about 60 pF and the trim mirror's PMOS gate node as much, and at slow_hot vbn is still 0.55 code away 200 ns after the MSB step |
| The fixed DAC parts pass through one switch each, held on from VDDD | every source then sees one switch drop, as the replica does, and no word change swaps them |
| The top-code hold is bounded at 64 clocks but stays armed, and the DAC code holds 0 until the calibration has finished | a system can tell a range end from a dead supply, and a code change moves vbn by more than 0.1 code for about 30 ns |
| The DAC switch pairs are driven make before break through series resistors, not from a buffer and an inverter | edges that cross at VDDD/2 turned both switches of a bit off and dipped the tail by up to 29% at every word change |
| The replica, the vbn reference and its level copy sit in the DAC array of the drawn core, and each stage's base diodes on its pair's emitter strap, rather than in cal_sense, trim_mirror and stage_bias | with the core's ground 6 mV above the bias blocks' ground the calibrated tail fell 6.2% at tt, because the DAC's sources saw the offset and the replica did not |
| The vbn reference drain follows a copy of the DAC drain level, and the bias chain's PMOS mirrors are long with an rppd that cancels their rise with VCC | on a slow VCC ramp the search runs at the monitor's trip, and the tail must hold from there to the full supply |
| Common-emitter stage currents of about 6.9 and 11.6 mA instead of 6 and 10 mA | gain margin at slow_hot within the power limit |
| The noise testbench's source resistor is noiseless and the figure adds 4kT₀R | ngspice 45 reads a resistor's instance temperature 27 °C high, so the port cannot be held at 290 K that way |
| The logic's timescale precision is 100 ps | d_cosim reports a time reversal, which voids the run, when ngspice backs up a step by more than one tick of the logic |

Design failures met while building each block are kept in the notes under `doc/notes/`, the review findings and their tests in the design review, the crossing runs in the crossings page, the operating-point attempts in their own page, and the history of the CI sign-offs in the page CI sign-off runs.

## Testbenches and CPU time

sparam, noise, compression and cm_stability run through `benches/static_bench.py`, a command testbench with cell rf_core. It writes each deck with the header and the extracted rf_core that signoff supplies and the schematics of the other cells. A seed run solves the trim search's first point and its node voltages become nodesets for the first attempt, which sets trim trials and gain words with `alter` instead of rebuilding the circuit. An attempt stops at its first failed analysis, or where the guess needs gmin stepping, and the next attempt resumes from there with the next solver setting. An error that no setting can mend (a missing file, an unknown model or subcircuit, an ignored line) ends the run at once with ngspice's message. The operating-point attempts have their own page.

Runs a sign-off is the number of simulations that `signoff run` makes of the testbench. The CPU time is ngspice's own (user and system) in C6, summed over every ngspice process of a run, read from the processes while the run went on. Eight simulations shared the eight cores.

| Testbench | What it runs | Figures | CPU a run (s), mean and longest | Runs a sign-off | CPU in C6 (min) |
|---|---|---|---|---|---|
| sparam | trim search, `.sp` from 1 to 100 GHz in all 16 words, DAC drains at words 0 and 15; a mismatch sample sweeps 57 to 64 GHz alone, without the drains | trim_code, trim_at_end, s21_max_db, gain_range_db, phase_rms_deg, s11_max_db, s22_max_db, k_min, mu_min, dac_drain_min_v | 290, 885 | 12 | 58.0 |
| noise | trim search, then `.noise` at word 15, source noise at 290 K | trim_code, nf_db | 50, 94 | 4 | 3.3 |
| compression | trim search, then a 60 GHz tone in nine steps from −45 to −12 dBm at word 15 | trim_code, p1db_in_dbm | 904, 1566 (slow_hot, stopped at 30 minutes) | 4 | 60.3 |
| cm_stability | trim search, then a 20 mV supply step with a 2 ps edge and an antiphase base kick | trim_code, cm_ring_max, dm_ring_max | 215, 265 | 4 | 14.3 |
| startup | bias chain on a fast and a slow supply ramp | settle_us | 15, 17 | 4 | 1.0 |
| replica | tail DAC and replica on one vbn at codes 63 and 0, each point a 4 µs transient; the sampled trim-range rows run only the points at trim 0 and 31 | replica_tracking_pct, dac_drain_min_v, trim_code_needed, trim_factor_needed, tail_supply_pct | 16, 62 | 36 and 4 for the bias fault | 9.4 |
| comparator_offset | comparator alone, three ramp passes | comparator_offset_mv | 56, 60 | 8 | 7.5 |
| supply_monitor | bias chain and monitor on a 50 µs rising supply ramp (a falling ramp with `falling = 1`, outside CI) | supply_margin_mv | 17, 21 | 20 | 5.6 |
| calibration | whole circuit with the logic: supply ramp, reset, wait, search, halted at cal_done and read 850 ns later, at reltol 1e-3 | tail_error_pct, code, replica_tracking_pct, vbn_strobe_codes | 203, 225 | 16 | 54.1 |
| whole | calibration, the 16 words, a 60 GHz tone at words 15 and 0 | range_db, power_mw, tail_dip_pct, vbn_recovery_ns, vbn_mv_per_code | 772, 927 | 4 | 51.4 |
| slow_ramp | calibration with VCC held at the monitor's trip, then raised to the corner supply, at reltol 1e-3 | tail_error_pct, search_vcc_v | 493, 547 | 4 | 32.8 |
| current_density | trim search, then operating points at words 15, 0 and 8 with a meter on every device terminal of the extracted core, against the strap table of `make layout` | trim_code, current_density_ratio | 262 (slow_hot, commit 3ade843), 140 (fast_cold, commit 14de889), ngspice alone | 2 | |
| ground_offset | bias blocks and the extracted core with the core's ground at 0, +10 and −10 mV, five search steps and the calibrated point, each a 4 µs transient from a VCC ramp | tail_error_pct, tail_error_zero_pct, input_pair_change_pct, output_pair_change_pct | 116 a corner (tt and slow_hot, commit 965f329, user time of `signoff sim`) | 2 | |
| input_match | trim search, then S11 from 57 to 64 GHz at words 0 and 15 | trim_code, s11_max_db | 177 a sample at slow_hot, 69 at fast_cold (commit 15c3644, user time of `signoff sim`) | 16 | |
| logic | Icarus testbench of the RTL and its reset test | failures, reset_unknowns | a few | 1 | |
| flow | the logic through OpenROAD on ihp-sg13g2, timed at the slow and fast Liberty corners | setup_slack_ns, hold_slack_ns, violations | about 240 s of wall time | 1 | |
| core_dc (rf_core.toml) | tail split of the drawn core at codes 5 and 63 | split_error_units | a few | 4 | |

C6 took 52 minutes of wall time and 307 CPU minutes (user 304.6, system 2.5, from `time bash .ci/run`), of which ngspice took 298. B0, the same `bash .ci/run` of commit 4077ebb in a clean clone on the same machine about three hours earlier, took 289 CPU minutes (user 286.7, system 2.4). The ratio is 1.06 against the aim of 0.6, which is not met, and a 2-core machine would need about 155 minutes, over CI's 120. B0 under-counts its own cost: for its first hour three other simulations shared the machine outside its scheduling group, and its whole run at tt and its compression run at slow_hot were stopped by the 30-minute limit before they finished.

C7, the same command on commit 3ade843 in a clean clone on the same machine on 2026-12-22, about five hours after C6, took 35.6 minutes of wall time and 248.9 CPU minutes (user 247.1, system 1.8), a ratio of 0.81 to C6, although it adds three testbenches (current_density, ground_offset and input_match, about 60 runs). Two current_density runs (about 8 CPU minutes in all) shared the machine during its first 25 minutes. The per-testbench CPU column above is from C6, because C7 was not sampled by testbench. The largest change between the two is that an attempt whose operating point falls back to ngspice's transient op is now given up at once, where it used to run for 4 to 30 minutes and then fail (operating-point attempts page), and compression at slow_hot, which ran past 30 minutes in C6, finished in C7. C8, the same command on commit 36fdd0f right after C7 with the machine otherwise idle, gave every figure of C7 and took 33.1 minutes of wall time and 238.3 CPU minutes (user 236.6, system 1.6). The aim of 0.6 is still not met, and a 2-core machine would need about 120 to 125 minutes. C9, the same command on commit 62eb774 in a clean clone on a machine of the same kind, not known to be that of C8, later on 2026-12-22, ended as C8 and took 31.6 minutes of wall time and 227.1 CPU minutes (user 225.5, system 1.6); it has no ratio, because no run was made beside it on that machine.

Where the time went in C6, and what was tried:

- The static testbenches took 136 CPU minutes. The seed run's initial guess held at every point at tt in the runs that built it, with the buffer and inverter drive of the DAC switches, and cut sparam at tt from 159 to 20 s. With the make-before-break drivers it misses at the first word of code 32 or more at tt and early in most runs at the other corners, and a cold attempt that fails costs 250 to 500 s before the next setting takes over. Three of the eight sparam samples and compression at slow_cold and slow_hot lost such attempts, and compression at slow_hot ran past 30 minutes. Leaving the drivers' and the DAC gates' nodes out of the guess was tried and gave the same miss at word 10 at tt (operating-point attempts page), so it was not taken.
- The DAC switch drivers cost every whole-circuit transient at every time step, also while they do not switch. The first make-before-break driver (26 MOS a bit) made the whole testbench 40% dearer (791 to 1061 s at tt). The one in the IP (10 MOS a bit) brought it to 744 s and a calibration run to 0.76 of the first driver's.
- Cuts that left every figure unchanged were taken: seeded operating points without rebuilds (noise fell from 17 to 3 CPU minutes), band-only sparam samples, code-end points in the sampled replica runs (22 to 9 CPU minutes), a 20 ns step on the slow startup ramp (4 to 1), and steps of up to 10 ns in the whole testbench's calibration phase (4% of a run).
- Cuts that moved a figure or stalled a run were not taken: `xtrtol` of 2, 3 or 7 in the calibration testbench (a stall at fast_cold at 2 and in the bias core at 7, replica_tracking_pct moved 1.6e-4 at 3), `xtrtol=3` in the whole testbench (range_db 18.30 against 17.54 dB at tt, 750 against 1061 s), a coarser step in comparator_offset (samples 6 and 7 moved by up to 0.018 mV), shorter replica transients, a slow_ramp stop 2.3 µs after the supply step and shorter compression windows (each moved a printed figure). The records are in the bias, comparator, DAC switch drive and RF path notes.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification not built yet, with its figure or reason. At this stage the Python model with its agreement row, the datasheet and the model fault are not built.

- CI takes 238 CPU minutes (C8), about all that a 2-core machine can give in CI's 120 minutes (see testbenches and CPU time above).
- The slow-ramp calibration over 8 mismatch samples at tt and fast_cold runs outside CI (`make slow-ramp-mismatch`). Its last run ended within 1.51% in every sample (bias notes).
- The trim range holds the corners and three sigma of the bias core with little margin (rows trim_range_sigma and trim_range_trip, 30.5 of 31 at slow_cold and 1.18 V in C6). A sixth trim bit or a wider LSB would widen it.
- With each VCC pin on its bond wire, the common-mode ringing reaches 0.090 at slow_hot against the 0.1 of the row without bond wires (RF path notes, `make joined-rail`).
- The redrawn core (straps sized for their current, the references and base diodes inside) cost 2 to 3 dB of S21 and 3 to 4 dB of S22 margin against the core before it, mostly through capacitance to vss on the collector and base tracks (layout notes). The input balun's secondary was retuned to 430 pH on the earlier core, and on the redrawn one about 410 pH would centre the match again (RF path notes). That retune has not been run.
- The drops inside the core (source tracks, emitter straps, the vss exit) are held by width and checked by hand from the drawing, because the extraction holds no resistance and no simulation sees them (design review, references on the core's grounds).
