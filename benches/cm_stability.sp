arrow_taper common-mode ringing of the three stages after a supply step
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice

rsource rfin 0 50
rload rfout 0 50

.control
set num_threads = 1
save v(xdut.b1_p) v(xdut.b1_n) v(xdut.b2_p) v(xdut.b2_n) v(xdut.b3_p) v(xdut.b3_n)
+ v(xdut.c1_p) v(xdut.c1_n) v(xdut.c2_p) v(xdut.c2_n) v(xdut.c3_p) v(xdut.c3_n)

* 20 mV supply step with a 2 ps edge reaches every stage in common mode
alterparam supply_step = 20m
reset
tran 0.2p 2n 0 0.5p

* late against early peak slew of each common-mode voltage
* slew rather than level, so that the slow settling of the base bias is not read as ringing
let worst = 0
foreach node c1 c2 c3 b1 b2 b3
  let common = (v(xdut.{$node}_p) + v(xdut.{$node}_n)) / 2
  let slew = abs(deriv(common))
  meas tran early max slew from=60p to=400p
  meas tran late max slew from=1.5n to=1.9n
  let ratio = late / early
  echo "cm_ring_{$node} = $&ratio"
  if ratio gt worst
    let worst = ratio
  end
end
echo "cm_ring_max = $&worst"
.endc
.end
