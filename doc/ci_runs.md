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

C1 and C2 gave the same figures wherever both found an operating point. C3 to C5 gave the same figures, with slow_ramp within 0.0002 percentage points after the longer stop of C4. The benches that C4 shares unchanged with C2 (replica, comparator_offset, startup) ran 12 to 22% slower in C4, so part of the difference between runs is the machine's speed on the day.
