arrow_taper DC current of the drawn straps of rf_core at words 15, 0 and 8
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

.csparam rom_code_15 = {gain_rom(15)}
.csparam rom_code_0 = {gain_rom(0)}
.csparam rom_code_8 = {gain_rom(8)}
.csparam code_vddd = {vddd}

.control
set num_threads = 1

* the main tail is highest at word 15 and the steering tail at word 0; word 8 (code 24) turns on the
* off switches of bits 2 and 0, which neither of the others does
foreach word 15 0 8
  let word_code = rom_code_{$word}
  foreach code_pin 0 1 2 3 4 5
    let code_level = code_vddd * (floor(word_code / 2 ^ $code_pin) - 2 * floor(word_code / 2 ^ ($code_pin + 1)))
    alter vcode{$code_pin} dc = $&code_level
  end
  op
  print all > op_word{$word}.txt
  echo "current_density: operating point at word $word written"
  destroy all
end
.endc
.end
