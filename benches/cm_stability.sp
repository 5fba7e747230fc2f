arrow_taper common-mode and differential ringing of the three stages
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

rsource rfin 0 50
rload rfout 0 50

* antiphase current kick into the input and output stage bases, 2 ns after the supply step
* the kick leaks into the common mode through the baluns, so it waits until those windows close
.param kick = 0
.param kick_amplitude = 1m
.param t_kick = {t_supply_step + 2n}
ikick_in_p 0 xdut.b1_p pulse(0 {kick * kick_amplitude} {t_kick} 2p 2p 4p 1)
ikick_in_n xdut.b1_n 0 pulse(0 {kick * kick_amplitude} {t_kick} 2p 2p 4p 1)
ikick_out_p 0 xdut.b3_p pulse(0 {kick * kick_amplitude} {t_kick} 2p 2p 4p 1)
ikick_out_n xdut.b3_n 0 pulse(0 {kick * kick_amplitude} {t_kick} 2p 2p 4p 1)

.control
set num_threads = 1
save v(xdut.b1_p) v(xdut.b1_n) v(xdut.b2_p) v(xdut.b2_n) v(xdut.b3_p) v(xdut.b3_n)
+ v(xdut.c1_p) v(xdut.c1_n) v(xdut.c2_p) v(xdut.c2_n) v(xdut.c3_p) v(xdut.c3_n)

* 20 mV supply step with a 2 ps edge reaches every stage in common mode
alterparam supply_step = 20m
alterparam kick = 1
reset
tran 0.2p 4n 0 0.5p

let wave_finite = 0
if length(time) gt 1
  if abs(mean(v(xdut.c1_p) + v(xdut.c3_n) + v(xdut.b2_p))) lt 10
    let wave_finite = 1
  end
end
if wave_finite eq 0
  echo "Error: cm_stability: no finite waves"
  quit 1
end

* late against early peak slew of each common-mode voltage after the step and each
* differential voltage after the kick
* slew rather than level, so that the slow settling of the base bias is not read as ringing
let worst = 0
let dm_worst = 0
foreach node c1 c2 c3 b1 b2 b3
  let common = (v(xdut.{$node}_p) + v(xdut.{$node}_n)) / 2
  let slew = abs(deriv(common))

  * a failed meas would keep the last node's value, so each one starts cleared
  unlet early late dm_early dm_late
  meas tran early max slew from=60p to=400p
  meas tran late max slew from=1.5n to=1.9n
  let measured = 0
  if (early gt 0) and (late gt 0) and (late lt 1e30)
    let measured = 1
  end
  if measured eq 0
    echo "Error: cm_stability: common-mode slew of $node not measured"
    quit 1
  end
  let ratio = late / early
  echo "cm_ring_{$node} = $&ratio"
  if ratio gt worst
    let worst = ratio
  end

  let difference = v(xdut.{$node}_p) - v(xdut.{$node}_n)
  let dm_slew = abs(deriv(difference))
  meas tran dm_early max dm_slew from=2.06n to=2.4n
  meas tran dm_late max dm_slew from=3.5n to=3.9n
  let measured = 0
  if (dm_early gt 0) and (dm_late gt 0) and (dm_late lt 1e30)
    let measured = 1
  end
  if measured eq 0
    echo "Error: cm_stability: differential slew of $node not measured"
    quit 1
  end
  let dm_ratio = dm_late / dm_early
  echo "dm_ring_{$node} = $&dm_ratio"
  if dm_ratio gt dm_worst
    let dm_worst = dm_ratio
  end
end
echo "cm_ring_max = $&worst"
echo "dm_ring_max = $&dm_worst"
.endc
.end
