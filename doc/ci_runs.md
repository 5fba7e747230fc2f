# CI sign-off runs

Each run is `bash .ci/run` in a clean clone on the 8-core chip machine, timed with `time`, which includes `signoff run` of both configurations. CPU time is user plus system time of the whole run. Machines of the same kind differ about twofold in speed, so only two runs made one after the other on the same machine are compared, as a ratio.

## Runs

| Run | Commit | What it added | Verdicts | Wall time (min) | CPU time (min) |
|---|---|---|---|---|---|
| C1 | 8d70503 | solver settings, wide DAC fingers | arrow_taper OPEN, rf_core PASS | 61 | 401 (user, other work on the machine) |
| C2 | c285645 | pending list and documents only | arrow_taper OPEN, rf_core PASS | 50 | 345 (user) |
| C3 | 94cf53f | static testbench driver, 8-clock wait | arrow_taper OPEN (model_agreement only), rf_core PASS | 56 | 294 (user, slow-ramp mismatch runs shared the machine) |
| C4 | 1465953 | 13 µs stop of the slow-ramp testbench | as C3 | 44 | 293 (user) |
| C5 | 05ef721 | planted logic fault | as C3, faults 2 of 2 caught | 42 | 285 (user) |
| B0 | 4077ebb | C5 and documents, run again as the reference for the CPU ratio | arrow_taper FAIL (two runs stopped at 30 minutes), rf_core PASS | 90 | 289 (user 286.7, system 2.4) |
| C6 | 35e40e5 | make-before-break DAC switch drivers, tail_dip row, figures gated on a finished calibration, static testbench driver with seeded operating points | arrow_taper OPEN (model_agreement only), rf_core PASS, faults 3 of 3 caught | 52 | 307 (user 304.6, system 2.5) |
| C7 | 3ade843 | references and base diodes in the drawn core, straps sized for their current, current_density, ground_offset and s11_mismatch rows, transient-op fallback given up at once | arrow_taper OPEN (model_agreement only), rf_core PASS, faults 3 of 3 caught | 36 | 249 (user 247.1, system 1.8) |
| C8 | 36fdd0f | C7 with the static testbench driver's attempt loop shared with current_density, and documents | as C7 | 33 | 238 (user 236.6, system 1.6) |
| C9 | 62eb774 | C8 with the ground-offset range-end gate (ea79c09), and documents | as C7 | 32 | 227 (user 225.5, system 1.6) |

C1 and C2 gave the same figures wherever both found an operating point. C3 to C5 gave the same figures, with slow_ramp within 0.0002 percentage points after the longer stop of C4. The benches that C4 shares unchanged with C2 (replica, comparator_offset, startup) ran 12 to 22% slower in C4, so part of the difference between runs is the machine's speed on the day.

B0 and C6 ran on the same machine on 2026-12-21, B0 from 16:05 and C6 from 19:16 UTC. During B0's first hour three other simulations ran on the machine in their own scheduling groups, which the kernel shares out by group, so B0's simulations got about a third of a core each until those were set to the lowest priority. Its whole run at tt and its compression run at slow_hot hit the sign-off's 30-minute limit, so B0 failed and its CPU time under-counts the full run. C6 ran with the machine otherwise idle. Its ratio to B0 is 1.06. Its figures equal those of C3 to C5 to the digits in the README, apart from the new tail dip (1.27 to 2.20% against 25.6 to 29.2%), the common-mode ringing (0.00021 against 0.00018 at tt, with the new drivers on VDDD) and compression at slow_hot, which ran past 30 minutes and gave no figure.

C7 ran on 2026-12-22 from 00:29 UTC. A first start on commit 7cc982f was stopped after 13 minutes, because a side run of current_density at slow_hot on the same drawing had stalled for 18 minutes in ngspice's transient-op fallback, which the 30-minute limit of the sign-off would have turned into a failed row. The driver change of 3ade843 was made and tested, and C7 started together with a current_density run at slow_hot on the same commit (0.857). That run and a later one at fast_cold (about 8 CPU minutes in all) shared the machine during C7's first 25 minutes. C7's ratio to C6 is 0.81. Its figures differ from C6 where the drawn core changed (S21 2 to 3 dB lower, S22 3 to 4 dB higher, S11 from the retuned input balun and the redrawn core, power 45.9 against 44.4 mW from the second input base diode) and equal C6 to the README's digits in startup and comparator_offset, which the change left alone. The replica testbench moved by up to 0.27 percentage points (replica_tracking_block 0.15% at slow_hot against −0.12% at fast_cold), because the DAC now draws five main units in 80 µm fingers instead of one.

C8 ran from 01:10 UTC on 2026-12-22 with the machine otherwise idle, one after the other with C7. Every figure of values.csv equals C7's, and its ratio to C7 is 0.96.

C9 ran from 16:47 UTC on 2026-12-22 on a machine of the same kind, booted five minutes before and not known to be that of C8, with the machine otherwise idle. It is the first whole run to hold ea79c09, the only code change after C8. Every figure of the README's first results table that its values.csv holds equals C7's to the README's digits; the trim codes, which values.csv does not hold, and the other figures of values.csv were not compared. No run was made beside it on that machine, so it has no CPU ratio.
