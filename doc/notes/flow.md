# Logic flow

`arrow_taper_logic` is taken from RTL to a routed and filled GDS by the stock OpenROAD-flow-scripts on ihp-sg13g2. `python3 flow/run_flow.py` runs the whole flow from a clean `build/flow/`, then loads the final database again in separate OpenROAD sessions to count violations and to time it, and prints the three figures of the flow bench. Its timing does not depend on the analog corners, so signoff runs it once as a command bench without corners.

The stock Yosys reader takes the SystemVerilog sources as they are, so slang is not used.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair at both ends of the VDDD range |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | 1.08 V, 125 C |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | 1.32 V, −40 C |
| HOLD_SLACK_MARGIN | 0.2 ns | margin against the sign-off extraction |
| DIE_AREA, CORE_AREA | 140 µm square, core 100 µm square | the power ring needs a 100 µm core, 20 µm inside the die |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty fanout limit of 8 on the clock tree too |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | tracks on the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| USE_FILL | 1 | metal fill |
| OR_SEED | 1 | repeatable detailed routing |

The two Tcl files for MAKE_TRACKS and FASTROUTE_TCL are written into `build/flow/` by the script. The flow uses two cores (NUM_CORES) and TMPDIR=/tmp for the abc step of Yosys.

## Constraints

The clock is 10 MHz (100 ns) on clk. Every timing check carries a derate of 0.95 early and 1.05 late, on cells and nets.

| Port | Constraint |
|---|---|
| gain[3:0] | input delay 1 to 20 ns |
| comp | input delay 0.5 to 40 ns after the rising edge, sampled on the falling edge |
| rst_n | asynchronous, max delay 20 ns to the synchroniser without clock latency, no hold check |
| all outputs | output delay 0 to 20 ns, 10 fF load |
| all inputs | driven by sg13g2_buf_4 |
| clk | uncertainty 0.2 ns for setup, 0.05 ns for hold |

## Figures

| Figure | Source |
|---|---|
| setup_slack_ns | worst of the slow and fast corners, recovery included |
| hold_slack_ns | worst of the slow and fast corners, removal included |
| violations | drt::check_drc markers, nets reported by check_antennas and signal nets without a wire |

Each corner is timed in its own session with one Liberty file. The session extracts the routed database with the flow's OpenRCX rules, scales resistance and capacitance by 1.11 at the slow corner and 0.89 at the fast one, reads the result back as SPEF and propagates the clock. The script exits non-zero if the flow fails or times out, if a result or report is missing, if a figure is missing, repeated, unreadable or infinite, if the timer prints a warning, if the DRC report and the database count different markers, or if the unrouted count disagrees with design_is_routed.

The comparator decides up to 34.1 ns after the rising edge (slow_hot, 0.1 mV of overdrive, from the comparator note), so the comp bound of 40 ns leaves about 6 ns for the latch output buffer and the wire.

## Results

`signoff sim signoff/arrow_taper.toml flow` on 2026-12-20, with the bounded top-code hold and the code held until the calibration has finished (commit c42869a) and the comp bound of 40 ns:

| Figure | Value |
|---|---|
| setup_slack_ns | 9.83 ns (fast, comp to the falling-edge sample flop; 9.88 ns at the slow corner) |
| hold_slack_ns | 0.19 ns (fast, register to register) |
| violations | 0 |
| wall time | 147 s on two cores, 156 s of user CPU |

With the former comp bound of 10 ns, the worst setup slack was 19.64 ns on the rst_n bound at the slow corner, for a design with 35 flip-flops, 121 logic cells, 72 repair buffers (44 of them for hold) and 15 clock cells.

The GDS also passes KLayout's main rule deck of the kit (run_drc.py with --disable_extra_rules). The density rules fail on the block alone (Metal1 to Metal5 between 10% and 22% against a minimum of 35%, and Activ and GatPoly below their minimum), because the flow's metal fill reaches no more on an area this small. The fill of the whole die has to bring these up.

## Problems met

- The platform's own track pitches do not match the cell grid, and pin access took about a minute in each of global and detailed routing on 150 cells. The tracks of 0.48 and 0.42 µm cut the time of the flow steps from 205 s to about 110 s.
- drt::check_drc reported 1015 markers (shorts, min area and spacing on Metal2 and Metal3) when it ran after extraction and a slack query in the same session, on a layout that it found clean in a fresh session and that KLayout found clean. The routing checks now run in their own session before any timing.
- A wrong port name in the SDC gives only a warning (STA-0366) and the slack is still printed, with the constraint dropped. The script fails on any warning in the timing sessions.
- The comp input delay was 10 ns, written for a latch that settles within a few ns, while the comparator with its preamplifier decides up to 34.1 ns after the rising edge at slow_hot. The bound is now 40 ns, and the setup slack of 9.83 ns is on that path.
