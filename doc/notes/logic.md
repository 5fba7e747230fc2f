# Logic

`arrow_taper_logic` holds the gain word register with its ROM and the start-up calibration of the tail trim. It runs from VDDD on the bench clock (10 MHz), and every output comes straight from a flip-flop.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | bench clock, 10 MHz |
| rst_n | in | 1 | reset, asserted low, released through a two-stage synchroniser |
| gain | in | 4 | gain word, 15 is the highest gain |
| comp | in | 1 | comparator latch, 1 when the replica is above iref |
| bias_ready | in | 1 | supply monitor, high while VCC is high enough for the bias to regulate, asynchronous, two-stage synchroniser |
| trim | out | 5 | tail mirror trim |
| code | out | 6 | tail DAC code, 0 until the calibration has finished |
| cal_done | out | 1 | calibration finished |
| cal_error | out | 1 | the result was 0 or 31 twice, or the replica never read above iref at trim 31 |

## Gain ROM

The gain word is registered, decoded and registered again, so a new word reaches the code pins two clocks later. Until the calibration has finished, the code register holds 0 whatever the word. With the earlier buffer and inverter drive of the DAC switches a code change kicked vbn by 12 to 31 mV for about 50 ns, and the code register is clocked on the same rising edge on which the comparator decides, so a word change one clock before a decision moved the final trim by one code at tt. The switch drivers now break only after they make (DAC switch drive notes), and the hold stays, because any code change still moves vbn by a fraction of a code. The first code other than 0 therefore comes one clock after cal_done, after the last decision. The gain is proportional to I_main − I_steer = 10 + 2·code units. Word 15 is code 63 (136 units) and the other words lie on a grid of 16/15 dB below it at the nearest code, except word 0, which is rounded down to code 5 so that the range on paper is 16.65 dB rather than 15.82 dB.

| Word | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 5 | 7 | 9 | 11 | 13 | 15 | 18 | 20 | 24 | 28 | 32 | 37 | 42 | 48 | 55 | 63 |

The case table in the RTL is the only copy. `make logic` prints it by simulating the top in Icarus, after a calibration that comp = 1 ends at trim 0, and writes `build/logic/gain_rom.spice` with `.param gain_rom_0` to `gain_rom_15` and `.func gain_rom(w)`, which also works inside a `.param` after `alterparam` and `reset`.

## Calibration

The comparator evaluates on the rising edge and comp is read on the falling edge. vbn carries about 60 pF of gate and the trim mirror's PMOS gate node about as much, and at slow_hot vbn is still 0.55 code away from its settled value 200 ns after the MSB step, so every trim change is followed by three clocks before the comparator decision that is used. Counted from the clock edge that releases the synchronised reset, with bias_ready already high, the sequence is:

| Clocks | Step |
|---|---|
| 2 | bias_ready synchroniser, trim 16 |
| 8 | wait while the synchronised bias_ready is high, trim 16 |
| 4 to 64, or more | trim 31 until a read gives comp = 1 |
| 20 | five SAR steps, MSB first: set the bit, let vbn settle for three clocks, clear the bit if comp = 1 |
| 20 | the search again, only if its result was 0 or 31 |

A normal calibration ends 34 clocks after the synchronised release (3.4 µs), and one with a repeated search ends after 54. Counted from the rising edge of rst_n, the reset synchroniser adds two clocks (36 and 56). A second result of 0 or 31 raises cal_error together with cal_done. trim holds after cal_done until the next reset, and a gain word change has no effect on the calibration.

If comp has not read 1 after 64 clocks at trim 31 (no VCC, a missing iref, or a current that the trim cannot reach), cal_done and cal_error rise together 76 clocks after the rising edge of rst_n, with trim 31 and the code still 0. A system can then tell a range end from a dead logic supply. The hold goes on, because on a slow VCC ramp a die whose bias core is a few percent low can read above iref only some microseconds after the wait has ended. A later read of comp = 1 clears both flags and starts a normal search, which ends with cal_error low unless it gives 0 or 31 twice. The code stays 0 in the expired hold as well, because a read taken during a code kick could start a false search, which would then end in DONE at trim 31 and never retry. A normal start-up reads comp = 1 on the first read at trim 31, 4 clocks after the wait.

The wait counts only while the synchronised bias_ready is high and starts again from zero whenever it is low. A fall of bias_ready during the top-code check or the search returns the logic to the wait with trim 16 and clears the repeat flag, and in the expired hold also cal_done and cal_error, so a search is never completed on a falling or interrupted supply. When bias_ready rises after the release, trim 31 is set 9 to 10 clocks later and a normal calibration ends 33 to 34 clocks after the rise. bias_ready is ignored once the calibration has finished, but not in the expired hold.

The search assumes that the replica current has settled 8 clocks after bias_ready rises, and the bias core settles within 0.48 µs of the supply ramp (row bias_startup). A current that is still rising during the search ends above the right code without cal_error. With the earlier wait of 32 clocks and bias_ready high from the release, a linear rise over the first 10 µs ended at 16, 20 or 24 for thresholds 0 to 18, while rises over 0.5 and 1 µs from the end of the wait and over 2 µs starting 3 µs after the release ended at the right code. The wait was cut from 32 to 8 clocks to shorten the whole-circuit testbenches (design review, a shorter wait before the search). The reference current must flow when rst_n rises, because a reference that comes up during the search gives a low code without cal_error. On a slow supply ramp the search runs close to the trip of the supply monitor, and the rise of the replica from there to the full supply is not corrected by the logic.

## Verification

