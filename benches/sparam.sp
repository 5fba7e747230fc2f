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

.control
set num_threads = 1
let drain_min = drain_resume

* each word rebuilds the circuit, so its dc point follows the new code
* dac drains at the two ends of the code range, where the main and the steering tails are highest
* and so every drain is lowest
let word_index = word_resume
while word_index lt 16
  alterparam word = $&word_index
  reset
  if (word_index eq 0) or (word_index eq 15)
    op
    let drains = vector(10)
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
    if word_min < drain_min
      let drain_min = word_min
    end
    echo "sparam: drain_min $&drain_min at word $&word_index"
    destroy all
  end

  sp lin 199 1e9 100e9
  if word_index lt 10
    wrdata sparam_word0{$&word_index}.txt S_1_1 S_2_1 S_1_2 S_2_2
  else
    wrdata sparam_word{$&word_index}.txt S_1_1 S_2_1 S_1_2 S_2_2
  end
  echo "sparam: word $&word_index written"
  destroy all
  let word_index = word_index + 1
end
echo "dac_drain_min_v = $&drain_min"
.endc
.end
