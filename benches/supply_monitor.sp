supply monitor against the bias blocks on one slow vcc ramp
.include $ROOT/circuits/vga_stage.spice
.include $ROOT/circuits/input_stage.spice
.include $ROOT/circuits/output_stage.spice
.include $ROOT/circuits/tail_dac.spice

.param trim_word = 16
.param code = 63
.param t_start = 10u
.param t_ramp = 50u
.param t_hold = 10u
* with falling = 1 (a row's at) vcc then falls at the same rate to v_low, for the release; the rows
* of the rising trip run without the fall, which stalled the transient in one mismatch sample
.param falling = 0
.param v_low = 1.0
.param t_fall = {t_ramp * (vdd - v_low) / vdd}
.param t_low = 2u
.param iref_target = 0.5m
.csparam falling = {falling}
.csparam t_start = {t_start}
.csparam t_top = {t_start + t_ramp}
.csparam t_high_end = {t_start + t_ramp + t_hold}
.csparam t_bottom = {t_start + t_ramp + t_hold + t_fall}
.csparam t_stop = {t_start + t_ramp + t_hold + falling * (t_fall + t_low)}
.csparam level = {vddd / 2}
.csparam vdd_value = {vdd}
.func bit(value, k) {floor(value / 2 ** k) - 2 * floor(value / 2 ** (k + 1))}

* vcc ramps up with vddd already up and holds
* the fall ends at 1 V, under every release, because the npn with self-heating stalls near zero current
vcc_src vcc_s 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vdd} {t_start + t_ramp + t_hold} {vdd}
+ {t_start + t_ramp + t_hold + t_fall} {v_low})
rcc_supply vcc_s vcc 0.05
vcore_meter vcc vcc_core 0
vstage_meter vcc vcc_stage 0
vmonitor_meter vcc vcc_monitor 0
vddd_src vddd_s 0 {vddd}
rddd vddd_s vddd 0.1

* trim at 16, which the logic holds until bias_ready rises, and the highest gain code
vtrim4 trim4_s 0 {vddd * bit(trim_word, 4)}
vtrim3 trim3_s 0 {vddd * bit(trim_word, 3)}
vtrim2 trim2_s 0 {vddd * bit(trim_word, 2)}
vtrim1 trim1_s 0 {vddd * bit(trim_word, 1)}
vtrim0 trim0_s 0 {vddd * bit(trim_word, 0)}
rtrim4 trim4_s trim4 50
rtrim3 trim3_s trim3 50
rtrim2 trim2_s trim2 50
rtrim1 trim1_s trim1 50
rtrim0 trim0_s trim0 50
vcode5 code5_s 0 {vddd * bit(code, 5)}
vcode4 code4_s 0 {vddd * bit(code, 4)}
vcode3 code3_s 0 {vddd * bit(code, 3)}
vcode2 code2_s 0 {vddd * bit(code, 2)}
vcode1 code1_s 0 {vddd * bit(code, 1)}
vcode0 code0_s 0 {vddd * bit(code, 0)}
vcode_n5 code_n5_s 0 {vddd * (1 - bit(code, 5))}
vcode_n4 code_n4_s 0 {vddd * (1 - bit(code, 4))}
vcode_n3 code_n3_s 0 {vddd * (1 - bit(code, 3))}
vcode_n2 code_n2_s 0 {vddd * (1 - bit(code, 2))}
vcode_n1 code_n1_s 0 {vddd * (1 - bit(code, 1))}
vcode_n0 code_n0_s 0 {vddd * (1 - bit(code, 0))}
rcode5 code5_s code5 50
rcode4 code4_s code4 50
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50
rcode_n5 code_n5_s code_n5 50
rcode_n4 code_n4_s code_n4 50
rcode_n3 code_n3_s code_n3 50
rcode_n2 code_n2_s code_n2 50
rcode_n1 code_n1_s code_n1 50
rcode_n0 code_n0_s code_n0 50

* bias chain with meters on each product
xcore iptat_core vcc_core 0 bias_core
viptat_meter iptat_core iptat 0
xtrim iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1_trim iref3_trim vcc vddd 0 trim_mirror
viref1_meter iref1_trim iref1 0
viref3_meter iref3_trim iref3 0
xstage_bias iref1 iref3 vb1 vb3 vcc_stage 0 stage_bias

* loads: input and output stages on vb1 and vb3, gain stage on the dac
xinput vb1 vb1 vcc vcc vb1 0 input_stage
xoutput vb3 vb3 vcc vcc vb3 0 output_stage
xrvb2 vcc vb2 0 rppd w=2u l=1u
xgain vb2 vb2 vcc vcc tail_main_stage tail_steer_stage 0 vga_stage
vmain_meter tail_main_stage tail_main 0
vsteer_meter tail_steer_stage tail_steer 0
xdac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn rep_tail ref_drain level vddd 0 tail_dac
xsense rep_tail vb2 iref sense_rep sense_ref vcc 0 cal_sense
cw_vbn vbn 0 40f

