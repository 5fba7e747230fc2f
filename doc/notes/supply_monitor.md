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

### Release and hysteresis

With `falling = 1` (`--at falling=1`) the testbench holds VCC for 10 µs after the rising ramp and lowers it at the same rate (the corner supply over 50 µs) to 1.0 V, then holds it for 2 µs. It prints the release (monitor_release_v, VCC where ready falls) and the hysteresis (monitor_hysteresis_mv, trip minus release) only when the rising trip stands and ready falls exactly once, on the falling ramp. The rows of the rising trip run with `falling = 0`, whose transient ends at the end of the hold as before. At the four corners (`--corner tt,slow_cold,slow_hot,fast_cold --samples 0`, testbench of commits 4077ebb and 1177e72) the trip (1.22144, 1.22003, 1.21863 and 1.21657 V), the supply margin (78.562, 79.969, 81.365 and 83.425 mV) and the bias-ready margin are the same to every printed digit before and after. The runs are `signoff sim signoff/arrow_taper.toml supply_monitor --at falling=1` on the schematic, 2026-12-21, with the testbench of commit 1177e72 at the corners (`--corner tt,slow_cold,slow_hot,fast_cold --samples 0`) and the same fall before the `falling` parameter was added for the samples (`--corner slow_hot,slow_cold --samples 8`).

| Corner | Trip (V) | Release (V) | Hysteresis (mV) | Release over 8 samples (V) | Hysteresis over 8 samples (mV) |
|---|---|---|---|---|---|
| tt | 1.2214 | 1.1412 | 80.3 | | |
| slow_cold | 1.2200 | 1.1444 | 75.7 | 1.143 to 1.176 | 73.1 to 79.6 |
| slow_hot | 1.2186 | 1.1309 | 87.8 | 1.126 to 1.177 (7 samples) | 85.0 to 93.5 (7 samples) |
| fast_cold | 1.2166 | 1.1426 | 74.0 | | |

In slow_hot sample 2 the falling ramp stopped at 76.4 µs with a time step too small in the npn of the monitor's Widlar diode (xq_wa_1), at the release. That sample gives no release figure, and a run with the fall in it would lose its rising trip as well, which is why the fall is kept out of the rows of the trip.

The hysteresis is about twice the 40 mV that the 1/16 pull-up leg gives, because the monitor lags the ramp. With both ramps five times slower (250 µs, tt, the same deck run by hand) the trip was 1.2090 V, the release 1.1531 V and the hysteresis 55.9 mV. A lag in proportion to the ramp rate puts the static trip near 1.206 V, the static release near 1.156 V and the static hysteresis near 50 mV, and adds about 15 mV to the trip on the 50 µs ramp, so the supply margin that row monitor_supply_margin judges there is about 15 mV smaller than the static one.

The release lies under 1.18 V, the lowest VCC at which the trim range is checked (row trim_range_trip). A supply that dips to between the release and 1.18 V during the search therefore does not restart the calibration, and the search runs where no row covers the trim range.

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

The testbench holds trim at 16, as the logic does until bias_ready rises. In CI it ramps VCC up and holds it (`falling = 0`), so it measures the trip, the supply margin and the bias-ready margin on the rising ramp. The falling ramp runs only with `falling = 1`, which no row asks for. It stopped the transient at the release in the monitor's or the core's npn with self-heating, at slow_hot and fast_cold, once the gain stage was split into smaller devices. With self-heating now off on the multi-device groups the falling ramp completes at every corner and in 15 of the 16 samples at the slow corners. The sixteenth still stops at the release, in a Widlar diode unit whose self-heating is off (above), so the stall is not only the thermal nodes. The ramp runs at reltol 1e-3, with up to 100 newton iterations a time point and `rshunt=1e12`, because with ten iterations a point some mismatch samples stopped at the trip.
