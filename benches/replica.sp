replica tracking of the tail dac, one vbn, gain stage as load
.include $ROOT/circuits/bias_core.spice
.include $ROOT/circuits/trim_mirror.spice
.include $ROOT/circuits/tail_dac.spice
.include $ROOT/circuits/cal_sense.spice
.include $ROOT/circuits/vga_stage.spice

.param code = 63
.param trim_word = 14
.param iref_target = 0.5m
.param vcc_level = {vdd}
* the sampled trim-range rows run with trim_only = 1, which skips the tracking and supply points
.param trim_only = 0
.csparam trim_only = {trim_only}
.csparam iref_target = {iref_target}
* the replica is made 0.66% small on purpose; tracking is judged against that design ratio
.param replica_shortfall = 0.0066
.csparam replica_shortfall = {replica_shortfall}
.func bit(value, k) {floor(value / 2 ** k) - 2 * floor(value / 2 ** (k + 1))}

* supplies
vvga_src vcc_vga 0 {vcc_level}
* the bias supply ramps up in a short transient for every point, because a cold operating point
* of the multi-device core failed or found a wrong state in some mismatch samples
vbias_src vcc_bias 0 pwl(0 0 1u {vcc_level})
vddd_src vddd 0 {vddd}

* code and trim as static levels through 50 ohm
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

* bias chain
xcore iptat vcc_bias 0 bias_core
xtrim iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1 iref3 vcc_bias vddd 0 trim_mirror
* stage_bias stand-in: its two reference diodes
xq_iref1 iref1 iref1 0 0 npn13G2 Nx=1
xq_iref3 iref3 iref3 0 0 npn13G2 Nx=1

* gain stage at dc, bases on vb2 as in the top
xrvb2 vcc_vga vb2 0 rppd w=2u l=1u
xstage vb2 vb2 vcc_vga vcc_vga tail_main tail_steer 0 vga_stage
xdac tail_main tail_steer code5 code4 code3 code2 code1 code0
+ code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn rep_tail ref_drain level vddd 0 tail_dac
* vbn wire estimate
cw_vbn vbn 0 40f

* replica and reference
xsense rep_tail vb2 iref sense_rep sense_ref vcc_bias 0 cal_sense
* bench reference sink with about 50 mV of compliance
bref iref 0 i = {iref_target} * (1 - exp(-max(v(iref), 0) / 0.01))

.control
set num_threads = 1
save i(vvga_src) v(vcc_bias) v(sense_rep) v(sense_ref) v(vbn) v(xdac.rep_drain) v(xdac.main_d) v(xdac.steer_d)
+ v(xdac.d0) v(xdac.d1) v(xdac.d2) v(xdac.d3) v(xdac.d4) v(xdac.d5)
let worst_ratio = 0
let worst_tracking = 0
let drain_min = 10
let tail_low = 0
let tail_high = 0
let tail_120 = 0
let tail_150 = 0
let trim_code_needed = 0
let trim_factor_needed = 0
let tail_supply_pct = 0
let ok = 1

if trim_only eq 0
  foreach word 63 0
    alterparam code = $word
    reset
    tran 10n 4u
    let end = length(time) - 1
    let tail = -i(vvga_src)[end]
    let drop_rep = v(vcc_bias)[end] - v(sense_rep)[end]
    let drop_ref = v(vcc_bias)[end] - v(sense_ref)[end]
    if tail < 1m
      let ok = 0
    end
    if drop_ref < 0.1
      let ok = 0
    end
    let replica = iref_target * drop_rep / drop_ref
    let ratio = (tail / (16 * replica) - 1) * 100
    let tracking = (tail * (1 - replica_shortfall) / (16 * replica) - 1) * 100
    let lowest = v(xdac.main_d)[end]
    foreach node xdac.d0 xdac.d1 xdac.d2 xdac.d3 xdac.d4 xdac.d5 xdac.steer_d
      if v($node)[end] < lowest
        let lowest = v($node)[end]
      end
    end
    let replica_drain = v(xdac.rep_drain)[end]
    let vbn_level = v(vbn)[end]
    echo "code $word: tail $&tail replica $&replica ratio $&ratio tracking $&tracking lowest drain $&lowest replica drain $&replica_drain vbn $&vbn_level"
    if abs(ratio) > abs(worst_ratio)
      let worst_ratio = ratio
    end
    if abs(tracking) > abs(worst_tracking)
      let worst_tracking = tracking
    end
    if lowest < drain_min
      let drain_min = lowest
    end
  end
end

* trim code that brings the tail to 16 times iref, between the tails at both ends of the range
alterparam code = 63
alterparam trim_word = 0
reset
tran 10n 4u
let end = length(time) - 1
let tail_low = -i(vvga_src)[end]
alterparam trim_word = 31
reset
tran 10n 4u
let end = length(time) - 1
let tail_high = -i(vvga_src)[end]
if tail_high - tail_low < 1m
  let ok = 0
end
let trim_code_needed = 31 * (16 * iref_target - tail_low) / (tail_high - tail_low)
let trim_factor_needed = (63.6 + trim_code_needed) / 77.56
echo "tail at trim 0 $&tail_low, at trim 31 $&tail_high"

* tail against vcc at trim 14, from 1.2 to 1.5 V
if trim_only eq 0
  alterparam trim_word = 14
  alterparam vcc_level = 1.2
  reset
  tran 10n 4u
  let end = length(time) - 1
  let tail_120 = -i(vvga_src)[end]
  alterparam vcc_level = 1.5
  reset
  tran 10n 4u
  let end = length(time) - 1
  let tail_150 = -i(vvga_src)[end]
  let tail_supply_pct = (tail_150 / tail_120 - 1) * 100 / 3
end

if ok
  echo "trim_code_needed = $&trim_code_needed"
  echo "trim_factor_needed = $&trim_factor_needed"
  if trim_only eq 0
    echo "tail_supply_pct = $&tail_supply_pct"
    echo "tail_over_replica_pct = $&worst_ratio"
    echo "replica_tracking_pct = $&worst_tracking"
    echo "dac_drain_min_v = $&drain_min"
  end
else
  echo "replica bench: a point gave no tail or no reference drop, no figures"
end
.endc
.end
