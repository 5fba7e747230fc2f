arrow_taper whole circuit, calibration then the 16 gain words and a 60 GHz tone
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/whole_harness.spice

* gain word counts up 0..15 from t_words, 200 ns a word, then wraps to 0
* the code follows each word at the second rising clock edge, t_code later, and every
* figure is read t_read after that, once the kick of the code change on vbn has gone
.param t_words = 5.2u
.param t_word = 200n
.param t_code = 150n
.param t_read = 120n
vgain0 gain0_s 0 pulse(0 {vddd} {t_words + t_word} 1n 1n {t_word - 1n} {2 * t_word})
vgain1 gain1_s 0 pulse(0 {vddd} {t_words + 2 * t_word} 1n 1n {2 * t_word - 1n} {4 * t_word})
vgain2 gain2_s 0 pulse(0 {vddd} {t_words + 4 * t_word} 1n 1n {4 * t_word - 1n} {8 * t_word})
vgain3 gain3_s 0 pulse(0 {vddd} {t_words + 8 * t_word} 1n 1n {8 * t_word - 1n} {16 * t_word})
rgain0 gain0_s gain0 50
rgain1 gain1_s gain1 50
rgain2 gain2_s gain2 50
rgain3 gain3_s gain3 50

* 60 GHz tone, -50 dBm available, far under compression, in two windows of 72 periods: word 15, then word 0
* each window is a sine switched on and a sine of opposite sign switched on 72 periods later
.param tone_emf = 2m
.param tone_periods = 72
.param tone_length = {tone_periods / 60g}
.param tone_high = {t_words + 15 * t_word + t_code + t_read}
.param tone_low = {t_words + 16 * t_word + t_code + t_read}
vtone_high_on rf_s tone_1 sin(0 {tone_emf} 60g {tone_high} 0 0)
vtone_high_off tone_1 tone_2 sin(0 {-tone_emf} 60g {tone_high + tone_length} 0 0)
vtone_low_on tone_2 tone_3 sin(0 {tone_emf} 60g {tone_low} 0 0)
vtone_low_off tone_3 0 sin(0 {-tone_emf} 60g {tone_low + tone_length} 0 0)

.param t_stop = {tone_low + tone_length + 10p}

* breakpoints 2 ns ahead of each tone window and at both its ends, because steps of up to 10 ns
* would otherwise pass over the 1.2 ns window; each code change sits on a clock edge, which is a
* breakpoint already
vstep_marks step_marks 0 pwl(0 0 {tone_high - 2n} 0 {tone_high} 0 {tone_high + tone_length} 0
+ {tone_low - 2n} 0 {tone_low} 0 {tone_low + tone_length} 0)
rstep_marks step_marks 0 1meg

.csparam t_stop = {t_stop}
.csparam t_words = {t_words}
.csparam t_word = {t_word}
.csparam t_code = {t_code}
.csparam t_read = {t_read}
.csparam tone_high = {tone_high}
.csparam tone_low = {tone_low}
.csparam tone_length = {tone_length}
.csparam level = {vddd / 2}
* iref_on is swept with --at for the open-reference case, and signoff asks that the deck name it
.csparam reference_on = {iref_on}

.control
set num_threads = 1
save v(rfout) v(vcc_s) v(vddd_s) i(vin_meter) i(vvga_meter) i(vout_meter) i(vbias_meter) i(vddd_src)
+ v(cal_done) v(cal_error) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.vbn)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* klu only, because a looser reltol damps the 60 GHz tone in the tanks and misreads the range
option klu
tran 1n $&t_stop 0 10n

* the logic holds trim at 16 in reset; a vvp that failed to load leaves every output at 0,
* and this measure then fails and voids the run
meas tran logic_alive when v(trim4)=$&level rise=1

* power in each word, from t_read after its code change until 10 ns before the next one
let power = v(vcc_s) * (i(vin_meter) + i(vvga_meter) + i(vout_meter) + i(vbias_meter)) - v(vddd_s) * i(vddd_src)
let power_mw = 0
let word = 0
while word < 16
  let from = t_words + word * t_word + t_code + t_read
  let to = t_words + (word + 1) * t_word + t_code - 10n
  meas tran word_power avg power from=$&from to=$&to
  if word_power * 1000 gt power_mw
    let power_mw = word_power * 1000
  end
  let word = word + 1
end

* tone amplitude over the second half of each window
let high_from = tone_high + tone_length / 2
let high_to = tone_high + tone_length
let low_from = tone_low + tone_length / 2
let low_to = tone_low + tone_length
meas tran swing_high pp v(rfout) from=$&high_from to=$&high_to
meas tran swing_low pp v(rfout) from=$&low_from to=$&low_to
let range_db = 20 * log10(swing_high / swing_low)

* waveforms for the tail dip and the vbn recovery at each code change (benches/whole_figures.py)
wrdata whole_wave.txt v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0) v(xdut.vbn) i(vvga_meter)

* final trim code and flags, read at the first word change
meas tran b4 find v(trim4) at=$&t_words
meas tran b3 find v(trim3) at=$&t_words
meas tran b2 find v(trim2) at=$&t_words
meas tran b1 find v(trim1) at=$&t_words
meas tran b0 find v(trim0) at=$&t_words
meas tran done find v(cal_done) at=$&t_words
meas tran error find v(cal_error) at=$&t_words
let code = 16 * (b4 gt level) + 8 * (b3 gt level) + 4 * (b2 gt level) + 2 * (b1 gt level) + (b0 gt level)
let cal_done = (done gt level) * (logic_alive gt 0)
let cal_error = error gt level
echo "$&level $&t_words $&t_word $&t_code $&cal_done $&cal_error" > whole_schedule.txt

* the range and the power mean something only after a calibration that ended in range
if cal_done * (1 - cal_error) gt 0
  echo "range_db = $&range_db"
  echo "power_mw = $&power_mw"
else
  echo "whole: calibration not finished in range (cal_done $&cal_done, cal_error $&cal_error), so no range or power"
end
echo "code = $&code"
echo "cal_done = $&cal_done"
echo "cal_error = $&cal_error"
.endc
.end
