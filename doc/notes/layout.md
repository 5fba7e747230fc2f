# rf_core layout

## Design

`layout/rf_core.py` draws rf_core with klayout.db from the PDK's PCells (`npn13G2`, `nmosHV`, `nmos`, `cmim`, `ptap1`, `via_stack` of library SG13_dev) and writes `build/layout/rf_core.gds`. Every wire, via, gate strap and label is drawn by the script itself. Beside the GDS it writes `build/layout/rf_core_straps.csv`, the table of the straps that carry DC current, with widths and cut counts measured on the finished drawing (see Current density). `make layout` runs it, and `make all` includes it. The cell is 200 µm wide and 475 µm high (signoff figure rf_core.area_um2 = 95,104 µm²).

![rf_core layout](../rf_core_layout.png)

The picture is written by `layout/plot_rf_core.py` from the GDS of `make layout` (`$PYTHON_EXE layout/plot_rf_core.py`, run on 2026-12-22 on the drawing of commit 8440b2a, which later commits leave unchanged).

## Floorplan

The tail DAC fills the lower part of the cell: a wide row of 320 µm fingers at the bottom, a short row of 80 µm fingers above its left end, the eleven group buses on the right of the rows and two columns of switches beside the buses. The replica, the vbn reference and the level copy sit in the DAC rows on the same source tracks as the DAC units. The signal path sits above it in four rows, from the bottom: the input pair, the two rows of the gain-stage quad and the output pair. Each pair's base diodes sit at the centre of its row.

| Block | Devices | Placement |
|---|---|---|
| input pair | 6 × npn13G2 Nx = 1 | one row, p n n, diode, p p n |
| input base diode | 1 × npn13G2 Nx = 1 (`INPUT_DIODES`) | centre of the input row |
| gain-stage quad | 28 × npn13G2 Nx = 2 | two rows of 14, below |
| output pair | 2 × npn13G2 Nx = 5 | one row, p, diode, n |
| output base diode | 1 × npn13G2 Nx = 1 (`OUTPUT_DIODES`) | centre of the output row |
| CN1, CN3 | cap_cmim 1.75 and 2.27 µm | one at each end of their pair's row |
| sources, wide row | 36 × sg13_hv_nmos 320/2 µm (main 18, bit 5 8, bit 4 4, bit 3 2, bit 2 1, vbn reference 3), replica 2 × 317.88 µm, 4 dummies | 18 two-finger cells, the replica cell at the centre, a dummy cell at each end |
| sources, short row | 15 × sg13_hv_nmos 80/2 µm (main 5, steering 4, bit 1 2, bit 0 1, level copy 3), replica 1 × 79.47 µm, 4 dummies | 16 one-finger cells, a two-finger dummy cell at each end |
| switches | 21 × sg13_lv_nmos, 0.13 µm, fingers of up to 128 µm | two columns of slots, the on and off switch of a bit side by side in one slot, the replica's switch copy after bit 5 |

The replica's fingers are 0.66% shorter than the unit fingers. Its cells are placed that much higher, so that they share the row's gate strap, and its drains run through a bus of their own to its switch copy. The vbn reference and the level copy leave the DAC through their own buses to the ports ref_drain and level, and the switch copy's output line is the port rep_tail.

Each npn row carries its collector tracks above the devices and its base tracks below, on Metal3, with Metal2 stubs from each device. A ptap1 strip runs under every row. Each neutralization capacitor takes its top plate (the base side) down on TopMetal1 and its bottom plate up on Metal5 to the track of the opposite collector. The left capacitor of a pair joins b_p to c_n, the right one b_n to c_p, so the two are mirror images about the row centre. The collector ports are Metal4 pads on the tracks, at the row centre for the input pair and above each device for the output pair, so that the output tracks to the capacitors carry no DC current. Each base diode has its collector and base joined on Metal2 beside its emitter and taken down to a Metal3 track with the port vb1 or vb3.

In the quad the two rows share the collector tracks c2_p and c2_n on Metal5 halfway between them, and each row carries its main tail on TopMetal1 over its emitters and its steering tail on TopMetal1 outside the emitter row. Every quad emitter rises to its tail through a via stack whose Metal5 pad reaches over to the tail track. The collector ports are Metal4 pads at the right end of the collector tracks, and the base tracks end on two Metal4 lines beside them. The steering tail comes down from the rows on Metal5 and the main tail on TopMetal1 further right, so the two never cross on one layer, and both drop to their Metal3 lines between the switch columns.

### Ground

The core's vss leaves at one place, the TopMetal1 label at the corner of the vss bus and the vss spine on the left edge. The bus runs over the top of the DAC and the spine runs up the left edge to a strap over the output pair.

| Return | Path |
|---|---|
| DAC and references | each Metal2 source track to a riser at its row centre, a TopMetal1 strap up the middle of the wide row to the bus |
| input pair and its diode | each emitter up to a TopMetal1 strap over the row, which leaves at the row centre down to the bus |
| output pair and its diode | the same, leaving at the row centre upwards, then along the top and down the spine |

The source strips of the DAC reach only the source tracks, and the Metal3 line that joins the tap rails touches the TopMetal1 network only under the label, so no return current runs in the tap network. Wire and poly resistance are not extracted (`parasitics = "c"`), so no drop along these paths reaches the simulations.

## Common-centroid order

The quad rows read, with A main p, B main n, C steering p and D steering n:

| Row | Order |
|---|---|
| upper | B D A C B C A C D B D C A B |
| lower | A B D C A C D B D A D B C A |

The lower row is the upper one turned by 180° with p and n exchanged, so every device has a partner of the opposite side at the point-mirrored place. The main pair and the steering pair then each have their centroid on the centre of the quad. With seven devices at a position, a single position cannot be centred exactly, and each one is off by 1/14 of the device pitch and of the row pitch.

Each DAC row is filled point-symmetrically about its own centre. The groups with an odd finger count share the central pairs of places, the smallest first, and the other pairs go out from there, each to the group that is furthest behind its share, so every group spreads over the whole row. The wide row holds the replica's cell at its centre, then bit 2 and the vbn reference in the places beside it, and main, bits 5 to 3 and the rest of the reference over the row. The short row holds the replica's unit finger and bit 0 in its central pair, the level copy and main in the next pair, and the rest over the row. A dummy cell with its gates tied to its source closes each row. Tap columns between groups of cells keep every point of the fingers within 20 µm of a substrate tap (rule LU.b).

Every source strip is contacted to a Metal2 source track at the middle of every 80 µm of its height, so each track takes an equal share of its row's current and a 320 µm finger sees the same source strip drop as an 80 µm one. The switch fingers longer than 40 µm have two source rows and two drain rows and those longer than 100 µm four, evenly spread, and each switch has a tap column beside it.

## Current density

The extraction is capacitance only and signoff checks no current density, so the project checks every drawn strap against the kit's limits for 11 years at 105 °C (SG13G2 Process Specification, section 2.15). The limits are held without the allowance for narrow lines.

