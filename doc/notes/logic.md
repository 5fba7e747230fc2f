# Logic

`arrow_taper_logic` holds the gain word register with its ROM and the start-up calibration of the tail trim. It runs from VDDD on the bench clock (10 MHz), and every output comes straight from a flip-flop.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | bench clock, 10 MHz |
| rst_n | in | 1 | reset, asserted low, released through a two-stage synchroniser |
| gain | in | 4 | gain word, 15 is the highest gain |
| comp | in | 1 | comparator latch, 1 when the replica is above iref |
| trim | out | 5 | tail mirror trim |
| code | out | 6 | tail DAC code, 0 in reset |
| cal_done | out | 1 | calibration finished |
| cal_error | out | 1 | the result was 0 or 31 twice |

## Gain ROM

The gain word is registered, decoded and registered again, so a new word reaches the code pins two clocks later. The gain is proportional to I_main − I_steer = 10 + 2·code units. Word 15 is code 63 (136 units) and the other words lie on a grid of 16/15 dB below it at the nearest code, except word 0, which is rounded down to code 5 so that the range on paper is 16.65 dB rather than 15.82 dB.

| Word | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 5 | 7 | 9 | 11 | 13 | 15 | 18 | 20 | 24 | 28 | 32 | 37 | 42 | 48 | 55 | 63 |

The case table in the RTL is the only copy. `make logic` prints it by simulating the top in Icarus and writes `build/logic/gain_rom.spice` with `.param gain_rom_0` to `gain_rom_15` and `.func gain_rom(w)`, which also works inside a `.param` after `alterparam` and `reset`.

## Calibration

The comparator evaluates on the rising edge and comp is read on the falling edge. Counted from the clock edge that releases the synchronised reset, the sequence is:

| Clocks | Step |
|---|---|
| 32 | wait, trim 16 |
| 2 or more | trim 31 until a read gives comp = 1 |
| 10 | five SAR steps, MSB first: set the bit, let vbn settle for a clock, clear the bit if comp = 1 |
| 10 | the search again, only if its result was 0 or 31 |

A normal calibration ends 44 clocks after the synchronised release (4.4 µs), and one with a repeated search ends after 54. A second result of 0 or 31 raises cal_error together with cal_done. If comp never reads 1 at trim 31 (no VCC, or a current that the trim cannot reach), cal_done stays low. trim holds after cal_done until the next reset, and a gain word change has no effect on the calibration.

The search assumes that the replica current is settled once it first exceeds iref at trim 31. If the current is still rising then and settles more slowly than the search (1.2 µs), the search can end above the right code without cal_error. A linear rise of 2 µs starting 3 µs after reset release ended at code 16 for thresholds 0, 6 and 12, and a rise of the current over the whole 10 µs of a supply ramp ended at 24 for thresholds 0 to 18. A rise within 1 µs is covered by the logic bench. The supply ramp must be checked against this in the whole-circuit calibration bench.

## Verification

`python3 tools/logic_bench.py` compiles `tests/cases/logic/tb_logic.sv` with the RTL and prints `failures` and `reset_unknowns` in about 0.5 s. Its comparator model drives X from just after the falling edge until 5 ns after the rising edge, and gives X when trim changed less than 80 ns before the evaluation. The bench runs every threshold from 0 to 31, a dead supply, a supply that comes up 5 µs after reset, an open iref, a current that rises over 0.5 and 1 µs after the wait, a single and a repeated end result, gain word changes during calibration and a reset in the middle of a search. Every output is checked for X and Z just after reset is asserted (before any clock edge) and after every clock edge from then on.

`make test` also runs a d_cosim smoke test in ngspice (`tests/cases/logic/cosim_smoke.sp`), which loads `build/logic/arrow_taper_logic.vvp` and expects trim 13 with cal_done from a comp pattern.

## Problems met

- Icarus 13 returns 1 from `$isunknown` on a concatenation that contains one-bit nets, even when every bit is known. The reset check uses `^{...} === 1'bx` instead.
- In an ngspice `let`, the `>` character is taken as output redirection. The smoke deck compares with `gt`.
- d_cosim resolves `sim_args` from ngspice's working folder, while `.include` resolves from the deck's folder. A vvp that cannot be opened gives only warnings (input counts 7/0, output counts 13/0), all outputs stay low and ngspice exits with 0. One such run also hung after printing its results. The smoke test therefore runs in the deck's folder with a timeout and fails on either warning.
- The first bench read the ROM while the reset synchroniser still held the logic in reset, so word 0 read as code 0. The ROM loop now starts three clocks after release.
- The bench hung when a broken design never reached a trim value it waited for, so it printed no summary. Every wait is now bounded by a clock count.
