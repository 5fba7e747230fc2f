arrow_taper calibration with vcc held at the monitor's trip, then raised to the corner supply
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/whole_harness.spice

vrf_src rf_s 0 dc 0

* gain word held at the highest gain
vgain3 gain3 0 {vddd}
vgain2 gain2 0 {vddd}
vgain1 gain1 0 {vddd}
vgain0 gain0 0 {vddd}

* vcc follows v(target): up to v_start with vddd, then 30 mV/us until bias_ready rises, held there
* through the wait and the search, and raised at 0.3 V/us to the corner supply once cal_done rises
* a millisecond ramp is too long to simulate, and this puts the search just above each run's own trip
.param v_start = 1.15
.param slow_rate = 30k
.param rise_rate = 300k
.param t_settle = 2u
* the stop leaves vcc 2 us at the corner supply before the read for a monitor that trips as high
* as 1.3 V, the top of its range
.param t_stop = 13u
.csparam t_stop = {t_stop}
.csparam t_settle = {t_settle}
.csparam rise_rate = {rise_rate}
.csparam vdd_value = {vdd}
.csparam iref_target = {iref_target}
.csparam level = {vddd / 2}
ctarget target 0 1n
.ic v(target) = 0
btarget 0 target i = {1n} * (v(target) < {v_start} ? {v_start / t_ramp}
+ : (v(bias_ready) < {vddd / 2} ? {slow_rate}
+ : (v(cal_done) > {vddd / 2} && v(target) < {vdd} ? {rise_rate} : 0)))
bdrive vcc_offset 0 v = v(target) - v(vcc_ramp)

.control
set num_threads = 1
save v(target) v(bias_ready) v(cal_done) v(cal_error) i(vvga_meter) i(viref_meter) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the figures are settled averages and the search's decisions, which come out the same at
* reltol 1e-3 as at the project's 1e-4 in half the steps; the tone benches keep 1e-4
option klu reltol=1e-3
* steps of up to 10 ns between the clock edges
tran 2n $&t_stop 0 10n

let window = t_stop - 300n
let final = t_stop - 10n

* supply at the trip, at the end of the search and at the end
meas tran t_ready when v(bias_ready)=$&level rise=1
meas tran trip_v find v(target) at=$&t_ready
meas tran t_done when v(cal_done)=$&level rise=1
meas tran search_v find v(target) at=$&t_done
meas tran final_v find v(target) at=$&final
let t_top = t_done + (vdd_value - search_v) / rise_rate

* tail against 16 times the reference that flowed, both averaged once settled
meas tran tail_avg avg i(vvga_meter) from=$&window to=$&t_stop
meas tran iref_avg avg i(viref_meter) from=$&window to=$&t_stop
let tail = tail_avg
let reference = iref_avg

meas tran b4 find v(trim4) at=$&final
meas tran b3 find v(trim3) at=$&final
meas tran b2 find v(trim2) at=$&final
meas tran b1 find v(trim1) at=$&final
meas tran b0 find v(trim0) at=$&final
meas tran done find v(cal_done) at=$&final
meas tran error find v(cal_error) at=$&final
let code = 16 * (b4 gt level) + 8 * (b3 gt level) + 4 * (b2 gt level) + 2 * (b1 gt level) + (b0 gt level)
echo "trip $&trip_v V, search ended at $&search_v V, end $&final_v V, code $&code, done $&done, error $&error, tail $&tail A"

* the figure stands only for a calibration that ended in range and a supply that had time to settle
let settled = (t_top + t_settle) lt window
let in_range = (done gt level) and (error lt level)
let at_supply = abs(final_v - vdd_value) lt 1m
let flowing = reference gt 0.1 * iref_target
if settled and in_range and at_supply and flowing
  let tail_error_pct = abs(tail / (16 * reference) - 1) * 100
  echo "search_vcc_v = $&search_v"
  echo "tail_error_pct = $&tail_error_pct"
else
  echo "slow ramp: calibration not done, ended at a range end, no reference, or vcc not settled at the corner supply, no figure"
end
.endc
.end