| Layer | Limit |
|---|---|
| Metal1 | 1 mA/µm |
| Metal2 to Metal5 | 2 mA/µm |
| TopMetal1 | 15 mA/µm |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |

Each row of the strap table names the strap, its layer, its width across a cut line or the cuts in a box (both measured on the merged layer of the finished cell, so the table follows the drawing), its limit, and the current it carries in terms that an operating point gives. That current is the largest one device's (each) or the sum (sum) of the terminal currents of the devices on a net, optionally narrowed by another terminal's net or by the finger width, divided by the number of equal shares the strap carries. For example, a source track of the wide row carries the sum of the source currents of the 320 µm units divided by 8 (four tracks, each fed from its centre), and a drain strip of a switch carries one finger's current times two divided by twice the number of contact rows. The tracks of the input pair carry at most two devices each, because the port is at the row centre and no half of a track holds more than two devices of one side.

The testbench `current_density` (`benches/current_density.py`, with `benches/current_density.sp` and `benches/current_density_figures.py`) puts a 0 V source in series with every collector, base and emitter and every drain and source of the extracted core, runs the trim search of the static testbenches, and takes operating points at words 15 and 0 (the highest main and the highest steering tail) and 8 (code 24, the one that turns on the off switches of bits 2 and 0). It prints `current_density_ratio`, the highest strap current over its limit at any of the three words, names that strap, and writes every strap's currents to `strap_currents.csv` in the run folder. A strap that matches no device, a meter with no finite current or a strap table older than the GDS fails the run. The row `current_density` holds the ratio at or under 1 at slow_hot (the limits' temperature) and fast_cold (the highest stage currents).

Results of `signoff sim signoff/arrow_taper.toml current_density --corner CORNER -j 1`, with the figure on the extracted core:

