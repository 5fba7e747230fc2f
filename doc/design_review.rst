Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the
specification. Each finding below gives the failing case, its severity, the fix taken and the test or
run that covers it. A finding whose test has not run yet is marked open, with the reason. Each figure
names its run and whether it comes from the schematic or the extracted core.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - At slow_cold a current source above the gain-stage bases pushes the tail nodes below the DAC's
       saturation voltage.
     - blocker
     - vb2 is fed from vcc_vga through a 2 µm by 1 µm rppd in the top that carries only base current.
       Each gain-stage position is seven Nx=2 devices, at most 0.28 mA per emitter unit.
     - Rows dac_headroom (bench sparam, every word) and dac_headroom_calibration (bench replica, every
       code), at least 0.26 V (the unit's 0.21 V saturation voltage at slow_hot and 50 mV), at every corner.
   * - DR-2
     - A diode PMOS stacked on a diode npn does not fit in 1.3 V at −40 °C.
     - major
     - bias_core puts the PMOS diode over the degenerated device and drives the diode npn from the mirror
       output. Its start-up senses the mirror current, because at −40 °C a few nA already lift the base.
     - Row bias_startup (bench startup, fast and slow supply ramps) at every corner.
   * - DR-3
     - Five bits over 0.80 to 1.25 and a sign-only SAR leave up to one code of error.
     - major
     - Trim range 0.82 to 1.22 (A = 63.6, B = 77.56), and a replica half a code small (second review,
       case 3). The core's temperature coefficient was later flattened with an rhigh against the rsil,
       because the fast_hot crossing needed a trim factor of 0.789, below the range.
     - Bench calibration prints the final code and the tail error at every corner and at VDDD 1.08 and
       1.32 V (row tail_calibration).
   * - DR-4
     - The replica drain sat near VDDD while the DAC drains sit near the tail nodes.
     - major
     - The replica passes through an on-state switch copy and an npn on vb2. The reference passes through a
       matched npn, so both sense resistors carry alpha times an emitter current. Sense resistors on
       vcc_bias, DAC sources at L = 2 µm, the vbn reference under a cascode at the DAC drain voltage.
     - Rows replica_tracking (bench calibration) and replica_tracking_block (bench replica), ±0.5%
       against the design ratio. Bench calibration also prints the raw tail over 16 times the replica,
       minus one, which contains the intended 0.66%.
   * - DR-5
     - Ordinary device sizes give a 3σ calibration error beyond the budget.
     - major
     - Comparator inputs of 40 µm² each, sense rppd of 112 µm² each, replica of 1430 µm².
     - Row tail_calibration_mismatch (8 seeds) and row comparator_offset (comparator alone, 8 seeds,
       ±2.7 mV, which is 0.9% of the 0.3 V drop).
   * - DR-6
     - Sixteen states 1 dB apart span 15 dB, not 16.
     - major
     - The ROM places the words on a 16/15 dB grid and rounds word 0 down to code 5, so the range on paper
       is 16.65 dB.
     - tests/test_gain_rom.py checks the printed table (at least 15.7 dB and rising codes). Row gain_range
       at every corner.
   * - DR-7
     - Capacitor and HBT corners moving together never exercised CN against Ccb.
     - major
     - CN is 0.88 of Ccb, the interstage and output primaries carry rppd loading, and the locked corners
       cross the capacitor and HBT corners.
     - Row stability at every corner. The aligned crossing is run outside CI and recorded in the
       crossings page.
   * - DR-8
     - VCC at 1.3 V with VDDD at 1.32 V, and the fast-hot crossing, were not exercised.
     - major
     - Every base sees a low DC impedance (stage_bias diodes at about 30 Ω, vb2 through 2 µm by 1 µm of
       rppd).
     - Row tail_calibration at both VDDD values. The fast_hot crossing is run outside CI and recorded in
       the crossings page.
   * - DR-9
     - Calibration that starts on reset alone takes code 31 on a late VCC and code 0 on a missing iref.
     - major
     - A wait after reset release, a hold at code 31 until the replica reads above the reference, and one
       repeat of a result of 0 or 31 before cal_error. The wait counts only while the supply monitor
       reports bias_ready (second review, case 1), and it was shortened from 32 to 8 clocks (CR-10 to
       CR-12).
     - The logic bench (row logic_bench) runs the late supply, the open iref and the range ends. Bench
       calibration at tt with VCC delayed 5 µs after reset release and with iref open, run once and
       listed under Recorded runs.
   * - DR-10
     - Comparator and logic on one edge read the StrongARM's reset level.
     - major
     - An SR latch after the StrongARM, evaluation on the rising edge and sampling on the falling edge.
     - The logic bench's comparator model drives X while the clock is low. Bench calibration at tt ends
       at the code that the untrimmed current predicts (listed under Recorded runs).
   * - DR-11
     - About 60 pF on vbn settles too slowly for one clock a decision.
     - minor
     - The vbn reference runs at 680 µA. Every SAR step first waited two clocks, and since the trim mirror's
       PMOS mirror was lengthened for supply sensitivity (CR-2) it waits three (see CR-7 to CR-9), so the comparator
       evaluates 300 ns after each trim change.
     - The logic bench's comparator model gives X when trim changed less than 280 ns before it evaluates.
       Bench calibration prints vbn's distance from its settled value at each strobe, in codes, row
       vbn_strobe_settling (at most 0.1 code) at every corner and VDDD.
   * - DR-12
     - The noise source resistor sits at the corner temperature.
     - minor
     - The source resistor is noiseless and the noise figure adds 4kT₀R at 290 K. ngspice 45 reads a
       resistor's instance temperature 27 °C high, so an instance temperature cannot be used.
     - tests/test_rf_figures.py runs a matched 6 dB pad at −40, 27 and 105 °C and checks
       10·log10(1 + (L − 1)·T/290 K) within 0.1 dB.
   * - DR-13
     - S21 at slow_hot and 64 GHz was not budgeted.
     - major
     - Tanks centred at 61 to 62 GHz at tt and stage currents of about 6.9 and 11.6 mA in the common-emitter
       stages.
     - Row s21_max at every corner on the extracted core (13.8 dB at slow_hot in the CI sign-off of
       commit 94cf53f, 17.1 dB on the schematic before the core was drawn).
   * - DR-14
     - The CPU budget counted one whole-circuit transient of sixteen.
     - minor
     - The 60 GHz tone runs only in two windows of 72 periods. Elsewhere the time step follows the clock
       edges.
     - Each bench's CPU time is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - Reset released early in a slow VCC ramp lets the search run on a bias that gives about 82% of its
       current, and a dead VCC can leave the comparator latch in a random state.
     - major
     - The comparator latch is cleared to "below" by rst_n and holds when no input can discharge. A supply
       monitor raises bias_ready at 1.21 to 1.24 V, and the logic waits 8 clocks of bias_ready before it
       starts (32 before CR-10). With the first bias chain the currents rose 1.3 to 2.4% per 100 mV above
       the trip, so on a 1 ms ramp the tail ended 1.4 to 8.3% high. The bias chain was made less
       sensitive to the supply (CR-2).
     - Row monitor_supply_margin (trip below 1.3 V) at every corner. The logic bench runs bias_ready low,
       late, glitching and falling in the search. Row tail_calibration_slow_ramp at every corner, met
       within 0.43 to 0.85% on the extracted core in the CI sign-off of commit 94cf53f.
   * - SR-2
     - Rows that bind the extracted core could be signed off on the schematic.
     - major
     - rf_core is drawn (layout/rf_core.py) and has its own configuration of kind analog with DRC, LVS and
       the tail_split row. The models configuration lists rf_core with its layout, so every RF and
       whole-circuit bench simulates the extracted netlist.
     - Rows s21_max, phase_rms, s11 and s22 at every corner on the extracted core, and signoff/rf_core.toml
       (DRC clean, LVS match) in every CI run.
   * - SR-3
     - A replica 0.66% large adds to the SAR's truncation instead of cancelling it.
     - major
     - The replica is 0.66% small (fingers of 9.934 µm against 10 µm), and cal_sense states the SAR's rule
       beside it: a bit is cleared when the replica reads above the reference.
     - Rows tail_calibration and tail_calibration_mismatch. Bench calibration prints the raw ratio and the
       ratio against the design value.
   * - SR-4
     - Common-mode oscillation of the neutralized stages is invisible to Rollett K.
     - major
     - Each center-tap bypass is 1 pF of cap_cmim in series with a 20 Ω rppd.
     - Bench cm_stability steps the supply with a 2 ps edge and compares the late with the early peak
       slew of each stage's common-mode voltage, row common_mode_ringing (at most 0.1) at every corner.

Recorded runs
-------------

The runs that the review asked for outside the sign-off rows were made once each on the schematic, with
``signoff sim signoff/arrow_taper.toml calibration --corner tt --samples 0`` and the parameter named
below (``--at``), on 2026-12-20, with the bias, calibration and logic blocks of this revision. The normal
start-up figures equal those of the CI run of commit b2b4268 to three digits.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 12 24

   * - Case
     - VDDD (V)
     - Code
     - cal_done, cal_error
     - Tail error (%)
     - Note
   * - Normal start-up (DR-10)
     - 1.08, 1.32
     - 15, 15
     - 1, 0
     - 0.08, 0.50
     - the untrimmed tail needs a trim factor of 1.015, which is code 15
   * - VCC delayed 5 µs after reset release, ``vcc_delay=6.2u`` (DR-9, SR-1)
     - 1.08, 1.32
     - 15, 15
     - 1, 0
     - 0.08, 0.50
     - before the supply monitor gated the wait, the same case ended at codes 24 and 28 with errors of
       16.4 and 22.3% and no cal_error
   * - iref open, ``iref_on=0`` (DR-9)
     - 1.08, 1.32
     - 0, 0
     - 1, 1
     - 18.9, 18.4
     - cal_error flags the part. The calibration bench of today prints no tail error here, and the
       case was run again on the 8-clock wait (review of the word-change transient, case 2.3)

Review of the corner and mismatch changes
-----------------------------------------

The changes for the calibrated corners, the HBT matching, the slow supply ramp, the gain word during the
search and the drawn core were reviewed before they were built, from the specification and the changed
plan alone. The review worked its cases with short block runs (replica and supply_monitor benches, an
operating-point search over VCC, a DAC split into one device a finger).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-1
     - A slow-ramp bench that holds VCC at 1.25 V is not the worst case. At fast_cold the monitor trips at
       1.206 V, the search there ends at code 6 against code 3 at 1.5 V, and the tail ends 4.5% high.
     - blocker
     - The slow-ramp bench raises VCC slowly until bias_ready rises, holds it there through the wait and the
       search, and only then raises it to the corner supply, so every run searches at its own trip.
     - Row tail_calibration_slow_ramp (bench slow_ramp) at every corner. The bench fails the earlier bias
       chain at fast_cold (code 6, 4.38%), as recorded in the bias notes.
   * - CR-2
     - A supply sensitivity of 0.7% per 100 mV does not close 4% with the other calibration errors, and the
       main term is the DAC drains, which follow VCC while the vbn reference drain did not.
     - major
     - The vbn reference cascode gate sits one matched Vgs above a copy of the DAC drain level, the PMOS
       mirrors are longer (l = 8 µm in the core, 4 µm in the trim mirror), and an rppd from VCC into the
       trim sum cancels most of the remaining rise.
     - Row tail_supply_sensitivity (bench replica, tail change per 100 mV from 1.2 to 1.5 V at a fixed trim,
       within ±0.45%) at every corner. The slow-ramp run over 8 samples at tt and fast_cold (``make
       slow-ramp-mismatch``, bias notes) ended within 1.51%.
   * - CR-3
     - The trim range does not hold the corners plus three sigma of a 2.9% core, and eight samples with two
       codes of margin do not show it.
     - major
     - Q1 is 32 instances of Nx = 1 and Q2 32 of Nx = 8, which brings the computed sigma of the core current to about 1.2%.
     - Rows trim_range_sigma (three sigma of the code needed, at slow_hot and fast_cold) and trim_range_trip
       (the same at the monitor's lowest sampled trip, 1.18 V, at slow_cold and slow_hot), and
       trim_range_mismatch (every sample two codes inside the range). The margin left is small (pending
       rows name it where it is missed).
   * - CR-4
     - A bounded top-code hold that ends in DONE locks a good die into cal_error on a slow ramp.
     - major
     - When the bound runs out, cal_done and cal_error rise at trim 31, but the logic stays armed and a later
       read of the replica above the reference clears both and runs a normal search.
     - Logic bench scenarios: a supply and a reference that come up after the bound (search and end with
       cal_error low), and none at all (trim 31, cal_done and cal_error high). Row logic_bench.
   * - CR-5
     - An extracted DAC with one device a 10 µm finger makes each calibration run about three times longer.
     - major
     - One 80 µm finger a unit source and switch fingers of up to 32 µm, 213 MOS devices in the extracted
       core. The replica and the vbn reference follow the same finger width.
     - The CPU time of every bench on the extracted core is recorded in the README.
   * - CR-6
     - An operating-point search in the RF benches could end at a range end without notice, and a slow ramp
       ends two or three codes away from it.
     - minor
     - The search prints trim_at_end, and the RF path notes give the slow-ramp spread.
     - Row trim_at_end (bench sparam) at every corner.

The changes to the gain word, the DAC's fixed parts, stability and the figures that need a finished
calibration were checked by the review and showed no fault.

The bias chain that answered CR-2 left vbn 0.29 code (tt) and 0.55 code (slow_hot) from its settled value
200 ns after a trim change, against the 0.1 code of row vbn_strobe_settling, because the trim mirror's PMOS
gate node now carries four times the gate area. Two resizings of that mirror were tried first: l = 2 µm
settled in time but raised the tail's supply sensitivity to 0.67% per 100 mV at slow_cold, and half the
width at l = 4 µm still left 0.20 code at slow_hot. A third settling clock for each SAR step was
reviewed in the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-7
     - With four clocks a step, the repeated search and the run after a bias_ready rise are longer than the
       notes stated.
     - minor
     - A normal calibration ends 60 clocks after the rising edge of rst_n, 80 with the repeated search, and
       57 to 58 clocks after a late bias_ready rise.
     - Logic bench, exact run lengths (row logic_bench).
   * - CR-8
     - The slow-ramp bench's fixed stop time no longer leaves the supply 2 µs to settle for a sample whose
       monitor trips at 1.237 V, so it would print no figure.
     - major
     - The slow-ramp bench stops at 13.2 µs.
     - Row tail_calibration_slow_ramp.
   * - CR-9
     - A logic bench that accepts a decision 200 ns after a trim change passes a design that uses the
       second clock's comparator read.
     - minor
     - The bench's comparator model gives X for a decision less than 280 ns after a trim change, and a
       mutation test reverts the RTL to two settling clocks.
     - Row logic_bench and tests/test_logic.py.

Corner and mismatch cases
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The RF benches ran at trim 14 at every corner, about 14% under the calibrated bias at slow_hot and 16%
       over it at fast_cold.
     - major
     - Each static RF bench first runs the SAR's rule as five operating points on the sense nodes, with the
       code at 0 as during calibration, prints trim_code and runs at that code.
     - Benches sparam, noise, compression and cm_stability print trim_code at every corner and sample. Row
       trim_at_end.
   * - 2
     - Single HBT instances set the bias core's ratio, the monitor's trip and the stage_bias mirrors, with
       about 10% sigma each.
     - major
     - Bias core 32 + 32 instances, monitor stack and copy 16 each, Widlar 8 against 8, stage_bias references
       and copies 4 each, resistors re-centred.
     - Rows monitor_supply_margin_mismatch (8 samples at slow_hot and slow_cold), trim_range_mismatch,
       trim_range_sigma and trim_range_trip.
   * - 3
     - At the top of the trim range the SAR waited in its hold for ever with cal_done and cal_error low.
     - major
     - The hold reports a range end after 64 clocks and stays armed (CR-4).
     - Logic bench, row logic_bench.
   * - 4
     - On a millisecond VCC ramp the search ran at the monitor's trip, and the tail then rose up to about 4.1%.
     - major
     - Lower supply sensitivity of the bias chain (CR-2).
     - Row tail_calibration_slow_ramp at every corner, row tail_supply_sensitivity.
   * - 5
     - A gain word change one clock before a decision kicked vbn on that decision and moved the final code.
     - major
     - The DAC code holds 0 until the calibration has finished.
     - Bench calibration with ``--at gain_toggle=1`` ends at the same code and tail as without it (logic
       notes). Logic bench scenarios with word changes during the search.
   * - 6
     - The fixed DAC parts swapped switches at each toggle of bit 5, so 4.3 mA could break before make.
     - major
     - Each fixed part passes through one switch held on from vddd.
     - Bench whole prints tail_dip_pct, the largest dip of the tail at the 16 word changes. The dip that
       remained came from the bit switch pairs, which are now driven make before break, and row tail_dip
       holds it (review of the word-change transient, case 1).
   * - 7
     - Rollett K of about 6000 with S12 near −113 dB tested only the sign of its numerator.
     - major
     - The Edwards–Sinsky µ is computed on the same data, and cm_stability adds an antiphase base kick.
     - Rows stability_mu and differential_ringing at every corner. One run with the VCC pins joined through an
       on-chip rail (RF path notes).
   * - 8
     - whole.sp and calibration.sp printed range_db and tail_error_pct after a failed calibration.
     - major
     - The figures are printed only when cal_done is high and cal_error low.
     - The open-iref runs of the calibration bench report the rows as not measured (bias notes, run on
       the 8-clock wait).
   * - 9
     - The fast and hot crossing at low supply was not run, and the supply monitor bench stalled at fast_hot.
     - major
     - A fast_hot_low crossing (ff, bcs, 1.3 V, VDDD 1.08 V, 105 °C) was added. The monitor's new release
       and its bench settings let the fast_hot run finish.
     - Crossings page, fast_hot_low and fast_hot sections.
   * - 10
     - Stale text in the flow constraints, the README, the supply monitor notes, cal_sense and the pending
       list.
     - minor
     - The comparator input delay is 40 ns against a decision of up to 34 ns at slow_hot, and each text was
       corrected.
     - Flow bench (rows flow_setup and flow_hold).

A shorter wait before the search
--------------------------------

The whole-circuit transients (calibration, whole and slow_ramp) took three quarters of the CI time, and
the 32-clock wait after bias_ready was about 40% of their simulated time. The bias core settles within
0.48 µs of the supply ramp, vbn within 0.3 µs of a trim step, and the hold at code 31 still stops a dead
bias before any decision, so the wait was cut to 8 clocks. The change was reviewed from the specification
and the changed plan by reading and hand calculation, with no simulation, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-10
     - A reference current that reaches its value between the hold's read at code 31 and the end of the
       search (1.4 to 3.4 µs after the reset release with the short wait) is calibrated against while it
       is still low. The result is too low by up to 9 codes and ends without cal_error.
     - major
     - No change to the logic. With either wait, a reference that comes up after the hold's read gives a
       wrong code, and the long wait only moved that window 2.4 µs later. The reference must be present
       when rst_n rises, which the integration notes state. A missing reference still ends in cal_error,
       and one that comes up after the hold has expired gets a normal search.
     - Logic bench cases for an open reference and for a reference that comes up after the expired hold
       (row logic_bench). The calibration bench's open-reference run was made again on the 8-clock wait
       at slow_cold and fast_cold (review of the word-change transient, case 2.3).
   * - CR-11
     - Read windows moved 2.4 µs earlier would read the slow-ramp bench's tail before VCC is raised.
     - minor
     - None needed for the windows. The slow-ramp bench raises VCC when cal_done rises, not at a fixed time,
       and prints its figure only when VCC has been at the corner supply for 2 µs before the read. Its stop
       time first moved from 13.2 to 10.8 µs, which kept the margin that CR-8 left for a monitor tripping at
       1.237 V, but a mismatch sample at tt that trips at 1.293 V then gave no figure. The stop is now
       13 µs, which leaves 0.5 µs for a trip at 1.3 V, the top of the monitor's range, at fast_cold. Whole
       reads the gain words from 5.2 µs and checks cal_done there.
     - Row tail_calibration_slow_ramp at every corner.
   * - CR-12
     - The repeated search takes five steps of four clocks, so the figure of 51 clocks in the changed plan
       is wrong.
     - minor
     - A normal calibration ends 36 clocks after the rising edge of rst_n, and 56 with the repeated search.
     - Logic bench, exact run lengths (row logic_bench).

Review of the word-change transient, the figures and the benches
-----------------------------------------------------------------

A reading of the drawn-core landing (netlists, testbenches and records) with extra runs found the cases
below. The make-before-break drive changes no block, calibration sequence or bias chain, so it was
built without a separate review of the plan. Each case names the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Every gain-word change dipped the tail by 25.6 to 29.2% (32.7% from code 63 to 5) and kicked vbn
       by 12 to 31 mV for about 50 ns. The switch sources sit at 0.38 to 0.61 V, so a switch conducts only
       in the top fifth of its gate swing, and the buffer and inverter edges crossed at VDDD/2, where both
       switches of a bit were off.
     - major
     - One make-before-break driver a bit (cross-coupled NANDs of kit cells, each gate released through an
       RC delay only once its partner has risen to 97% of VDDD or more) and a series rppd on every switch
       gate, because fast gate edges couple the gate charge into the tail node (DAC switch drive notes).
     - Row tail_dip (bench whole, at most 5%, every corner), and figure vbn_recovery_ns of the same bench
       (the time until vbn is back within 0.1 code), recorded in the DAC switch drive notes.
   * - 2.1
     - A calibration that ended while the logic still held code 31 printed replica_tracking_pct and
       vbn_strobe_codes and met both rows, and the bench stopped before the bounded hold could expire.
     - major
     - Both figures are printed only when cal_done is high and cal_error low. The transient halts at cal_done
       and stops 850 ns after it, with a limit of 12 µs for an expired hold.
     - Bench calibration with ``--at iref_on=2`` ends at code 31 with cal_done and cal_error high at
       9.6 µs and prints no figure (bias notes), tests/test_calibration_figures.py.
   * - 2.2
     - tail_error_pct was taken against 16 times the nominal 0.5 mA, so a part that tracks a scaled
       reference within 0.4% read 10%.
     - major
     - The tail error is taken against 16 times the measured reference in the calibration and slow-ramp
       benches.
     - Bench calibration with ``--at iref_on=1.1`` reads 0.38% (bias notes). Figures at the nominal
       reference unchanged to every printed digit.
   * - 2.3
     - The open-reference case and a whole run whose calibration does not finish had not been run on the
       8-clock wait.
     - minor
     - None needed.
     - Bench calibration with ``--at iref_on=0`` at slow_cold and fast_cold, both VDDD values: code 0, cal_done
       and cal_error high, no tail error, replica or strobe figure, rows tail_calibration, replica_tracking and
       vbn_strobe_settling not measured (bias notes). Bench whole with ``--at iref_on=0`` at tt: no range_db,
       and rows function, function_typical, power and tail_dip not measured (DAC switch drive notes).
   * - 3.1
     - The static benches' trim search decided on sense voltages that it never checked, so a NaN point
       could clear a bit silently.
     - major
     - A point whose sense voltages are missing or beyond 10 V prints an error and stops the attempt, which
       the driver treats as a failed point.
     - tests/test_static_bench.py (the trim search in real ngspice on a small stand-in circuit, with missing
       and out-of-range sense voltages).
   * - 3.2
     - The static driver retried a missing include file with every solver setting and then reported a point
       that failed with all four.
     - minor
     - Only analyses that did not converge are retried. A missing file, an unknown subcircuit, model or
       parameter, an ignored netlist line or an exit with no failed analysis ends the run at once with
       ngspice's own message.
     - tests/test_static_bench.py, a stand-in ngspice case for each kind of fatal error.
   * - 3.3
     - The crossings ran sparam as a plain deck with older options (word 13 failed at aligned_slow), and
       sparam echoed a word as written after its analysis had failed.
     - minor
     - The crossings run the static benches through the same driver and options, and no static deck reports
       progress after a failed analysis.
     - Crossings page, every static bench converged at the four crossings and every row met.
   * - 3.4
     - With the core's ground lifted 6 mV at slow_hot the trim search's second point had failed with every
       solver setting.
     - minor
     - No second solution was found. A sweep of the lift from 0 to 8 mV carries the point smoothly, and the
       point converges in a fresh process. At aligned_slow the same point fails on the path of the gmin
       steps and converges with gminfactor=10, which the driver now tries first among its cold settings.
     - Operating-point attempts page. The same sweep shows the tail falling 0.83% a millivolt of
       core ground offset, which the replica does not see, a silicon fault that the next layout revision
       answers.
   * - 3.5
     - The joined-rail run shunted the rail at an ideal source and ran on an older circuit.
     - minor
     - Each VCC pin is fed through its bond wire and pad (0.5 nH, 0.2 Ω, 50 fF) with the on-chip
       decoupling (``make joined-rail``).
     - RF path notes: K at least 2525, µ 1.182, common-mode ringing 0.034 to 0.090 (0.090 at slow_hot, against
       0.1 for the row without bond wires) and differential ringing at most 2.2e-7 on the extracted core.
   * - 3.6
     - The supply monitor's release and hysteresis were measured nowhere.
     - minor
     - A falling ramp with ``--at falling=1`` prints monitor_release_v and monitor_hysteresis_mv. It is kept
       out of the rows of the trip, because one slow_hot sample stalls at the release. The release
       (1.126 to 1.177 V) lies below 1.18 V, where row trim_range_trip checks the trim range, so a dip into
       that gap during the search, below the specification's supply range, does not restart the calibration.
     - Supply monitor notes: hysteresis 74.0 to 87.8 mV at the four corners on a 50 µs ramp, about 50 mV
       static. No row, because the ramp's lag alone gives about 30 mV.
   * - 4
     - CI took 22 to 56 minutes and 146 to 345 CPU minutes, over 150 minutes on a 2-core machine.
     - major
     - Seeded operating points without rebuilds in the static benches, band-only sparam mismatch samples,
       code-end points only in the sampled replica runs, a coarser step on the slow startup ramp and in the
       calibration phase of the whole bench, and a switch driver of 10 MOS a bit instead of 26. Looser
       transient tolerances in the calibration, whole and comparator benches were tried and not taken,
       because they moved a figure or stalled a run (bias, comparator and DAC switch drive notes).
     - README, testbench CPU time, and the page of CI sign-off runs.
   * - 5
     - Stale text in this page and the README.
     - minor
     - Corrected.
     - This page and the README.

References on the core's grounds
--------------------------------

A layout review of the drawn core found straps over the kit's electromigration limits and ground returns
that lift the core against the bias blocks. With the core's ground 6 mV above the bias blocks' ground the
calibrated tail fell 6.2% at tt and 5.3% at slow_hot, because the replica (cal_sense) and the vbn
reference (trim_mirror) sat outside the core. The change moves every device whose gate-to-source or
base-to-emitter voltage copies one in the core into rf_core: the replica's source units and switch copy,
the vbn reference's 12 units and its 3-unit level copy into the DAC array, and each stage's base diode
onto its pair's emitter ground. rf_core gains the ports vb1, vb3, rep_tail, ref_drain and level. It was
reviewed before it was built, from the specification and the changed plan alone, by hand calculation
with no simulation. The review put the tail's error from a ±10 mV offset at about 10% before the change
and under 0.1% after it, and the stage currents' at −32% to +47% before and under 0.3% after.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Row or run
   * - G-1
     - The DAC's source tracks are fed from the centre, so their drop is parabolic and a common centroid
       does not cancel it. At today's 10 Ω a track, a replica near the centre sits 1.35 mV below the DAC's
       mean, −1.4% of tail at tt.
     - major
     - Source tracks drawn to drop under 0.5 mV from feed to end, and the replica and reference units
       placed over the array (tail_dac.spice states the rule beside the devices).
     - Source tracks of 8 µm Metal2 (1.2 µm before the redraw and 2 µm in its first cut), whose end drop at 105 °C is about 0.46 mV by hand from the drawn widths (62.5 µm from the centre riser, 1.06 mA a half track). Not simulated, because the extraction holds no resistance.
   * - G-2
     - A row at 4% through a five-step search can pass a residual sensitivity of 0.3%/mV, and its reading
       jumps by a code near a decision boundary.
     - minor
     - The ground-offset testbench also prints the stage currents' change against zero offset.
     - ground_offset prints input_pair_change_pct and output_pair_change_pct. With each point a transient, tt gave 0.39% of tail and −0.25% and +0.30% of the stage currents, slow_hot 0.26%, −0.21% and −0.23% (commit 965f329, 2 µm source tracks). slow_cold and fast_cold were run once outside the row with the earlier operating-point deck, 0.64% and 0.81%, where slow_cold's search ended one code higher at +10 mV.
   * - G-3
     - A base diode tapped downstream on its pair's emitter track sees the pair's return, −3.9% of pair
       current a square of Metal2 at 10 mA.
     - major
     - Each diode joins its pair's emitter strap on the symmetry axis through a strap of its own
       (input_stage.spice and output_stage.spice state it).
     - The diodes sit at the centre of their row, each emitter rising to the TopMetal1 emitter strap through its own via stack (layout notes). Covered by the stage-current figures of G-2.
   * - G-4
     - Three input diodes at the pair's density would take the power to about 47.6 mW against 48 mW.
     - major
     - The diode count is chosen against a power run of the moved core.
     - Two input diodes (1 mA each). whole at tt on commit dd33498 gave 45.87 mW against 48 mW.
   * - G-5
     - At slow_cold and +10 mV the stage_bias PMOS outputs lose 25 to 38 mV of headroom.
     - minor
     - A run at slow_cold with the offset.
     - The slow_cold run of G-2 showed no loss beyond the one-code step.
   * - G-6
     - The extraction is capacitance only, so the offset testbench cannot see a drop inside the core, and
       its offset is an ideal source.
     - minor
     - The offset stands for the integrator's ground grid and is a testbench stimulus. Drops inside the
       core are held by the widths that the current-density check reads from the drawing.
     - Current-density check.
   * - G-7
     - A replica port left open makes the search end at code 31 and raises the power about 20%.
     - minor
     - LVS checks the new ports. The search already raises cal_error at code 0 or 31.
     - rf_core LVS, calibration testbench.
   * - G-8
     - A core vss exit sized for electromigration alone can be 1 Ω, 30 mV at 30 mA.
     - minor
     - The exit is sized for at most 0.1 Ω (rf_core.spice states it).
     - The vss label is fed by TopMetal1 straps of 3 and 4 µm (layout notes). A figure for the exit's resistance was not computed.
   * - G-9
     - The same parabolic drop puts the binary groups 0.5 to 1 mV off the fixed main units, 0.3 to 0.6 dB
       at the lowest gain.
     - minor
     - As G-1.
     - Stretch row gain_step_rms, with the model.

Cases of the silicon review
---------------------------

A review of the drawn core as silicon found three classes of failure that pass every simulated row,
because the extraction is capacitance only and signoff checks no current density.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Row or run
   * - S-1
     - Straps over the kit's electromigration limits for 105 °C (SG13G2 Process Specification,
       section 2.15): output collectors of 0.5 µm Metal3 at 5.8 mA, two Via1 and two Via2 cuts a
       collector stub, quad tracks of 0.5 µm at about 4 mA, a 2 µm vss spine at over 18 mA.
     - major
     - Every strap, via array and contact row redrawn for its DC current, and the layout script writes
       a table of the straps it draws, with widths and cut counts measured on the finished drawing.
     - Row current_density (testbench current_density at slow_hot and fast_cold, the worst strap named
       in its log), 0.857 and 0.878 in C7, on the input diodes' track.
   * - S-2
     - The replica and the vbn reference sat on the bias blocks' ground and the base diodes outside the
       core, so a core ground 6 mV high left the calibrated tail 6.2% low at tt and the stage currents
       about 4% low a millivolt.
     - major
     - The references and base diodes moved into rf_core on its own source and emitter returns, which
       are fed from the row centres (review G-1 to G-9 above).
     - Row ground_offset at tt and slow_hot, with the stage currents' change printed beside it: 0.39% and
       0.26% of tail, and at most 0.30% of stage current, in C7.
   * - S-3
     - S11 at slow_hot was −8.8 dB against −7 dB, with one Nx = 1 base diode setting the input stage
       current and the mismatch samples at tt alone.
     - major
     - Two base diodes, and the input balun's secondary retuned from 460 to 430 pH, which centres the
       match between slow_hot (highest at 64 GHz) and fast_cold (highest at 57 GHz). The stage current
       moved S11 by about 0.04 dB a percent, not 0.3 dB, so no resistive loss was added (RF path
       notes).
     - Row s11_mismatch (testbench input_match, 8 samples at slow_hot and fast_cold), worst −8.82 and
       −8.78 dB in C7. On the redrawn
       core the match sits lower again, and a secondary of about 410 pH would centre it (RF path
       notes). That retune has not been run.
