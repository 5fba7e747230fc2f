# Supply monitor

`supply_monitor` raises `ready` once VCC is high enough for the bias blocks to run, so the start-up calibration does not begin on a supply that is still rising. It compares a current that grows with VCC against a reference current that is nearly independent of VCC and temperature.

The VCC current flows through a 112 kΩ rppd into an npn13G2 diode, so it equals (VCC − Vbe)/R_a. An npn copy of it feeds a PMOS mirror that pulls the comparison node up. The reference is a Widlar sink fed with 8 µA from the core current (a diode against eight times its area, with a 13.2 kΩ rppd emitter resistor). Its drop is VT·ln(8·8 µA/5 µA), which rises with temperature and offsets the fall of Vbe, so the trip sits near the bandgap voltage. Both resistors are rppd, so their corner cancels. The sink needs no start-up of its own because the core current feeds it.

The kit draws every npn13G2 instance's emitter area with a 10% sigma whatever its Nx, so a 1:1 copy made of two single devices spreads by 14%, which moved the trip by about 60 mV. The stack diode and its copy are therefore 16 Nx = 1 devices each, the Widlar diode and sink are 8 × Nx = 1 against 8 × Nx = 8, and the PMOS mirrors have 16 times the former area at the same W/L (9.6/4 µm). Self-heating is turned off on these npn groups, where it is below 0.01 K at their currents, because the shared thermal nodes stalled the transient. The 16-device stack conducts from about 0.68 V at −40 C, about 70 mV earlier than a single device.

While `ready` is high, a PMOS leg of 1/16 of the pull-up adds current, which gives about 40 mV of hysteresis. At low VCC the core and the Widlar feed are not up yet while the stack already carries a fraction of a µA. A hold device therefore clamps the node low until two npn copies of a Widlar diode unit pull its gate down, that is, until the sink itself can hold the node. Two inverters on VCC square the node up, and a sg13g2_buf_1 on VDDD drives `ready`.

## Ports

| Port | Function |
|---|---|
| vcc | supply being watched (vcc_bias in the top) |
| vddd | logic supply, powers the output buffer |
| vss | ground |
| ready | VDDD-level output, high when VCC is above the trip |
| iptat | the iptat net between bias_core and trim_mirror (gate of the trim mirror's input diode) |

The monitor draws 27 to 40 µA from VCC and loads iptat with gate capacitance only.

## Results

Schematic, testbench `supply_monitor` (VCC ramped from 0 to the corner supply over 50 µs, VDDD up throughout, code 63, every bias block and its load on the same VCC, trim 31 at that commit), commit f01aee4, `signoff sim signoff/arrow_taper.toml supply_monitor --corner tt,slow_cold,slow_hot,fast_cold --samples 8 -j 2` on 2026-12-21.

| Corner | Trip (V) | Supply margin (mV) | Bias-ready margin (mV) | Monitor current (µA) | Trip over 8 samples (V) | Trip sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 1.222 | 78 | −110 | 36.9 | 1.186 to 1.247 | 18.8 |
| slow_cold | 1.220 | 80 | −38 | 29.0 | 1.193 to 1.239 | 14.5 |
| slow_hot | 1.218 | 82 | −11 | 33.5 | 1.174 to 1.249 | 22.7 |
| fast_cold | 1.216 | 84 | −225 | 41.7 | 1.189 to 1.237 | 15.0 |

The trip now moves only 6 mV over the corners (1.205 to 1.237 V before). Row monitor_supply_margin_mismatch holds the eight samples at slow_hot and slow_cold, whose lowest supply margin is 51 mV (slow_hot, sample 2). With single devices one sigma of the copy alone moved the trip by about 58 mV.

The bias-ready margin is the trip voltage minus the lowest VCC from which every bias current (core, both stage references, tail, replica drop and stage_bias supply) stays within 1% of its value at the corner supply. It stays negative, because stage_bias still rises with VCC, but the tail itself now moves by at most 0.3%/100 mV (bias notes). A calibration made at the trip of a slow ramp is covered by the slow_ramp testbench and its row (bias notes).

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| A replica of the stage_bias branch with an rppd offset tripped at 1.18 V and released at 0.94 V | the npn in saturation loses its current slowly, so 12% of current hysteresis spanned 245 mV | VCC to current through a resistor, whose current moves 1% per 5 mV |
| A trip of 1.41 V instead of 1.22 V | a pull-down of 1 µA (lv NMOS, 0.5/40 µm, gate on VDDD) added to the 5 µA reference | hold gated by the core current, off once the core runs |
| `ready` pulsed for 30 ns at VCC = 0.63 V | the hold let go at 1/40 of the core current, before the Widlar sink could hold the node | hold released at a quarter of the core current |
| Time step too small in the bias core's Q1 at slow_hot | HBT self-heating with a 20 ns step ceiling on the slow ramp | 40 ns step ceiling |
| One sigma of the stack copy moved the trip by 58 mV against 63 to 95 mV of supply margin | single npn instances, 10% area sigma each | 16 devices a side, Widlar 8 against 8, PMOS mirrors at 16 times the area, trip sigma now 15 to 23 mV |
| `ready` rose for a few hundred ns at 0.72 V at slow_cold with the 16-device stack | the stack now conducts from about 0.68 V, and the hold let go when the core started, before the Widlar feed was up | hold released by copies of the Widlar diode instead of the core current |
| Trip 35 mV higher after the split (1.25 to 1.26 V) | the 16-device stack runs at 1/16 of the density, 70 mV lower Vbe, with R_a unchanged in proportion | R_a from 195 to 212 squares, trips 1.216 to 1.222 V |
| Time step too small at the trip in 1 to 3 of 16 mismatch samples, in the core's Q1 or the Widlar diode | the transient with many parallel npn instances at the monitor's switching edge | self-heating off on the multi-device groups, up to 100 newton iterations a time point and a 1 Tohm shunt on every node in the testbench |

## Testbench in CI

The testbench holds trim at 16, as the logic does until bias_ready rises. It ramps VCC up only and holds it, so it measures the trip, the supply margin and the bias-ready margin on the rising ramp and no release. The falling ramp stopped the transient at the release in the monitor's or the core's npn with self-heating, at slow_hot and fast_cold, once the gain stage was split into smaller devices. The hysteresis of 33 to 50 mV was measured with that earlier testbench. The ramp runs at reltol 1e-3, with up to 100 newton iterations a time point and `rshunt=1e12`, because with ten iterations a point some mismatch samples stopped at the trip.
