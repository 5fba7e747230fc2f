bias core start-up with its loads, fast and slow supply ramps
.include $ROOT/circuits/bias_core.spice
.include $ROOT/circuits/trim_mirror.spice
.include $ROOT/circuits/tail_dac.spice
.include $ROOT/circuits/cal_sense.spice

.param t_ramp = 100n
.param trim_word = 14
.func bit(value, k) {floor(value / 2 ** k) - 2 * floor(value / 2 ** (k + 1))}

* supply ramp through its board resistance, core on its own meter
vcc_src vcc_s 0 pwl(0 0 {t_ramp} {vdd})
vcore_meter vcc_s vcc_core 0
rcc_supply vcc_s vcc 0.05
vddd_src vddd 0 {vddd}

* trim held at mid range, code at the highest gain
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

xcore iptat vcc_core 0 bias_core
xtrim iptat trim4 trim3 trim2 trim1 trim0 vbn ref_drain level iref1 iref3 vcc vddd 0 trim_mirror

* loads: stage_bias reference diodes, the dac with the replica, the reference and the level copy on vbn
xq_iref1 iref1 iref1 0 0 npn13G2 Nx=1
xq_iref3 iref3 iref3 0 0 npn13G2 Nx=1
xrvb2 vcc vb2 0 rppd w=2u l=1u
xq_main vcc vb2 tail_main 0 npn13G2 Nx=10
xq_steer vcc vb2 tail_steer 0 npn13G2 Nx=10
xdac tail_main tail_steer vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 vbn rep_tail ref_drain level vddd 0 tail_dac
xsense rep_tail vb2 iref sense_rep sense_ref vcc 0 cal_sense
iref_sink iref 0 0.5m
cw_vbn vbn 0 40f

.control
set num_threads = 1
save i(vcore_meter)
* fast ramp 100 ns, slow ramp 20 us, each followed by 4 us
foreach ramp 100e-9 20e-6
  alterparam t_ramp = $ramp
  reset
  let ramp_time = $ramp
  let t_stop = ramp_time + 4e-6
  let t_from = t_stop - 200e-9
  let final = 0
  * the slow ramp moves vcc by only 1.4 mV in 20 ns, so its step ceiling is ten times that of the fast one
  if ramp_time gt 1u
    tran 2n $&t_stop 0 20n
  else
    tran 2n $&t_stop
  end
  let core = i(vcore_meter)
  meas tran final avg core from=$&t_from to=$&t_stop
  if final > 10u
    let deviation = abs(core / final - 1) - 0.01
    meas tran t_last when deviation=0 cross=last
    let settle_us = (t_last - ramp_time) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "ramp $ramp: core current $&final"
    echo "settle_us = $&settle_us"
  else
    echo "start-up: core current $&final after the $ramp ramp, core did not start, no figure"
  end
end
.endc
.end
