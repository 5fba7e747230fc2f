# Operating points on the extracted core

Since rf_core is simulated from its extracted netlist, ngspice fails to find the DC operating point in a few runs of the static testbenches (sparam, noise, cm_stability, compression). Direct Newton iteration, dynamic and true gmin stepping, source stepping and the transient fallback all fail in such a run, and the node voltages end as NaN. The solution itself is unique. A 6 µs pseudo-transient and the direct Newton solution of the same failing point agree to 1e-8 in the sense voltages and the tail current.

The NaN starts in the self-heating thermal nodes of npn devices whose emitter current is set by an NMOS sink on vbn (the gain-stage quad on the DAC, the replica's npn and xq_level in the trim mirror). A Newton step that lifts vbn makes these sinks demand amperes, and the VBIC thermal node then overflows. The failures are chaotic. Any small change to the circuit or to the solver options moves the set of failing runs. Turning off self-heating on any one group of core devices (input pair, quad or output pair) made one failing point converge, and so did the schematic core in place of the extracted one, so none of these identifies a cause.

## Attempts

| Attempt | Setting | Runs | Result |
|---|---|---|---|
| 1 | klu and a 1 Tohm shunt on every node for the trim search's operating points | noise at every corner, sparam at tt (commits a1d0b68 and cf4b214, 2026-12-21) | noise converged at tt, slow_hot and fast_cold but not at slow_cold; the sparam word points then diverged at tt |
| 2 | `noopiter` in the project's spice options, klu removed | sparam at tt and slow_cold with 8 samples each, cm_stability at slow_cold and slow_hot, noise at tt and slow_cold (working tree on 955de58, `signoff sim ... --out build/signoff/nq_*`) | cm_stability and noise converged; sparam failed at tt (nominal, samples 5, 6 and 7) and slow_cold (nominal, samples 1, 3 and 4) |
| 3 | `itl1=500 itl2=200`, then with `gminfactor=3` | the same benches (`--out build/signoff/it_*` and `gf_*`) | with the limits alone, sparam sample 2, noise at slow_cold and cm_stability at slow_hot failed; with the finer gmin steps too, sparam sample 6 and cm_stability at slow_hot failed |
| 4 | pseudo-transient alone (`optran 0 0 0 20n 3u 0` after every reset) | noise at slow_cold, cm_stability at slow_hot, sparam at tt | the first two converged, and the first trim-search point of sparam at tt failed with a timestep too small; each point costs about 2.5 times a direct one, and 1 µs of pseudo-transient leaves the tail 0.37% from the DC solution |
| 5 | attempt 3 with a stricter pivot threshold of the sparse solver (`pivrel` 0.1, 0.5 and 0.9), or with klu | the runs that failed in the sign-off of commit 80aebdf (sparam at slow_cold, slow_hot and samples 2, 3 and 4, noise at slow_hot) and sparam at tt and fast_cold, rerun from that sign-off's own decks with `ngspice -b` | `pivrel=0.1` converged 5 of these 7 runs (samples 3 and 4 failed); with 0.5 sample 3 failed, and with 0.9 sample 4 failed while fast_cold and sample 3 converged; klu failed noise at slow_hot and sparam at slow_cold; the runs not named were stopped unfinished |
| 6 | attempt 3 with self-heating off in the three npns of the bias chain whose emitter current a vbn sink sets (xq_level, xq_rep, xq_ref) | the sign-off decks of commit 80aebdf, sparam and noise at every corner and sparam samples 1 to 6 (7 and 8 were stopped) | noise at fast_cold, sparam at tt and sample 2 failed, and the trim codes moved up by one, because the replica's npn then runs cooler; not kept |
| 7 | a `.nodeset` of vbn at 0.76 V (vbn sits at 0.75 to 0.77 V at every corner and trim), alone and with vb2 at VCC | the C2 decks of sparam samples 3, 4 and 6 at tt and at slow_hot and fast_cold, noise at slow_cold and fast_cold, compression at slow_hot, rerun with `ngspice -b` on 2026-12-21 | the failing points of samples 3 and 4, noise at slow_cold and compression at slow_hot converged, but noise at fast_cold still failed, and sparam at slow_hot and fast_cold, which had converged without it, now failed; not kept |
| 8 | a second and third operating point in the same ngspice run after a failed one (`reset`, then `gminfactor=10`, `pivrel=1e-3`, `gmin=1e-11` or `rshunt=1e12`) | the first trim-search point of sparam sample 3 in C2, which converges in 6 to 9 s with any of these settings in a new process | every retry in the same process failed again, because a diverged run leaves NaN behind that `reset` does not clear; the sign-off also voids any run with an ngspice error |

The sign-off of commit 80aebdf (attempt 3 with the finer gmin steps, the DAC read only at words 0 and 15, so two operating points instead of sixteen, and the DAC drawn in 320 µm fingers) had sparam fail at slow_cold, slow_hot and in samples 2, 3 and 4, and noise at slow_hot. It was stopped after those benches. Commit 8d70503 adds `pivrel=0.1` from attempt 5, and its sign-off is the one the README reports.

## Driver

Since attempt 8, sparam, noise, compression and cm_stability run through `benches/static_bench.py`, a command testbench of the sign-off with cell rf_core. It writes the deck from the testbench file, with the header and the extracted rf_core that the sign-off supplies, the schematics of the other cells of the configuration's library and the PDK's standard cells, and runs it in a new ngspice process. An attempt is stopped at its first failed analysis. The next attempt uses the next setting and resumes where the earlier ones got to: the trim code, and for sparam the words already written and the lowest DAC drain so far. A point that fails with every setting ends the run without figures. Each attempt's deck and log stay in the run folder. The solution does not depend on the setting (attempt 4's comparison, and sense voltages within 2.3 µV between the settings of attempt 8).

