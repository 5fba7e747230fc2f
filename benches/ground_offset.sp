calibrated tail and stage currents with the core's ground offset from the bias blocks' ground
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/bias_core.spice
.include $ROOT/circuits/trim_mirror.spice
.include $ROOT/circuits/stage_bias.spice
.include $ROOT/circuits/cal_sense.spice

.param iref_target = 0.5m
.csparam level_vddd = {vddd}

* supplies through their board resistance, with meters on the stage rails
vcc_src vcc_s 0 {vdd}
vin_meter vcc_s vcc_in_s 0
vvga_meter vcc_s vcc_vga_s 0
vout_meter vcc_s vcc_out_s 0
rin_supply vcc_in_s vcc_in 0.05
rvga_supply vcc_vga_s vcc_vga 0.05
rout_supply vcc_out_s vcc_out 0.05
rbias_supply vcc_s vcc_bias 0.05
vddd_src vddd_s 0 {vddd}
rddd vddd_s vddd 0.1

* the core's own ground, lifted against the bias blocks' ground (node 0) by the offset under test
vcore_ground core_vss 0 dc 0

* code and trim as static levels through 50 ohm, set by alter in the search
vcode5 code5_s 0 dc 0
vcode4 code4_s 0 dc 0
vcode3 code3_s 0 dc 0
vcode2 code2_s 0 dc 0
vcode1 code1_s 0 dc 0
vcode0 code0_s 0 dc 0
vcode_n5 code_n5_s 0 dc {vddd}
vcode_n4 code_n4_s 0 dc {vddd}
vcode_n3 code_n3_s 0 dc {vddd}
vcode_n2 code_n2_s 0 dc {vddd}
vcode_n1 code_n1_s 0 dc {vddd}
vcode_n0 code_n0_s 0 dc {vddd}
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
vtrim4 trim4_s 0 dc 0
vtrim3 trim3_s 0 dc 0
vtrim2 trim2_s 0 dc 0
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
rtrim4 trim4_s trim4 50
rtrim3 trim3_s trim3 50
rtrim2 trim2_s trim2 50
rtrim1 trim1_s trim1 50
rtrim0 trim0_s trim0 50

* bias and calibration blocks on the bias ground
xcore_bias iptat vcc_bias 0 bias_core
xtrim iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1 iref3 vcc_bias vddd 0 trim_mirror
xstage_bias iref1 iref3 vb1 vb3 vcc_bias 0 stage_bias
xsense rep_tail vb2 iref sense_rep sense_ref vcc_bias 0 cal_sense
xrvb2 vcc_vga vb2 0 rppd w=2u l=1u

* core on its own ground
* the transformer windings are left out, so each pair's bases sit on their bias node and its
* collectors on their supply, as at dc through a few ohms of winding
xdut vb1 vb1 vcc_in vcc_in vb2 vb2 vcc_vga vcc_vga vb3 vb3 vcc_out vcc_out
+ code5 code4 code3 code2 code1 code0 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn vb1 vb3
+ rep_tail ref_drain level vddd core_vss rf_core

* bench reference sink with about 50 mV of compliance
viref_meter iref iref_s 0
bref iref_s 0 i = {iref_target} * (1 - exp(-max(v(iref_s), 0) / 0.01))

.control
set num_threads = 1
* each op starts cold, and the plain newton start failed at every point before gmin stepping took
* over, so it is skipped, as in the static testbenches' first setting
option noopiter gminfactor=10
echo > ground_offset_steps.txt
echo > ground_offset_points.txt

foreach offset 0 10m -10m
  alter vcore_ground dc = $offset
  let offset_value = $offset

  * five steps msb first with the dac code at 0, as the logic holds it until cal_done
  * a bit is kept while the replica reads at or below iref (sense_rep not below sense_ref)
  foreach code_pin 0 1 2 3 4 5
    alter vcode{$code_pin} dc = 0
    alter vcode_n{$code_pin} dc = $&level_vddd
  end
  let trim_code = 0
  let trim_bit = 16
  while trim_bit ge 1
    let trim_trial = trim_code + trim_bit
    foreach trim_pin 0 1 2 3 4
      let trim_level = level_vddd * (floor(trim_trial / 2 ^ $trim_pin) - 2 * floor(trim_trial / 2 ^ ($trim_pin + 1)))
      alter vtrim{$trim_pin} dc = $&trim_level
    end
    op
    let sense_rep_v = v(sense_rep)
    let sense_ref_v = v(sense_ref)
    let sense_finite = 0
    if (abs(sense_rep_v) lt 10) and (abs(sense_ref_v) lt 10)
      let sense_finite = 1
    end
    if sense_finite eq 0
      echo "Error: ground_offset: no finite sense voltages at trim $&trim_trial, offset $offset"
      quit 1
    end
    echo "$&offset_value $&trim_trial $&sense_rep_v $&sense_ref_v" >> ground_offset_steps.txt
    if sense_rep_v ge sense_ref_v
      let trim_code = trim_trial
    end
    destroy all
    let trim_bit = floor(trim_bit / 2)
  end

  * calibrated trim at the highest gain code, as after cal_done
  foreach trim_pin 0 1 2 3 4
    let trim_level = level_vddd * (floor(trim_code / 2 ^ $trim_pin) - 2 * floor(trim_code / 2 ^ ($trim_pin + 1)))
    alter vtrim{$trim_pin} dc = $&trim_level
  end
  foreach code_pin 0 1 2 3 4 5
    alter vcode{$code_pin} dc = $&level_vddd
    alter vcode_n{$code_pin} dc = 0
  end
  op
  let tail = i(vvga_meter)
  let reference = i(viref_meter)
  let input_pair = i(vin_meter)
  let output_pair = i(vout_meter)
  echo "$&offset_value $&trim_code $&tail $&reference $&input_pair $&output_pair" >> ground_offset_points.txt
  echo "offset $offset: trim code $&trim_code, tail $&tail A, reference $&reference A, input pair $&input_pair A, output pair $&output_pair A"
  destroy all
end
.endc
.end