| Run | current_density_ratio | Worst strap | ngspice CPU (s) |
|---|---|---|---|
| slow_hot, commit 2ee0264 (today's devices, before the references moved in) | 0.807 | quad tail_main track, 3.87 mA on 2.4 µm of Metal3 | 113 |
| fast_cold, commit 2ee0264 | 0.803 | quad tail_main track, 3.85 mA on 2.4 µm of Metal3 | 15 |
| slow_hot, commit bd1fecc | 0.829 | quad c2_p track at word 0, 3.98 mA on 2.4 µm of Metal5 | 747 |
| fast_cold, commit bd1fecc | 0.865 | input c1_p track, two devices' 2.42 mA on 1.4 µm of Metal3 | 23 |
| fast_cold, commit 8440b2a (references and diodes connected, 8 µm source tracks, 1.2 µm diode tracks) | 0.878 | input vb1 track at word 8, both input diodes' 2.11 mA on 1.2 µm of Metal3 | 421 |
| slow_hot, commit 3ade843 (the same drawing, driver that gives up a transient-op fallback) | 0.857 | input vb1 track at word 8, 2.06 mA | 262 |
| fast_cold, commit 14de889 (the same drawing and driver, one attempt loop shared with the static testbenches) | 0.878 | input vb1 track at word 8, 2.11 mA | 140 |

The runs of commit 2ee0264 took words 15 and 0 only. The trim search ended at code 26 at slow_hot and at code 4 at fast_cold, as in C6. The slow_hot run of commit bd1fecc lost its second attempt to a transient operating point after about 12 minutes and converged in the third. The runs of commit bd1fecc, like the sparam runs below, used `circuits/arrow_taper.spice` with the core's new ports on ground, so the straps of the replica, the vbn reference, the level copy and the base diodes carried no current in them. At their design currents (1 mA a diode, 0.68 mA for the reference, 0.50 mA for the replica and 0.17 mA for the level copy) the highest of those straps are a diode's collector Via1 row, its Metal2 loop and its vb track, at 0.63 of their limits. With the ports connected (commit 8440b2a and later) these straps carry their currents. The extraction merges the two side-by-side input diodes into one device of Nx = 2, so the first such run (commit dd33498) read 1.32 at fast_cold on a diode's own Metal2 loop, whose rule took the largest device's current, 2.1 mA for both diodes. A diode's own straps now take the mean of the diodes' current. The next run (commit 15c3644) read 1.32 again on the input diodes' Metal3 track, which was 0.8 µm wide and does carry both diodes' current, so the diode tracks were widened to 1.2 µm. The slow_hot run of commit 8440b2a stalled for 18 minutes in ngspice's transient-op fallback and was stopped, and the run of commit 3ade843 gave the fallback up at once and converged on the fourth attempt.

Every strap, with the highest current of the three words at slow_hot (commit 3ade843) and fast_cold (commit 8440b2a) and the worse of the two over the limit. The table is generated by `layout/strap_table.py` from the strap table of `make layout` and the two runs' `strap_currents.csv`.

| Strap | Layer | Width or cuts | Limit (mA) | slow_hot (mA) | fast_cold (mA) | Ratio |
|---|---|---|---|---|---|---|
| dac 320 um row main_d drain track | Metal2 | 2.80 µm | 5.60 | 3.986 | 3.963 | 0.71 |
| dac 320 um row main_d bus via Via2 | Via2 | 42 cuts | 16.80 | 3.986 | 3.963 | 0.24 |
| dac 320 um row d5 drain track | Metal2 | 1.20 µm | 2.40 | 1.773 | 1.763 | 0.74 |
| dac 320 um row d5 bus via Via2 | Via2 | 12 cuts | 4.80 | 1.773 | 1.763 | 0.37 |
| dac 320 um row d4 drain track | Metal2 | 1.20 µm | 2.40 | 0.886 | 0.881 | 0.37 |
| dac 320 um row d4 bus via Via2 | Via2 | 9 cuts | 3.60 | 0.886 | 0.881 | 0.25 |
| dac 320 um row d3 drain track | Metal2 | 1.20 µm | 2.40 | 0.443 | 0.441 | 0.18 |
| dac 320 um row d3 bus via Via2 | Via2 | 9 cuts | 3.60 | 0.443 | 0.441 | 0.12 |
| dac 320 um row d2 drain track | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| dac 320 um row d2 bus via Via2 | Via2 | 9 cuts | 3.60 | 0.222 | 0.220 | 0.06 |
| dac 320 um row ref drain track | Metal2 | 1.20 µm | 2.40 | 0.665 | 0.661 | 0.28 |
| dac 320 um row ref bus via Via2 | Via2 | 9 cuts | 3.60 | 0.665 | 0.661 | 0.18 |
| dac 320 um row rep drain track | Metal2 | 1.20 µm | 2.40 | 0.439 | 0.437 | 0.18 |
| dac 320 um row rep bus via Via2 | Via2 | 9 cuts | 3.60 | 0.439 | 0.437 | 0.12 |
| dac 320 um row source track | Metal2 | 8.00 µm | 16.00 | 1.052 | 1.046 | 0.07 |
| dac 320 um row source riser Via2 | Via2 | 16 cuts | 6.40 | 2.103 | 2.091 | 0.33 |
| dac 320 um row source riser Via3 | Via3 | 16 cuts | 6.40 | 2.103 | 2.091 | 0.33 |
| dac 320 um row source riser Via4 | Via4 | 16 cuts | 6.40 | 2.103 | 2.091 | 0.33 |
| dac 320 um row source riser TopVia1 | TopVia1 | 4 cuts | 5.60 | 2.103 | 2.091 | 0.38 |
| dac 320 um row source strip | Metal1 | 0.16 µm | 0.16 | 0.055 | 0.055 | 0.35 |
| dac 320 um row source strip Via1 | Via1 | 2 cuts | 0.80 | 0.111 | 0.110 | 0.14 |
| dac 320 um row drain strip | Metal1 | 0.56 µm | 0.56 | 0.222 | 0.220 | 0.40 |
| dac 80 um row main_d drain track | Metal2 | 2.80 µm | 5.60 | 0.283 | 0.283 | 0.05 |
| dac 80 um row main_d bus via Via2 | Via2 | 42 cuts | 16.80 | 0.283 | 0.283 | 0.02 |
| dac 80 um row steer_d drain track | Metal2 | 1.20 µm | 2.40 | 0.226 | 0.227 | 0.09 |
| dac 80 um row steer_d bus via Via2 | Via2 | 9 cuts | 3.60 | 0.226 | 0.227 | 0.06 |
| dac 80 um row d1 drain track | Metal2 | 1.20 µm | 2.40 | 0.113 | 0.113 | 0.05 |
| dac 80 um row d1 bus via Via2 | Via2 | 9 cuts | 3.60 | 0.113 | 0.113 | 0.03 |
| dac 80 um row d0 drain track | Metal2 | 1.20 µm | 2.40 | 0.056 | 0.057 | 0.02 |
| dac 80 um row d0 bus via Via2 | Via2 | 9 cuts | 3.60 | 0.056 | 0.057 | 0.02 |
| dac 80 um row level drain track | Metal2 | 1.20 µm | 2.40 | 0.169 | 0.170 | 0.07 |
| dac 80 um row level bus via Via2 | Via2 | 9 cuts | 3.60 | 0.169 | 0.170 | 0.05 |
| dac 80 um row rep drain track | Metal2 | 1.20 µm | 2.40 | 0.056 | 0.056 | 0.02 |
| dac 80 um row rep bus via Via2 | Via2 | 9 cuts | 3.60 | 0.056 | 0.056 | 0.02 |
| dac 80 um row source track | Metal2 | 8.00 µm | 16.00 | 0.452 | 0.453 | 0.03 |
| dac 80 um row source riser Via2 | Via2 | 16 cuts | 6.40 | 0.903 | 0.905 | 0.14 |
| dac 80 um row source riser Via3 | Via3 | 16 cuts | 6.40 | 0.903 | 0.905 | 0.14 |
| dac 80 um row source riser Via4 | Via4 | 16 cuts | 6.40 | 0.903 | 0.905 | 0.14 |
| dac 80 um row source riser TopVia1 | TopVia1 | 4 cuts | 5.60 | 0.903 | 0.905 | 0.16 |
| dac 80 um row source strip | Metal1 | 0.16 µm | 0.16 | 0.028 | 0.028 | 0.18 |
| dac 80 um row source strip Via1 | Via1 | 2 cuts | 0.80 | 0.057 | 0.057 | 0.07 |
| dac 80 um row drain strip | Metal1 | 0.56 µm | 0.56 | 0.057 | 0.057 | 0.10 |
| dac main_d bus | Metal3 | 3.00 µm | 6.00 | 4.269 | 4.246 | 0.71 |
| dac steer_d bus | Metal3 | 1.20 µm | 2.40 | 0.226 | 0.227 | 0.09 |
| dac d5 bus | Metal3 | 1.60 µm | 3.20 | 1.773 | 1.763 | 0.55 |
| dac d4 bus | Metal3 | 1.20 µm | 2.40 | 0.886 | 0.881 | 0.37 |
| dac d3 bus | Metal3 | 1.20 µm | 2.40 | 0.443 | 0.441 | 0.18 |
| dac d2 bus | Metal3 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| dac d1 bus | Metal3 | 1.20 µm | 2.40 | 0.113 | 0.113 | 0.05 |
| dac d0 bus | Metal3 | 1.20 µm | 2.40 | 0.056 | 0.057 | 0.02 |
| dac rep bus | Metal3 | 1.20 µm | 2.40 | 0.495 | 0.493 | 0.21 |
| dac ref bus | Metal3 | 1.20 µm | 2.40 | 0.665 | 0.661 | 0.28 |
| dac level bus | Metal3 | 1.20 µm | 2.40 | 0.169 | 0.170 | 0.07 |
| switch vddd main_d strip | Metal1 | 0.30 µm | 0.30 | 0.213 | 0.212 | 0.71 |
| switch vddd main_d strip Via1 | Via1 | 2 cuts | 0.80 | 0.427 | 0.425 | 0.53 |
| switch vddd main_d drain line | Metal2 | 1.20 µm | 2.40 | 1.067 | 1.061 | 0.44 |
| switch vddd main_d tail via Via2 | Via2 | 24 cuts | 9.60 | 1.067 | 1.061 | 0.11 |
| switch main_d source line | Metal2 | 1.20 µm | 2.40 | 1.067 | 1.061 | 0.44 |
| switch main_d feed | Metal4 | 1.00 µm | 2.00 | 1.067 | 1.061 | 0.53 |
| switch main_d bus via Via3 | Via3 | 14 cuts | 5.60 | 1.067 | 1.061 | 0.19 |
| switch main_d feed stack Via2 | Via2 | 4 cuts | 1.60 | 1.067 | 1.061 | 0.67 |
| switch main_d feed stack Via3 | Via3 | 4 cuts | 1.60 | 1.067 | 1.061 | 0.67 |
| switch vddd steer_d strip | Metal1 | 0.30 µm | 0.30 | 0.113 | 0.114 | 0.38 |
| switch vddd steer_d strip Via1 | Via1 | 2 cuts | 0.80 | 0.226 | 0.227 | 0.28 |
| switch vddd steer_d drain line | Metal2 | 1.20 µm | 2.40 | 0.226 | 0.227 | 0.09 |
| switch vddd steer_d tail via Via2 | Via2 | 12 cuts | 4.80 | 0.226 | 0.227 | 0.05 |
| switch steer_d source line | Metal2 | 1.20 µm | 2.40 | 0.226 | 0.227 | 0.09 |
| switch steer_d feed | Metal4 | 1.00 µm | 2.00 | 0.226 | 0.227 | 0.11 |
| switch steer_d bus via Via3 | Via3 | 6 cuts | 2.40 | 0.226 | 0.227 | 0.09 |
| switch steer_d feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.226 | 0.227 | 0.14 |
| switch steer_d feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.226 | 0.227 | 0.14 |
| switch code5 d5 strip | Metal1 | 0.30 µm | 0.30 | 0.221 | 0.220 | 0.74 |
| switch code5 d5 strip Via1 | Via1 | 2 cuts | 0.80 | 0.443 | 0.440 | 0.55 |
| switch code5 d5 drain line | Metal2 | 1.20 µm | 2.40 | 0.443 | 0.440 | 0.18 |
| switch code5 d5 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.443 | 0.440 | 0.05 |
| switch code_n5 d5 strip | Metal1 | 0.30 µm | 0.30 | 0.222 | 0.220 | 0.74 |
| switch code_n5 d5 strip Via1 | Via1 | 2 cuts | 0.80 | 0.443 | 0.441 | 0.55 |
| switch code_n5 d5 drain line | Metal2 | 1.20 µm | 2.40 | 0.443 | 0.441 | 0.18 |
| switch code_n5 d5 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.443 | 0.441 | 0.09 |
| switch d5 source line | Metal2 | 1.20 µm | 2.40 | 0.443 | 0.441 | 0.18 |
| switch d5 feed | Metal4 | 1.00 µm | 2.00 | 0.443 | 0.441 | 0.22 |
| switch d5 bus via Via3 | Via3 | 8 cuts | 3.20 | 0.443 | 0.441 | 0.14 |
| switch d5 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.443 | 0.441 | 0.28 |
| switch d5 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.443 | 0.441 | 0.28 |
| switch vddd rep strip | Metal1 | 0.30 µm | 0.30 | 0.165 | 0.164 | 0.55 |
| switch vddd rep strip Via1 | Via1 | 2 cuts | 0.80 | 0.330 | 0.329 | 0.41 |
| switch vddd rep drain line | Metal2 | 1.20 µm | 2.40 | 0.495 | 0.493 | 0.21 |
| switch vddd rep tail via Via2 | Via2 | 6 cuts | 2.40 | 0.495 | 0.493 | 0.21 |
| switch rep source line | Metal2 | 1.20 µm | 2.40 | 0.495 | 0.493 | 0.21 |
| switch rep feed | Metal4 | 1.00 µm | 2.00 | 0.495 | 0.493 | 0.25 |
| switch rep bus via Via3 | Via3 | 6 cuts | 2.40 | 0.495 | 0.493 | 0.21 |
| switch rep feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.495 | 0.493 | 0.31 |
| switch rep feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.495 | 0.493 | 0.31 |
| switch code4 d4 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code4 d4 strip Via1 | Via1 | 2 cuts | 0.80 | 0.221 | 0.220 | 0.28 |
| switch code4 d4 drain line | Metal2 | 1.20 µm | 2.40 | 0.221 | 0.220 | 0.09 |
| switch code4 d4 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.221 | 0.220 | 0.02 |
| switch code_n4 d4 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code_n4 d4 strip Via1 | Via1 | 2 cuts | 0.80 | 0.222 | 0.220 | 0.28 |
| switch code_n4 d4 drain line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch code_n4 d4 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.222 | 0.220 | 0.05 |
| switch d4 source line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d4 feed | Metal4 | 1.00 µm | 2.00 | 0.222 | 0.220 | 0.11 |
| switch d4 bus via Via3 | Via3 | 6 cuts | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d4 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch d4 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch code3 d3 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code3 d3 strip Via1 | Via1 | 2 cuts | 0.80 | 0.221 | 0.220 | 0.28 |
| switch code3 d3 drain line | Metal2 | 1.20 µm | 2.40 | 0.221 | 0.220 | 0.09 |
| switch code3 d3 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.221 | 0.220 | 0.02 |
| switch code_n3 d3 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code_n3 d3 strip Via1 | Via1 | 2 cuts | 0.80 | 0.222 | 0.220 | 0.28 |
| switch code_n3 d3 drain line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch code_n3 d3 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.222 | 0.220 | 0.05 |
| switch d3 source line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d3 feed | Metal4 | 1.00 µm | 2.00 | 0.222 | 0.220 | 0.11 |
| switch d3 bus via Via3 | Via3 | 6 cuts | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d3 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch d3 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch code2 d2 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code2 d2 strip Via1 | Via1 | 2 cuts | 0.80 | 0.221 | 0.220 | 0.28 |
| switch code2 d2 drain line | Metal2 | 1.20 µm | 2.40 | 0.221 | 0.220 | 0.09 |
| switch code2 d2 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.221 | 0.220 | 0.02 |
| switch code_n2 d2 strip | Metal1 | 0.30 µm | 0.30 | 0.111 | 0.110 | 0.37 |
| switch code_n2 d2 strip Via1 | Via1 | 2 cuts | 0.80 | 0.222 | 0.220 | 0.28 |
| switch code_n2 d2 drain line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch code_n2 d2 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.222 | 0.220 | 0.05 |
| switch d2 source line | Metal2 | 1.20 µm | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d2 feed | Metal4 | 1.00 µm | 2.00 | 0.222 | 0.220 | 0.11 |
| switch d2 bus via Via3 | Via3 | 6 cuts | 2.40 | 0.222 | 0.220 | 0.09 |
| switch d2 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch d2 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.222 | 0.220 | 0.14 |
| switch code1 d1 strip | Metal1 | 0.30 µm | 0.30 | 0.056 | 0.057 | 0.19 |
| switch code1 d1 strip Via1 | Via1 | 2 cuts | 0.80 | 0.113 | 0.113 | 0.14 |
| switch code1 d1 drain line | Metal2 | 1.20 µm | 2.40 | 0.113 | 0.113 | 0.05 |
| switch code1 d1 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.113 | 0.113 | 0.01 |
| switch code_n1 d1 strip | Metal1 | 0.30 µm | 0.30 | 0.057 | 0.057 | 0.19 |
| switch code_n1 d1 strip Via1 | Via1 | 2 cuts | 0.80 | 0.113 | 0.113 | 0.14 |
| switch code_n1 d1 drain line | Metal2 | 1.20 µm | 2.40 | 0.113 | 0.113 | 0.05 |
| switch code_n1 d1 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.113 | 0.113 | 0.02 |
| switch d1 source line | Metal2 | 1.20 µm | 2.40 | 0.113 | 0.113 | 0.05 |
| switch d1 feed | Metal4 | 1.00 µm | 2.00 | 0.113 | 0.113 | 0.06 |
| switch d1 bus via Via3 | Via3 | 6 cuts | 2.40 | 0.113 | 0.113 | 0.05 |
| switch d1 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.113 | 0.113 | 0.07 |
| switch d1 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.113 | 0.113 | 0.07 |
| switch code0 d0 strip | Metal1 | 0.30 µm | 0.30 | 0.028 | 0.028 | 0.09 |
| switch code0 d0 strip Via1 | Via1 | 2 cuts | 0.80 | 0.056 | 0.057 | 0.07 |
| switch code0 d0 drain line | Metal2 | 1.20 µm | 2.40 | 0.056 | 0.057 | 0.02 |
| switch code0 d0 tail via Via2 | Via2 | 24 cuts | 9.60 | 0.056 | 0.057 | 0.01 |
| switch code_n0 d0 strip | Metal1 | 0.30 µm | 0.30 | 0.028 | 0.028 | 0.09 |
| switch code_n0 d0 strip Via1 | Via1 | 2 cuts | 0.80 | 0.056 | 0.057 | 0.07 |
| switch code_n0 d0 drain line | Metal2 | 1.20 µm | 2.40 | 0.056 | 0.057 | 0.02 |
| switch code_n0 d0 tail via Via2 | Via2 | 12 cuts | 4.80 | 0.056 | 0.057 | 0.01 |
| switch d0 source line | Metal2 | 1.20 µm | 2.40 | 0.056 | 0.057 | 0.02 |
| switch d0 feed | Metal4 | 1.00 µm | 2.00 | 0.056 | 0.057 | 0.03 |
| switch d0 bus via Via3 | Via3 | 6 cuts | 2.40 | 0.056 | 0.057 | 0.02 |
| switch d0 feed stack Via2 | Via2 | 4 cuts | 1.60 | 0.056 | 0.057 | 0.04 |
| switch d0 feed stack Via3 | Via3 | 4 cuts | 1.60 | 0.056 | 0.057 | 0.04 |
| dac short row return | TopMetal1 | 3.00 µm | 45.00 | 0.903 | 0.905 | 0.02 |
| dac return | TopMetal1 | 3.00 µm | 45.00 | 9.317 | 9.269 | 0.21 |
| input c1_p track | Metal3 | 1.40 µm | 2.80 | 2.160 | 2.388 | 0.85 |
| input c1_p port via Via3 | Via3 | 12 cuts | 4.80 | 3.240 | 3.582 | 0.75 |
| input c1_p strip Via1 | Via1 | 4 cuts | 1.60 | 1.080 | 1.194 | 0.75 |
| input c1_p stub | Metal2 | 1.52 µm | 3.04 | 1.080 | 1.194 | 0.39 |
| input c1_p track via Via2 | Via2 | 12 cuts | 4.80 | 1.080 | 1.194 | 0.25 |
| input c1_n track | Metal3 | 1.40 µm | 2.80 | 2.160 | 2.388 | 0.85 |
| input c1_n port via Via3 | Via3 | 12 cuts | 4.80 | 3.240 | 3.582 | 0.75 |
| input c1_n strip Via1 | Via1 | 4 cuts | 1.60 | 1.080 | 1.194 | 0.75 |
| input c1_n stub | Metal2 | 1.52 µm | 3.04 | 1.080 | 1.194 | 0.39 |
| input c1_n track via Via2 | Via2 | 12 cuts | 4.80 | 1.080 | 1.194 | 0.25 |
| input emitter riser Via2 | Via2 | 12 cuts | 4.80 | 1.085 | 1.195 | 0.25 |
| input emitter riser Via3 | Via3 | 12 cuts | 4.80 | 1.085 | 1.195 | 0.25 |
| input emitter riser Via4 | Via4 | 12 cuts | 4.80 | 1.085 | 1.195 | 0.25 |
| input emitter riser TopVia1 | TopVia1 | 2 cuts | 2.80 | 1.085 | 1.195 | 0.43 |
| input diode riser Via2 | Via2 | 12 cuts | 4.80 | 1.029 | 1.053 | 0.22 |
| input diode riser Via3 | Via3 | 12 cuts | 4.80 | 1.029 | 1.053 | 0.22 |
| input diode riser Via4 | Via4 | 12 cuts | 4.80 | 1.029 | 1.053 | 0.22 |
| input diode riser TopVia1 | TopVia1 | 2 cuts | 2.80 | 1.029 | 1.053 | 0.38 |
| input diode strip Via1 | Via1 | 4 cuts | 1.60 | 1.024 | 1.053 | 0.66 |
| input diode loop | Metal2 | 0.80 µm | 1.60 | 1.029 | 1.053 | 0.66 |
| input diode track via Via2 | Via2 | 4 cuts | 1.60 | 1.029 | 1.053 | 0.66 |
| input vb1 track | Metal3 | 1.20 µm | 2.40 | 2.057 | 2.107 | 0.88 |
| input emitter strap | TopMetal1 | 1.64 µm | 24.60 | 8.568 | 9.274 | 0.38 |
| input emitter exit | TopMetal1 | 3.00 µm | 45.00 | 8.568 | 9.274 | 0.21 |
| quad lower c2_p strip Via1 | Via1 | 2 cuts | 0.80 | 0.552 | 0.551 | 0.69 |
| quad lower c2_p strip | Metal1 | 0.44 µm | 0.44 | 0.276 | 0.275 | 0.63 |
| quad lower c2_p stub | Metal2 | 0.70 µm | 1.40 | 0.552 | 0.551 | 0.39 |
| quad lower c2_p stack Via2 | Via2 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower c2_p stack Via3 | Via3 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower c2_p stack Via4 | Via4 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower c2_n strip Via1 | Via1 | 2 cuts | 0.80 | 0.552 | 0.551 | 0.69 |
| quad lower c2_n strip | Metal1 | 0.44 µm | 0.44 | 0.276 | 0.275 | 0.63 |
| quad lower c2_n stub | Metal2 | 0.70 µm | 1.40 | 0.552 | 0.551 | 0.39 |
| quad lower c2_n stack Via2 | Via2 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower c2_n stack Via3 | Via3 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower c2_n stack Via4 | Via4 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad lower tail_main riser Via2 | Via2 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad lower tail_main riser Via3 | Via3 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad lower tail_main riser Via4 | Via4 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad lower tail_main riser TopVia1 | TopVia1 | 1 cuts | 1.40 | 0.554 | 0.551 | 0.40 |
| quad lower tail_steer riser Via2 | Via2 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad lower tail_steer riser Via3 | Via3 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad lower tail_steer riser Via4 | Via4 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad lower tail_steer riser TopVia1 | TopVia1 | 1 cuts | 1.40 | 0.246 | 0.244 | 0.18 |
| quad upper c2_p strip Via1 | Via1 | 2 cuts | 0.80 | 0.552 | 0.551 | 0.69 |
| quad upper c2_p strip | Metal1 | 0.44 µm | 0.44 | 0.276 | 0.275 | 0.63 |
| quad upper c2_p stub | Metal2 | 0.70 µm | 1.40 | 0.552 | 0.551 | 0.39 |
| quad upper c2_p stack Via2 | Via2 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper c2_p stack Via3 | Via3 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper c2_p stack Via4 | Via4 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper c2_n strip Via1 | Via1 | 2 cuts | 0.80 | 0.552 | 0.551 | 0.69 |
| quad upper c2_n strip | Metal1 | 0.44 µm | 0.44 | 0.276 | 0.275 | 0.63 |
| quad upper c2_n stub | Metal2 | 0.70 µm | 1.40 | 0.552 | 0.551 | 0.39 |
| quad upper c2_n stack Via2 | Via2 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper c2_n stack Via3 | Via3 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper c2_n stack Via4 | Via4 | 4 cuts | 1.60 | 0.552 | 0.551 | 0.34 |
| quad upper tail_main riser Via2 | Via2 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad upper tail_main riser Via3 | Via3 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad upper tail_main riser Via4 | Via4 | 8 cuts | 3.20 | 0.554 | 0.551 | 0.17 |
| quad upper tail_main riser TopVia1 | TopVia1 | 1 cuts | 1.40 | 0.554 | 0.551 | 0.40 |
| quad upper tail_steer riser Via2 | Via2 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad upper tail_steer riser Via3 | Via3 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad upper tail_steer riser Via4 | Via4 | 8 cuts | 3.20 | 0.246 | 0.244 | 0.08 |
| quad upper tail_steer riser TopVia1 | TopVia1 | 1 cuts | 1.40 | 0.246 | 0.244 | 0.18 |
| quad c2_p track | Metal5 | 2.40 µm | 4.80 | 3.980 | 3.971 | 0.83 |
| quad c2_p port via Via4 | Via4 | 30 cuts | 12.00 | 3.980 | 3.971 | 0.33 |
| quad c2_n track | Metal5 | 2.40 µm | 4.80 | 3.980 | 3.971 | 0.83 |
| quad c2_n port via Via4 | Via4 | 30 cuts | 12.00 | 3.980 | 3.971 | 0.33 |
| quad tail_main track | TopMetal1 | 1.64 µm | 24.60 | 3.876 | 3.855 | 0.16 |
| quad tail_steer track | TopMetal1 | 1.64 µm | 24.60 | 1.720 | 1.712 | 0.07 |
| quad tail_steer track TopVia1 | TopVia1 | 3 cuts | 4.20 | 1.720 | 1.712 | 0.41 |
| tail_main line | Metal3 | 5.00 µm | 10.00 | 7.752 | 7.710 | 0.78 |
| tail_main spine | TopMetal1 | 2.00 µm | 30.00 | 7.752 | 7.710 | 0.26 |
| tail_main turn | TopMetal1 | 2.00 µm | 30.00 | 7.752 | 7.710 | 0.26 |
| tail_main turn via Via3 | Via3 | 120 cuts | 48.00 | 7.752 | 7.710 | 0.16 |
| tail_main turn via Via4 | Via4 | 120 cuts | 48.00 | 7.752 | 7.710 | 0.16 |
| tail_main turn via TopVia1 | TopVia1 | 9 cuts | 12.60 | 7.752 | 7.710 | 0.62 |
| tail_steer line | Metal3 | 2.60 µm | 5.20 | 3.441 | 3.423 | 0.66 |
| tail_steer spine | Metal5 | 2.60 µm | 5.20 | 3.441 | 3.423 | 0.66 |
| tail_steer turn | Metal5 | 2.60 µm | 5.20 | 3.441 | 3.423 | 0.66 |
| tail_steer turn via Via3 | Via3 | 30 cuts | 12.00 | 3.441 | 3.423 | 0.29 |
| tail_steer turn via Via4 | Via4 | 30 cuts | 12.00 | 3.441 | 3.423 | 0.29 |
| output c3_p port via Via3 | Via3 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output c3_p strip Via1 | Via1 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output c3_p stub | Metal2 | 8.90 µm | 17.80 | 5.403 | 6.450 | 0.36 |
| output c3_p track via Via2 | Via2 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output c3_n port via Via3 | Via3 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output c3_n strip Via1 | Via1 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output c3_n stub | Metal2 | 8.90 µm | 17.80 | 5.403 | 6.450 | 0.36 |
| output c3_n track via Via2 | Via2 | 22 cuts | 8.80 | 5.403 | 6.450 | 0.73 |
| output emitter riser Via2 | Via2 | 66 cuts | 26.40 | 5.429 | 6.453 | 0.24 |
| output emitter riser Via3 | Via3 | 66 cuts | 26.40 | 5.429 | 6.453 | 0.24 |
| output emitter riser Via4 | Via4 | 66 cuts | 26.40 | 5.429 | 6.453 | 0.24 |
| output emitter riser TopVia1 | TopVia1 | 10 cuts | 14.00 | 5.429 | 6.453 | 0.46 |
| output diode riser Via2 | Via2 | 12 cuts | 4.80 | 0.992 | 1.048 | 0.22 |
| output diode riser Via3 | Via3 | 12 cuts | 4.80 | 0.992 | 1.048 | 0.22 |
| output diode riser Via4 | Via4 | 12 cuts | 4.80 | 0.992 | 1.048 | 0.22 |
| output diode riser TopVia1 | TopVia1 | 2 cuts | 2.80 | 0.992 | 1.048 | 0.37 |
| output diode strip Via1 | Via1 | 4 cuts | 1.60 | 0.988 | 1.048 | 0.66 |
| output diode loop | Metal2 | 0.80 µm | 1.60 | 0.992 | 1.048 | 0.66 |
| output diode track via Via2 | Via2 | 4 cuts | 1.60 | 0.992 | 1.048 | 0.66 |
| output vb3 track | Metal3 | 1.20 µm | 2.40 | 0.992 | 1.048 | 0.44 |
| output emitter strap | TopMetal1 | 1.64 µm | 24.60 | 11.851 | 13.955 | 0.57 |
| output emitter exit | TopMetal1 | 3.00 µm | 45.00 | 11.851 | 13.955 | 0.31 |
| vss spine | TopMetal1 | 4.00 µm | 60.00 | 11.851 | 13.955 | 0.23 |
| vss bus | TopMetal1 | 3.00 µm | 45.00 | 29.735 | 32.498 | 0.72 |
| vss bus dac side | TopMetal1 | 3.00 µm | 45.00 | 9.317 | 9.269 | 0.21 |

## Finger widths and CPU time

The extracted netlist keeps every MOS finger as a device, and the CPU time of the testbenches follows the device count. The DAC therefore uses 320 µm hv fingers of four units wherever a group allows it and lv switch fingers of up to 128 µm, and `circuits/tail_dac.spice` gives the same finger counts. The extracted core holds 62 hv devices (8 of them dummies), 23 lv devices, 38 npn13G2 and 4 cap_cmim.

| DAC part | Units | hv fingers | lv switch fingers (on, off) |
|---|---|---|---|
| main | 77 | 18 × 320 µm and 5 × 80 µm | 5 × 123.2 µm |
| steering | 4 | 4 × 80 µm | 1 × 32 µm |
| bit 5 | 32 | 8 × 320 µm | 2 × 128 µm, 2 × 128 µm |
| bit 4 | 16 | 4 × 320 µm | 1 × 128 µm, 1 × 128 µm |
| bit 3 | 8 | 2 × 320 µm | 1 × 64 µm, 1 × 64 µm |
| bit 2 | 4 | 1 × 320 µm | 1 × 32 µm, 1 × 32 µm |
| bit 1 | 2 | 2 × 80 µm | 1 × 16 µm, 1 × 16 µm |
| bit 0 | 1 | 1 × 80 µm | 1 × 8 µm, 1 × 8 µm |
| replica | 9, 0.66% narrow | 2 × 317.88 µm and 1 × 79.47 µm | 3 × 24 µm (held on) |
| vbn reference | 12 | 3 × 320 µm | |
| level copy | 3 | 3 × 80 µm | |
| dummies | | 4 × 320 µm and 4 × 80 µm | |

Main has five of its units in 80 µm fingers, four more than before the references moved in, because the three reference fingers make the wide row's count odd otherwise and every cell of that row holds two fingers. The hv model gives a 320 µm finger less current per width than an 80 µm finger at the same gate voltage: 2.8%, 2.5% and 2.0% at −40, 27 and 105 °C (an ngspice operating point of single devices at 0.5 V drain, mos_tt, 2026-12-21), so main is about 0.1% heavier than with one 80 µm finger. The DAC now holds 12 of its 144 units in 80 µm fingers and the replica one of its 9.

CPU time of one run at tt, from `/usr/bin/time` around `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, with other simulations sharing the machine. CONFIG was a copy of the models configuration that lists rf_core with its layout (extracted, 2026-12-20) or a copy of the configuration before that change (schematic), and for the wide fingers `signoff/arrow_taper.toml` itself (2026-12-21). The schematic sparam and noise times include the trim search that these testbenches run first.

| Testbench | Schematic (s) | Extracted, 40 µm hv and 8 µm lv fingers (s) | Extracted, 80 µm hv and up to 32 µm lv fingers (s) | Extracted, 320 µm hv and up to 128 µm lv fingers (s) |
|---|---|---|---|---|
| sparam | 46 | 236 (without the trim search) | 118 | see below |
| noise | 12 | | 48 | |
| cm_stability | 66 | | 155 | |
| calibration (both VDDD values) | 662 | over 1,050 for one value, stopped | 1,094 | |
| whole | 336 | | 745 | |

With 80 µm fingers (156 hv and 57 lv devices) the extracted core made the transient testbenches 1.7 to 2.2 times slower than the schematic and the small-signal ones 2.4 to 4 times. On the wide fingers only sparam has been run (2026-12-21, with itl1=500 and itl2=200 in the deck options). Its trim search ended at code 15 as before and the trim search with words 0 to 5 took about a minute of wall time, but ngspice found no operating point for words 6, 11, 12 and 14, each of which spent minutes in gmin and source stepping. The run took 1,075 s of user time and measured no row, so it gives no CPU figure that compares with the others. In the CI sign-off of commit 8d70503 (2026-12-21), with the solver settings of the bias and RF notes, a converged sparam run took 176 to 421 s, calibration 466 s, whole 886 s and cm_stability 205 s on average, while eight simulations shared the eight cores (README, Testbenches and CPU time).

## Verification

`signoff run signoff/rf_core.toml` checks the cell alone: DRC in the PDK's KLayout deck, LVS after parallel devices are merged and the shorted dummies dropped, a capacitance-only extraction and one row, tail_split. Its testbench `benches/core_dc.sp` switches the quad fully to the p side, so c2_p carries the main tail and c2_n the steering tail, and the row holds 144 · (I(c2_p) − I(c2_n)) / (I(c2_p) + I(c2_n)) within 0.5 unit of 10 + 2 · code at codes 5 and 63. The planted fault `tests/faults/uncrossed_steering.patch` draws the p-side steering devices to c2_p, and LVS must catch it.

Results of `signoff run signoff/rf_core.toml -j 2` on commit bd1fecc (SIGNOFF PASS, 178 s of user time). The rf_core instance of `benches/core_dc.sp` does not yet list the ports that the references and diodes brought (vb1, vb3, rep_tail, ref_drain, level), so the run used a copy of the testbench, not committed, with those five ports on ground. The five devices then carry no current and the row measures the DAC alone, as before. `benches/core_dc.sp` now ties the diodes' ports to ground and holds the replica, reference and level drains at 0.5 V, and `signoff run signoff/rf_core.toml -j 2` on commit 8440b2a ended SIGNOFF PASS (DRC, LVS, extraction, tail_split and the layout fault).

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 70 devices and 32 ports match |
| pex | 6,436 fF of wiring |
| tail_split | −0.270 unit at worst (slow_cold), −0.083 at best, every corner |
| fault uncrossed_steering | caught by lvs |

The layout adds these wire capacitances to the signal path (`signoff extract signoff/rf_core.toml rf_core`, layout of commit c71e10e), against the layout before the redraw for current density:

| Nets | Total (fF) | p to n coupling (fF) | Before (fF) |
|---|---|---|---|
| b1_p, b1_n | 6.4, 7.5 | 1.2 | 5.6, 6.4 |
| c1_p, c1_n | 9.3, 9.7 | 2.1 | 5.8, 6.2 |
| b2_p, b2_n | 34.0, 36.4 | 7.2 | 30.0, 32.7 |
| c2_p, c2_n | 32.1, 32.1 | 6.0 | 22.7, 22.8 |
| b3_p, b3_n | 5.6, 5.6 | 0.8 | 4.7, 4.9 |
| c3_p, c3_n | 9.2, 8.9 | 1.5 | 5.0, 5.3 |

The sparam testbench on the extracted core (`signoff sim signoff/arrow_taper.toml sparam --corner CORNER --samples 0 -j 1`), against the CI sign-off C6 of commit 35e40e5:

| Run | Layout | S21 (dB) | Gain range (dB) | RMS phase (°) | S11 (dB) | S22 (dB) | K | µ | Lowest DAC drain (V) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, C6 | before the redraw | 25.8 | 17.1 | 1.81 | −10.1 | −16.4 | 11,800 | 1.18 | 0.545 | |
| tt, commit 2ee0264 | first redraw, wide Metal3 tracks | 19.3 | 17.4 | 1.65 | −9.5 | −9.0 | 23,900 | 1.18 | 0.545 | 45 |
| tt, commit c71e10e | as drawn now | 23.5 | 17.2 | 1.70 | −9.0 | −12.7 | 14,000 | 1.18 | 0.545 | 104 |
| slow_hot, C6 | before the redraw | 13.8 | 17.4 | 1.82 | −8.8 | −13.3 | 13,200 | 1.18 | 0.469 | |
| slow_hot, commit c71e10e | as drawn now | 11.7 | 17.4 | 1.68 | −8.1 | −10.7 | 15,400 | 1.18 | 0.469 | 1,136 |
| slow_cold, C6 | before the redraw | 24.1 | 17.6 | 1.85 | −11.3 | −16.7 | 3,520 | 1.18 | 0.378 | |
| slow_cold, commit 300ada9 | as drawn now | 22.0 | 17.7 | 1.74 | −10.1 | −13.1 | 3,710 | 1.18 | 0.378 | 400 |
| fast_cold, C6 | before the redraw | 36.7 | 16.8 | 1.88 | −9.9 | −17.3 | 2,540 | 1.18 | 0.610 | |
| fast_cold, commit 300ada9 | as drawn now | 34.0 | 16.9 | 1.74 | −8.6 | −13.1 | 3,880 | 1.18 | 0.610 | 35 |

The runs of commit c71e10e were made before `circuits/arrow_taper.spice` connects the core's new ports, so they used that file with the five new ports of the core on ground, not committed. The replica, reference, level copy and base diodes of the core then carry no current, and the bias blocks keep their own copies, so these runs show the redrawn signal path at the bias of C6. Commit 300ada9 draws the same cell as c71e10e. Every row is still met, but the redraw costs 2.1 to 2.7 dB of S21, S11 rises by 0.7 to 1.3 dB and S22 by 2.6 to 4.2 dB, and S11 at slow_hot is 1.1 dB inside its limit of −7 dB. Most of the added capacitance is to vss (b1 4.3 and 5.7 fF, c1 6.1 and 6.4 fF, c2 13.7 fF, c3 6.9 fF), and which of the new vss metals near the tracks (the TopMetal1 emitter straps, the emitter risers, the wider collector stubs) takes most of it has not been measured. A trial layout with the c2 tracks at 1.2 µm, which ports at the middle of the tracks would allow, extracted 26.7 fF on c2 against 32.1 fF (extraction only, the trial was not kept, because the strap table cannot yet express the current of half a track whose devices differ by tail). With the ports connected, the two input diodes and the 430 pH input secondary (`signoff sim signoff/arrow_taper.toml sparam --corner CORNER --samples 0 -j 1` on commit 15c3644), tt gave S21 23.74 dB, S11 −10.70 dB, S22 −12.73 dB and 1.69° of RMS phase, and slow_hot 12.00 dB, −9.32 dB, −10.68 dB and 1.67°. The README's results table holds the figures of the CI run on the final drawing.

The extracted netlist keeps the seven Nx = 2 devices of each gain-stage position and the three Nx = 1 devices of each input side as separate npn13G2 instances, so each keeps its own mismatch draw. Their instance names are lost. Inner nets are renamed from x1.n to x1_n, so the sparam testbench probes `v(xdut.xcore.xdac_d0)` and so on, and it no longer runs with `--schematic`.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found eight extra hv devices | the dummy units had their gates on the shared vbn strap, so they were not shorted devices | separate gate straps on the dummies, tied to their source strip |
| Metal2 spacing and Via2 errors in the bus region | the switch source tracks ran on Metal2 through the DAC's own Metal2 tracks | Metal4 from the group bus to each switch |
| Points in the middle of the 40 µm rows were 21.6 µm from the nearest tap | tap rails only above and below each row | tap columns between groups of cells |
| Extracted sparam 4.8 times and calibration more than 3 times slower than the schematic | 511 MOS fingers (40 µm hv, 8 µm lv) | one 80 µm finger per unit and lv fingers of up to 32 µm, 213 MOS devices |
| Extracted whole testbench still 2.2 times slower than the schematic (745 against 336 s) | 213 MOS devices | 320 µm hv fingers for four units and lv fingers of up to 128 µm, 70 MOS devices |
| Extracted S21 at tt 13 dB below the schematic (16.0 against 29.0 dB) and S11 at −6.2 dB | 28 to 29 fF between the p and n tracks of the gain stage, 0.4 µm apart over two rows of 120 µm | the quad rows face each other and share one pair of collector tracks, p and n tracks 1.7 to 1.9 µm apart, base tracks 0.3 µm wide (25.7 dB and −10.2 dB) |
| tail_main shorted to tail_steer | drain tracks of both switch columns at one height where they cross between the tail buses | the two columns place their tracks at other heights |
| Lowest switches left off their group nets | the group buses stopped at the lowest DAC track | buses run down to the bottom of the switch columns |
| Tail over 16 times the replica moved from +0.26% to −1.0% (40 µm fingers) and −2.9% (80 µm fingers) in the replica testbench at tt, and the trim factor needed rose by 3.1% | the hv model's current per width depends on finger width, and the replica (cal_sense) and the vbn reference (trim_mirror) kept 10 µm fingers | the replica as two 317.88 µm fingers and one 79.47 µm finger and the reference as three 320 µm fingers, now drawn in the DAC rows |
| tail_split moved from −0.105 to −0.277 unit, and the DAC tail fell about 2.4% against the replica and the vbn reference | the hv model gives a 320 µm finger 2.0 to 2.8% less current per width than an 80 µm finger | the same finger widths for the replica and the reference as for the DAC |
| Output collectors of 0.5 µm Metal3 at 5.8 mA, two Via1 and two Via2 cuts a collector stub, quad collector and tail tracks of 0.5 µm at about 4 mA, a tail line of 1 µm Metal4 at 7.8 mA, the vss spine of 2 µm at over 18 mA, and the DAC's source returns on four Metal2 tracks of 1.2 by 120 µm at up to 1.9 mA each into one end of the row | the straps were drawn for capacitance and never compared with the kit's current density limits, which neither the capacitance-only extraction nor signoff checks | every strap sized for its current, vss brought out on TopMetal1 from the row centres and the DAC centre, and the strap table with the current_density row |
| The first redraw for current density cost 6.5 dB of S21 at tt (19.3 against 25.8 dB) and moved S22 from −16.4 to −9.0 dB | collector tracks of 2.4 to 4.4 µm and quad tail tracks of 2.4 µm on Metal3 over the collector and base stubs, which raised c2 from 23 to 56 fF (26 fF of it to tail_main) and c3 from 5 to 15 fF | quad tails on TopMetal1 with the main tail over the emitters, quad collector tracks on Metal5 between the rows, output ports on pads above each device so that the output tracks carry no DC current, input tracks of 1.4 µm with the port at the row centre (c2 32 fF, c3 9 fF) |
| LVS found the replica's two wide fingers on nets of their own | the wide row drew drain tracks only for the groups of its finger list, and the replica's centre cell is not in it | drain tracks for every group of the row, the centre cell's included |
| The input diodes' Metal3 track read 1.32 of its limit at fast_cold once the ports were connected | it was drawn for one diode and carries both diodes' 2.1 mA from the port | diode tracks of 1.2 µm, 0.88 |
| The DAC's centre-fed source tracks of 2 µm dropped about 1.9 mV to their ends at 105 °C, by hand from the drawn widths, with the replica and the vbn reference near the centre | a parabolic drop, which a common centroid does not cancel, sets the references about 1.2 mV below the units' mean, about 1% of tail that the capacitance-only extraction cannot show | source tracks of 8 µm, under 0.5 mV to the ends |