Only a failed analysis is retried: an operating point that did not converge, a transient that stopped with a time step too small, or a sense voltage or S-parameter sweep that is missing or not finite. An error in the deck, its includes or the models (a missing file, an unknown model, subcircuit or parameter, a line that ngspice ignores, or an exit status without a failed analysis) ends the run at once with ngspice's own message, because no setting mends it.

The settings, in order, are:

1. the project's options with the initial guess below and `itl1=100`, for one attempt;
2. `noopiter` with `gminfactor=10`, then `noopiter` alone, with `pivrel=1e-3`, and with `gmin=1e-11 gminfactor=10`;
3. the project's options alone, with the plain Newton start;

and round again from the first of group 2 while each attempt gets further than the last. A seed run that fails counts as the first cold setting's failure, and the cold attempts then start with the second.

With the first version of the driver, which repeated the whole deck, `signoff sim signoff/arrow_taper.toml noise --corner slow_cold,fast_cold --samples 0` (2026-12-21) converged at slow_cold on the second attempt (nf_db 4.12) and at fast_cold on the third (2.84), and `signoff sim signoff/arrow_taper.toml sparam --corner tt --samples 8` converged samples 3 and 6 on the second and third attempts, but sample 4 failed with all three settings it then had, each at a different word. With resuming, the second attempt of sample 4 converged from word 2, but word 1 had not been written, because the first attempt's log after its failure had been read as progress (the deck echoes a word as written even when its analysis failed). The driver now reads progress only from the log before the first failure.

## Initial guess

Every cold operating point of the core begins with a plain Newton iteration that fails after the 500 iterations of `itl1`, and gmin stepping then takes over from the state that it leaves. The table gives the operating points of the sparam deck at tt (word 15, trim 15) and of the trim search's first two points at slow_hot (codes 16 and 24, DAC code 0), rerun with `ngspice -b` from the decks of `signoff sim signoff/arrow_taper.toml sparam --corner tt` and `noise --corner slow_hot` on commit 0f8638d. CPU seconds are ngspice's own, on a shared machine.

| Start | tt, word 15 | slow_hot, code 16 | slow_hot, code 24 |
|---|---|---|---|
| Cold, the project's options | 1141 iterations, 4.9 s | 5536 iterations, 24.6 s | 2673 iterations, 7.7 s |
| Cold, `noopiter` | 640 iterations, 3.0 s | 1989 iterations, 8.9 s | 1974 iterations, 7.6 s |
| Nodesets on every circuit node from another point | 8 to 17 iterations, 0.3 to 0.4 s | gmin stepping, 34.6 s | gmin stepping |
| The same without the thermal nodes | | gmin stepping, 24.1 s | gmin stepping, 24.0 s |
| Nodesets with `noopiter` | | gmin stepping, 20.4 s | |
| `klu` | 2093 iterations, 8.0 s | | |