* bench reference sink with about 50 mV of compliance
bref iref 0 i = {iref_target} * (1 - exp(-max(v(iref), 0) / 0.01))

xmonitor vcc_monitor vddd 0 ready iptat supply_monitor
cw_ready ready 0 5f

.control
set num_threads = 1
save v(vcc) v(ready) v(sense_rep) i(viptat_meter) i(viref1_meter) i(viref3_meter) i(vmain_meter) i(vsteer_meter)
+ i(vstage_meter) i(vmonitor_meter)
* the core's npn stalled the transient with a time step too small near the trip, at slow_hot with
* reltol 1e-4 and in mismatch samples at both slow corners with ten newton iterations a time point,
* so this slow ramp runs at reltol 1e-3 with up to 100 iterations a point and a 1 Tohm shunt on every node
option reltol=1e-3 itl4=100 rshunt=1e12
tran 10n $&t_stop 0 40n

let core = i(viptat_meter)
let iref1 = i(viref1_meter)
let iref3 = i(viref3_meter)
let tail = i(vmain_meter) + i(vsteer_meter)
let replica_drop = v(vcc) - v(sense_rep)
let stage = i(vstage_meter)
let up = (time gt t_start) and (time lt t_top)
let rise_part = time le t_high_end
let down = (time gt t_high_end) and (time lt t_bottom)

* ready edges, counted over each ramp
let high = v(ready) gt level
let n = length(high)
let rising = high[1,n-1] and not high[0,n-2]
let dropping = high[0,n-2] and not high[1,n-1]
* a mean times a length is not an exact count in floating point, so each count is rounded
let rises_up = floor(mean(rising * up[1,n-1]) * (n - 1) + 0.5)
let rises_all = floor(mean(rising * rise_part[1,n-1]) * (n - 1) + 0.5)
let rises_down = floor(mean(rising * (1 - rise_part[1,n-1])) * (n - 1) + 0.5)
let falls_up = floor(mean(dropping * rise_part[1,n-1]) * (n - 1) + 0.5)
let falls_down = floor(mean(dropping * down[1,n-1]) * (n - 1) + 0.5)
let falls_all = floor(mean(dropping) * (n - 1) + 0.5)
let t_begin = t_start - 1u
meas tran ready_at_zero find v(ready) at=$&t_begin
meas tran t_trip when v(ready)=$&level rise=1
meas tran trip_v find v(vcc) at=$&t_trip

* lowest vcc from which every bias current stays within 1% of its value at full vcc
let ready_v = 0
let worst_name = 0
foreach name core iref1 iref3 tail replica_drop stage
  meas tran full find $name at=$&t_top
  let deviation = abs($name / full - 1)
  let outside = (deviation gt 0.01) and up
  let highest = vecmax(v(vcc) * outside)
  echo "$name: full $&full, within 1% from $&highest V"
  if highest gt ready_v
    let ready_v = highest
  end
end

meas tran monitor_current avg i(vmonitor_meter) from=$&t_top to=$&t_high_end
echo "monitor supply current $&monitor_current A, ready at vcc 0: $&ready_at_zero V"
echo "ready edges: $&rises_all rising, $&rises_up on the rising ramp"

let valid = (ready_at_zero lt level) and (rises_all eq 1) and (rises_up eq 1)
let valid = valid and (t_trip gt t_start) and (t_trip lt t_top)
if valid
  let bias_ready_margin_mv = (trip_v - ready_v) * 1000
  let supply_margin_mv = (1.3 - trip_v) * 1000
  echo "monitor_trip_v = $&trip_v"
  echo "bias_ready_margin_mv = $&bias_ready_margin_mv"
  echo "supply_margin_mv = $&supply_margin_mv"
else
  echo "supply monitor: ready was high at vcc 0, chattered or rose outside the ramp, no figures"
end

* release on the falling ramp, once the rising trip stands
if falling eq 1
  echo "ready edges after the hold: $&falls_down falling on the falling ramp, $&falls_all in all, $&rises_down rising"
  let released = valid and (falls_up eq 0) and (falls_all eq 1) and (falls_down eq 1) and (rises_down eq 0)
  if released
    meas tran t_release when v(ready)=$&level fall=1
    meas tran release_v find v(vcc) at=$&t_release
    let hysteresis_mv = (trip_v - release_v) * 1000
    echo "monitor_release_v = $&release_v"
    echo "monitor_hysteresis_mv = $&hysteresis_mv"
  else
    echo "supply monitor: no rising trip, or ready fell outside the falling ramp or chattered, no release figures"
  end
end
.endc
.end
