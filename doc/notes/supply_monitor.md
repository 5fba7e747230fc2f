# Supply monitor

`supply_monitor` raises `ready` once VCC is high enough for the bias blocks to run, so the start-up calibration does not begin on a supply that is still rising. It compares a current that grows with VCC against a reference current that is nearly independent of VCC and temperature.

The VCC current flows through a 103 kΩ rppd into an npn13G2 diode, so it equals (VCC − Vbe)/R_a. An npn copy of it feeds a PMOS mirror that pulls the comparison node up. The reference is a Widlar sink fed with 8 µA from the core current (an npn13G2 diode against eight units with a 13.2 kΩ rppd emitter resistor). Its drop is VT·ln(8·8 µA/5 µA), which rises with temperature and offsets the fall of Vbe, so the trip sits near the bandgap voltage. Both resistors are rppd, so their corner cancels. The sink needs no start-up of its own because the core current feeds it.

While `ready` is high, a PMOS leg of 1/16 of the pull-up adds current, which gives about 40 mV of hysteresis. Below about 0.65 V the core does not run yet and the Widlar sink is off, while the VCC stack already carries a fraction of a µA. A hold device therefore clamps the node low until a small copy of the core current pulls its gate down. Two inverters on VCC square the node up, and a sg13g2_buf_1 on VDDD drives `ready`.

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

Schematic, testbench `supply_monitor` (VCC ramped from 0 to the corner supply over 50 µs and back, VDDD up throughout, trim 31, code 63, every bias block and its load on the same VCC).

| Corner | Trip (V) | Release (V) | Supply margin (mV) | Bias-ready margin (mV) | Monitor current (µA) |
|---|---|---|---|---|---|
| tt | 1.223 | 1.178 | 77 | −145 | 35.7 |
| slow_cold | 1.207 | 1.174 | 93 | −72 | 27.2 |
| slow_hot | 1.237 | 1.192 | 63 | −31 | 32.5 |
| fast_cold | 1.205 | 1.155 | 95 | −264 | 40.2 |

The bias-ready margin is the trip voltage minus the lowest VCC from which every bias current (core, both stage references, tail, replica drop and stage_bias supply) stays within 1% of its value at the corner supply. It is negative at every corner. The bias currents do not flatten above a knee but keep rising with VCC, by 0.6 to 0.9%/100 mV for the core, 1.3 to 2.4%/100 mV for the tail and replica and 2.8 to 4.3%/100 mV for stage_bias, measured between 1.3 and 1.5 V. No trip below 1.3 V can meet the 1% condition at tt or fast_cold. The steep part of every bias current (more than 1% per 10 mV) ends at 1.08 to 1.16 V, below the trip at every corner.

Note that a calibration made at the trip voltage on a slow ramp still leaves the tail high by the replica's rise over the rest of the ramp. From the trip to the corner supply the replica rises 4.5% at tt, 3.6% at slow_cold, 1.4% at slow_hot and 8.3% at fast_cold. The monitor removes the 82% case but not this one.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| A replica of the stage_bias branch with an rppd offset tripped at 1.18 V and released at 0.94 V | the npn in saturation loses its current slowly, so 12% of current hysteresis spanned 245 mV | VCC to current through a resistor, whose current moves 1% per 5 mV |
| A trip of 1.41 V instead of 1.22 V | a pull-down of 1 µA (lv NMOS, 0.5/40 µm, gate on VDDD) added to the 5 µA reference | hold gated by the core current, off once the core runs |
| `ready` pulsed for 30 ns at VCC = 0.63 V | the hold let go at 1/40 of the core current, before the Widlar sink could hold the node | hold released at a quarter of the core current |
| Time step too small in the bias core's Q1 at slow_hot | HBT self-heating with a 20 ns step ceiling on the slow ramp | 40 ns step ceiling |

## Testbench in CI

The testbench now ramps VCC up only and holds it. The falling ramp stopped the transient with a time step too small at the release, in the monitor's or the core's npn with self-heating, at slow_hot and fast_cold once the gain stage was split into smaller devices, so the release voltage is no longer printed. The trip, the supply margin and the bias-ready margin come from the rising ramp, which runs at reltol 1e-3. The hysteresis of 33 to 50 mV in the table above was measured with the earlier testbench, which had the falling ramp.