With the nodesets of another point, the tt point converges within 7e-5 of the cold one (worst node voltage, relative, in the comparator's latch) and the in-band S-parameters of word 15 within 1e-6 dB and 3e-5 degrees, so every sparam figure prints unchanged. `noopiter` alone lands within 2.4e-6. At slow_hot the nodesets fail even at the seed's own point, and each iteration then takes about 12 ms against 4.4 ms without them, most likely because the nodeset conductances change the pivot order of the sparse solver. `klu` converges more slowly and cannot take a nodeset on a node without a diagonal element in its matrix.

The driver therefore starts with a seed run, which finds the trim search's first point cold with the first cold setting and prints its node voltages (`initial_guess.txt`). It writes them as `.nodeset` lines (`initial_guess.spice`) for circuit nodes only, leaving out branch currents and device-internal nodes. The first attempt takes them, with its plain Newton start cut to 100 iterations, and is stopped at the first point that still needs gmin stepping. The cold attempts then go on from there. In the crossing runs the guess held through the noise testbench at fast_hot_low and missed in the other static testbenches of the crossings, where the cold attempts took over from the point where it missed. The trim search puts each trial on the trim sources and sparam each word's code on the code sources with `alter`, because a `reset` (0.8 s) costs more than an operating point from the guess.

## A ground offset at slow_hot and the trim search's second point

A 6 mV lift of the core's ground against the bias blocks at slow_hot had made the trim search's second point (code 24, DAC code 0) fail with all four settings of the earlier driver. The case was rebuilt with a scratch copy of arrow_taper whose rf_core ground sits on a 6 mV source above vss, in the noise testbench's deck of `signoff sim signoff/arrow_taper.toml noise --corner slow_hot` (commit 2a304ff), and run with `ngspice -b` outside the project, first at code 16 and then at code 24, as the search does.

| Run at slow_hot, lift 6 mV | Code 16 | Code 24 | Sense difference at code 24 |
|---|---|---|---|
| The project's options, plain Newton start | converged, 13.8 s | converged, 11.6 s | 10.838643 mV |
| `noopiter` | converged, 11.5 s | converged, 11.3 s | 10.838641 mV |
| DC sweep of the lift from 0 to 8 mV in 0.5 mV steps at code 24, each point started from the last | | smooth, no step larger than 0.3 µV in the sense difference, 17.5 s | 10.838641 mV at 6 mV |

The solution at code 24 is the one that the sweep carries over from the unlifted circuit, so the bias loops have no second solution along the way, and in a fresh process the point converges with either start. The earlier failure did not repeat on today's circuits. It belongs to the chaotic failures described at the top of this page, whose set of failing points moves with any small change to the deck.

The same point fails reproducibly at the crossing aligned_slow. With `noopiter` and the project's gmin steps (`gminfactor=3`), code 24 failed in sparam, noise and cm_stability of the crossing runs (commit e390457), and again when run alone without code 16 before it, where dynamic and true gmin stepping, source stepping and the transient fallback all fail and every node ends as NaN. With `gminfactor=10` it converges in 7 s. A DC sweep of the trim source from code 16 to code 24 (bit 3 from 0 to 1.08 V in 10 mV steps, each point from the last) needs gmin stepping only at the step where the trim buffer switches, and ends at a sense difference of 7.514047 mV and vbn of 0.848270 V, against 7.514057 mV and 0.848270 V from the cold point with `gminfactor=10`. The loop has one solution there too, and the failure is the path of the gmin steps. The driver therefore tries `gminfactor=10` first among its cold settings (commit 9451881). The order is no cure: sparam at slow_cold then failed word points with `gminfactor=10` and converged with `noopiter` alone on the next attempt, with and without the joined rail.

The sweep of the lift also shows what the offset does to the circuit. At code 24 the current of vcc_vga, which is the tail, falls from 7.800 to 7.411 mA (5.0%, 0.83% a millivolt) while the sense difference moves by 3.4 µV, because the DAC's current sources sit on the lifted core ground and the replica on the bias ground, so the calibration cannot see it.

## The initial guess with the make-before-break drivers

In the CI sign-off of commit 35e40e5 (C6), with the DAC switch drivers of 10 MOS a bit, the guessed attempt stopped for gmin stepping at word 10 of sparam at tt (code 32, the first word that flips bit 5 against the seed's code 0) and early in most runs at the other corners. Three of the eight sparam samples then lost a cold attempt to 'Transient op failed' before the third setting converged, and compression at slow_hot ran past the sign-off's 30 minutes. Every run that finished gave the figures of the earlier sign-offs. The drivers' cross-coupled NAND and sense nodes follow the code, so the seed's nodesets on them are wrong for every bit that differs from the seed's code, and they are the first suspect, although the words that set only bits 0 to 4 still converged from the guess. Leaving those nodes out of the guess was tried on commit cadadc6 (a copy of 762cab9 with the switch driver in its own file), with `signoff sim signoff/arrow_taper.toml sparam --corner tt --samples 0` run twice side by side, once as committed and once with every node of the drivers and of the DAC gates left out of `initial_guess.spice` (663 nodesets against 573). Both stopped the guessed attempt at word 10 and converged on the first cold setting, with the same figures, and ngspice took 66.5 s without the change and 80.0 s with it. The drivers' nodes are therefore not the cause, and the change was not taken. Seeding again at each word has not been tried.

## The transient-op fallback

When dynamic gmin stepping, true gmin stepping and source stepping all fail, ngspice falls back to a transient operating point. In the runs of this revision (the static testbenches, current_density and input_match in the build folders of 2026-12-21 and 2026-12-22) the fallback started in 18 attempt logs. It ended in 'Transient op failed, timestep too small' in 12 of them, and the other 6 were stopped while it still ran, one of them (current_density at slow_hot on commit 8440b2a) after 18 minutes. None converged. The driver therefore gives an attempt up as soon as its log shows the fallback and resumes from that point with the next setting (commit 3ade843). An attempt whose log shows the fallback is not accepted even if it finishes, because a transient operating point can leave latches metastable.
