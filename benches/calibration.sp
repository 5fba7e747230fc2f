arrow_taper start-up calibration at one supply corner
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/whole_harness.spice

vrf_src rf_s 0 dc 0

* gain word held at the highest gain, or with gain_toggle = 1 switched between words 15
* and 0 every 150 ns from the reset release to t_toggle_stop, through the whole search
.param gain_toggle = 0
.param t_toggle_stop = 5.6u
.param toggles = {floor((t_toggle_stop - t_reset) / 300n)}
.csparam gain_toggle = {gain_toggle}
vgain_word gain_s 0 pulse({vddd} {vddd * (1 - gain_toggle)} {t_reset + 75n} 1n 1n 149n 300n {toggles})
rgain3 gain_s gain3 50
rgain2 gain_s gain2 50
rgain1 gain_s gain1 50
rgain0 gain_s gain0 50

* the run stops 850 ns after the clock edge that raises cal_done, which is 5.6 us for a normal
* calibration, and the tail is read over the last 300 ns; the limit leaves room for the top-code
* hold to expire (64 clocks) after a late supply
.param t_limit = {12u + vcc_delay}
.param read_delay = 850n
.param read_length = 300n
.csparam t_limit = {t_limit}
.csparam read_delay = {read_delay}
.csparam read_length = {read_length}
.csparam iref_target = {iref_target}
* iref_on is swept with --at for the open-reference case, and signoff asks that the deck name it
.csparam reference_on = {iref_on}
.csparam level = {vddd / 2}

.control
set num_threads = 1
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(cal_error) v(xdut.sense_rep) v(xdut.sense_ref)
+ v(vcc_bias) i(vvga_meter) i(viref_meter) v(xdut.vbn) v(clk)
* the figures are settled averages and the search's decisions, which come out the same at
* reltol 1e-3 as at the project's 1e-4 in half the steps; the tone benches keep 1e-4
option klu reltol=1e-3
* ngspice 45 crashed on an echo to a file while the transient was halted, so the logic
* threshold for the strobe script is written before the run
echo "$&level" > calibration_level.txt

* steps of up to 10 ns between the clock edges, halted once cal_done rises
stop when v(cal_done) > $&level
tran 1n $&t_limit 0 10n
delete all
let t_halt = time[length(time) - 1]
let t_stop = t_halt
if t_halt lt t_limit - 1n
  * the stop falls on a corner of the clock source, so a time point lands on it
  let edge = floor((t_halt - 50n) / 100n) * 100n + 50n
  let t_stop = edge + read_delay
  if t_stop gt t_limit
    let t_stop = t_limit
  end
  let t_read = t_stop - 1p
  stop when time > $&t_read
  resume
  delete all
end

* waveforms for the vbn settling at each strobe
wrdata calibration_wave.txt v(clk) v(xdut.vbn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(cal_error)
let window = t_stop - read_length
let final = t_stop - 10n

* tail and reference, averaged once settled
meas tran tail_avg avg i(vvga_meter) from=$&window to=$&t_stop
meas tran iref_avg avg i(viref_meter) from=$&window to=$&t_stop
let tail = tail_avg
let reference = iref_avg

* replica as the sense pair sees it
let sense_rep_drop = v(vcc_bias) - v(xdut.sense_rep)
let sense_ref_drop = v(vcc_bias) - v(xdut.sense_ref)
meas tran drop_rep avg sense_rep_drop from=$&window to=$&t_stop
meas tran drop_ref avg sense_ref_drop from=$&window to=$&t_stop

* the logic holds trim at 16 in reset; a vvp that failed to load leaves every output at 0,
* and this measure then fails and voids the run
meas tran logic_alive when v(trim4)=$&level rise=1

* final trim code and flags
meas tran b4 find v(trim4) at=$&final
meas tran b3 find v(trim3) at=$&final
meas tran b2 find v(trim2) at=$&final
meas tran b1 find v(trim1) at=$&final
meas tran b0 find v(trim0) at=$&final
meas tran done find v(cal_done) at=$&final
meas tran error find v(cal_error) at=$&final
let code = 16 * (b4 gt level) + 8 * (b3 gt level) + 4 * (b2 gt level) + 2 * (b1 gt level) + (b0 gt level)
let cal_done = (done gt level) * (logic_alive gt 0)
let cal_error = error gt level

* the figures stand only on a calibration that ended in range, against the reference that flowed
if cal_done * (1 - cal_error) * (reference gt 0.1 * iref_target) * (drop_ref gt 10m) gt 0
  let tail_error_pct = abs(tail / (16 * reference) - 1) * 100
  let replica = reference * drop_rep / drop_ref
  let tail_over_replica_pct = (tail / (16 * replica) - 1) * 100
  * tracking against the design ratio, because the replica is drawn 715.2/720 of 9 units on purpose
  let replica_tracking_pct = (tail * (715.2 / 720) / (16 * replica) - 1) * 100
  echo "tail_error_pct = $&tail_error_pct"
  echo "tail_over_replica_pct = $&tail_over_replica_pct"
  echo "replica_tracking_pct = $&replica_tracking_pct"
else
  echo "calibration: not finished in range (cal_done $&cal_done, cal_error $&cal_error) or no reference, so no figures"
end
echo "code = $&code"
echo "cal_done = $&cal_done"
echo "cal_error = $&cal_error"
echo "tail_ma = $&tail"
let t_end = time[length(time) - 1]
echo "reference $&reference A, read until $&t_stop s, stopped at $&t_end s"
.endc
.end