`python3 tools/logic_bench.py` compiles `tests/cases/logic/tb_logic.sv` with the RTL and prints `failures` and `reset_unknowns` in about 0.6 s. Its comparator model drives X from just after the falling edge until 5 ns after the rising edge, and gives X when trim changed less than 280 ns before the evaluation, so a decision after two settling clocks shows up as an unknown trim. It also gives X when the code changed from 60 ns before the rising edge until the latch output is driven, which stands for the vbn kick of a code change. While bias_ready is low the model's replica current is 20% short.

The bench runs every threshold from 0 to 31 and checks the exact length of each run, a dead supply, a supply that comes up 5 µs after reset, a supply and a reference that come up only after the top-code hold has run out (the search must then run and end without cal_error), a bias_ready fall in the expired hold, gain word changes in the expired hold (the code must stay 0), the code held at 0 through a calibration at word 15, an open iref, a current that rises over 0.5 and 1 µs from 3.5 µs after the release, a single and a repeated end result, gain word changes during calibration and a reset in the middle of a search. For bias_ready it runs a supply that never becomes ready, a rise 2 µs after the release, a fall in the middle of a search with a rise 3 µs later, a fall during the repeated search, a fall after cal_done and a one-clock low pulse in the wait. Every output is checked for X and Z just after reset is asserted (before any clock edge) and after every clock edge from then on.

The sign-off's planted logic fault (`tests/faults/range_end_typo.patch`) types the top of the trim range as 30 in the SAR's range-end test. The logic bench must catch it (row logic_bench), because a search that ends at 30 is then repeated and reported with cal_error.

`make test` also runs a d_cosim smoke test in ngspice (`tests/cases/logic/cosim_smoke.sp`), which loads `build/logic/arrow_taper_logic.vvp` and expects trim 13 with cal_done from a comp pattern, with bias_ready rising 1 µs after the reset release, and code 0 in the middle of the search while the gain word moves. The d_cosim input vector is `clk rst_n gain[3:0] comp bias_ready` and the output vector `trim[4:0] code[5:0] cal_done cal_error`, both in port order.

## Figures that need a finished calibration

The calibration bench prints tail_error_pct, and the whole bench range_db and power_mw, only when cal_done is high and cal_error low at the end of the search. Otherwise each prints a line that says why, and the row fails for a missing figure. cal_done and cal_error are printed in every run. The calibration bench prints its replica and strobe figures under the same condition, and takes the tail error against 16 times the reference current that flows. The open-reference runs on the 8-clock wait, which end at trim 0 with cal_done and cal_error high and print none of these figures, are in the bias notes. The whole bench with the reference open is in the DAC switch drive notes: the search was still running at the first word change, and rows function, function_typical, power and tail_dip were reported as not measured.

## Gain word during the search

The calibration bench takes the parameter gain_toggle. With gain_toggle = 1 the gain word alternates between 15 and 0 every 150 ns from the reset release until the end of the run (8 µs in the run below, 5.6 µs since the wait was shortened), through the whole search, and the row's own run keeps the word at 15. `signoff sim signoff/arrow_taper.toml calibration --corner tt --samples 0 --at gain_toggle=1` and the same run without `--at` (2026-12-20, circuits of commit b0f9b04, calibration bench of commit f38d31b) both ended at code 15 with cal_done high and cal_error low, at VDDD 1.08 and 1.32 V, with the same tail to five digits (7.7666 and 7.7929 mA). The word changes never reach the DAC before the calibration has finished.

## Problems met

- Icarus 13 returns 1 from `$isunknown` on a concatenation that contains one-bit nets, even when every bit is known. The reset check uses `^{...} === 1'bx` instead.
- In an ngspice `let`, the `>` character is taken as output redirection. The smoke deck compares with `gt`.
- d_cosim resolves `sim_args` from ngspice's working folder, while `.include` resolves from the deck's folder. A vvp that cannot be opened gives only warnings (input counts 8/0, output counts 13/0), all outputs stay low and ngspice exits with 0. One such run also hung after printing its results. The smoke test therefore runs in the deck's folder with a timeout and fails on either warning.
- The first bench read the ROM while the reset synchroniser still held the logic in reset, so word 0 read as code 0. The ROM loop now starts three clocks after release.
- The bench hung when a broken design never reached a trim value it waited for, so it printed no summary. Every wait is now bounded by a clock count.
- The ramp scenarios of the bench started the current 3 µs after release. With the bias_ready synchroniser and the longer top-code check, the 0.5 µs rise had ended before the first read at trim 31, so it no longer tested a rising current. The rise now starts 3.5 µs after release, which was just before the end of the 32-clock wait and with the 8-clock wait falls in the hold at trim 31, where the dead current holds the logic until it rises.
- The first bias_ready scenarios did not notice a design that dropped its result when bias_ready fell after cal_done. The bench now holds bias_ready low for 50 clocks after cal_done and checks that the result does not move.
- The exact run lengths of the bench are counted from the rising edge of rst_n and include the two clocks of the reset synchroniser, which the first version of the check left out.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| With the replica below iref at trim 31 (iref 5% high at slow_hot), the logic waited in the top-code hold for ever with cal_done and cal_error both low, as with a dead supply | the hold had no bound | after 64 clocks cal_done and cal_error rise with trim 31, and the hold goes on until comp reads 1 |
| A gain word change one clock before a decision moved the final trim by one code at tt | the code register changed on the rising edge on which the comparator decides, and each code change kicks vbn for about 50 ns | code held at 0 until the calibration has finished |
| The printed ROM read code 0 for every word after the code hold | the print bench held comp and bias_ready low, so the calibration never finished | the print bench drives comp and bias_ready high and waits for cal_done |
