arrow_taper S-parameters from 1 to 100 GHz in all 16 gain words
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* a run resumed after a failed analysis starts at that word with the lowest drain found before
.param word_resume = 0
.param drain_resume = 10
.csparam word_resume = {word_resume}
.csparam drain_resume = {drain_resume}

* a mismatch sample feeds only the phase error in the band, so it sweeps 57 to 64 GHz on the
* same 0.5 GHz grid and skips the drains
.param band_only = 0
.csparam band_only = {band_only}

* the rom's codes and the logic supply, for the loop that sets each word's code sources by alter
.csparam rom_code_0 = {gain_rom(0)}
.csparam rom_code_1 = {gain_rom(1)}
.csparam rom_code_2 = {gain_rom(2)}
.csparam rom_code_3 = {gain_rom(3)}
.csparam rom_code_4 = {gain_rom(4)}
.csparam rom_code_5 = {gain_rom(5)}
.csparam rom_code_6 = {gain_rom(6)}
.csparam rom_code_7 = {gain_rom(7)}
.csparam rom_code_8 = {gain_rom(8)}
.csparam rom_code_9 = {gain_rom(9)}
.csparam rom_code_10 = {gain_rom(10)}
.csparam rom_code_11 = {gain_rom(11)}
.csparam rom_code_12 = {gain_rom(12)}
.csparam rom_code_13 = {gain_rom(13)}
.csparam rom_code_14 = {gain_rom(14)}
.csparam rom_code_15 = {gain_rom(15)}
.csparam code_vddd = {vddd}

.control
set num_threads = 1
let drain_min = drain_resume

* each word's code goes onto the code sources by alter, because a reset costs more than the
* operating point
* dac drains at the two ends of the code range, where the main and the steering tails are highest
* and so every drain is lowest
let word_index = word_resume
while word_index lt 16
  let word_code = rom_code_{$&word_index}
  foreach code_pin 0 1 2 3 4 5
    let code_level = code_vddd * (floor(word_code / 2 ^ $code_pin) - 2 * floor(word_code / 2 ^ ($code_pin + 1)))
    alter vcode{$code_pin} dc = $&code_level
  end
  if (band_only eq 0) and ((word_index eq 0) or (word_index eq 15))
    op
    let drains = vector(10) * 0 + 100
    let drains[0] = v(xdut.xcore.tail_main)
    let drains[1] = v(xdut.xcore.tail_steer)
    let drains[2] = v(xdut.xcore.xdac_d0)
    let drains[3] = v(xdut.xcore.xdac_d1)
    let drains[4] = v(xdut.xcore.xdac_d2)
    let drains[5] = v(xdut.xcore.xdac_d3)
    let drains[6] = v(xdut.xcore.xdac_d4)
    let drains[7] = v(xdut.xcore.xdac_d5)
    let drains[8] = v(xdut.xcore.xdac_main_d)
    let drains[9] = v(xdut.xcore.xdac_steer_d)
    let word_min = minimum(drains)
    let drains_finite = 0
    if abs(mean(drains)) lt 10
      let drains_finite = 1
    end
    if drains_finite eq 0
      echo "Error: sparam: no finite drain voltages at word $&word_index"
      quit 1
    end
    if word_min < drain_min
      let drain_min = word_min
    end
    echo "sparam: drain_min $&drain_min at word $&word_index"
    destroy all
  end

  if band_only eq 0
    let sweep_points = 199
    sp lin 199 1e9 100e9
  else
    let sweep_points = 15
    sp lin 15 57e9 64e9
  end

  * a failed or unfinished sweep stops the run before the word counts as written
  let sweep_finite = 0
  if length(frequency) eq sweep_points
    if abs(mean(abs(S_1_1)) + mean(abs(S_2_1)) + mean(abs(S_1_2)) + mean(abs(S_2_2))) lt 1e30
      let sweep_finite = 1
    end
  end
  if sweep_finite eq 0
    echo "Error: sparam: no finite sweep at word $&word_index"
    quit 1
  end
  if word_index lt 10
    wrdata sparam_word0{$&word_index}.txt S_1_1 S_2_1 S_1_2 S_2_2
  else
    wrdata sparam_word{$&word_index}.txt S_1_1 S_2_1 S_1_2 S_2_2
  end
  echo "sparam: word $&word_index written"
  destroy all
  let word_index = word_index + 1
end
if band_only eq 0
  echo "dac_drain_min_v = $&drain_min"
end
.endc
.end
