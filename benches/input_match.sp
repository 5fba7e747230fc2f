arrow_taper S11 from 57 to 64 GHz at gain words 0 and 15
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* a run resumed after a failed analysis starts at the word after the last one written
.param word_resume = 0
.csparam word_resume = {word_resume}

.csparam rom_code_0 = {gain_rom(0)}
.csparam rom_code_15 = {gain_rom(15)}
.csparam code_vddd = {vddd}

.control
set num_threads = 1

* only the two ends of the code range are swept, because S11 moves monotonically with the word
* and is highest at one of them in every nominal run
let word_index = word_resume
while word_index lt 16
  if word_index gt 0
    let word_index = 15
  end
  let word_code = rom_code_{$&word_index}
  foreach code_pin 0 1 2 3 4 5
    let code_level = code_vddd * (floor(word_code / 2 ^ $code_pin) - 2 * floor(word_code / 2 ^ ($code_pin + 1)))
    alter vcode{$code_pin} dc = $&code_level
  end

  sp lin 15 57e9 64e9

  * a failed or unfinished sweep stops the run before the word counts as written
  let sweep_finite = 0
  if length(frequency) eq 15
    if abs(mean(abs(S_1_1))) lt 1e30
      let sweep_finite = 1
    end
  end
  if sweep_finite eq 0
    echo "Error: input_match: no finite sweep at word $&word_index"
    quit 1
  end
  if word_index eq 0
    wrdata input_match_word00.txt S_1_1
  else
    wrdata input_match_word15.txt S_1_1
  end
  echo "input_match: word $&word_index written"
  destroy all
  let word_index = word_index + 1
end
.endc
.end
