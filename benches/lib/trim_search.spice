* trim code that the calibration reaches at this corner and sample, then the bench runs there
* a run resumed after a failed analysis takes the code that the earlier attempt found
.param trim_resume = -1
.csparam trim_resume = {trim_resume}

* a seed run stops after the first point and leaves its node voltages for the initial guess
.param trim_seed = 0
.csparam trim_seed = {trim_seed}
.csparam trim_vddd = {vddd}

.control
* five dc steps, msb first, with the dac code held at 0 as in the logic until cal_done
* a bit is cleared when the replica current reads above iref (sense_rep below sense_ref)
let trim_code = 0
if trim_resume ge 0
  let trim_code = trim_resume
else
  alterparam trim_search = 1
  alterparam trim_word = 16
  reset
  let trim_bit = 16
  while trim_bit ge 1
    let trim_trial = trim_code + trim_bit

    * each trial goes onto the trim sources by alter, because a reset costs more than the point
    foreach trim_pin 0 1 2 3 4
      let trim_level = trim_vddd * (floor(trim_trial / 2 ^ $trim_pin) - 2 * floor(trim_trial / 2 ^ ($trim_pin + 1)))
      alter vtrim{$trim_pin} dc = $&trim_level
    end
    op
    if trim_seed gt 0.5
      print all > initial_guess.txt
    end

    * a point that gives no finite sense voltages fails here, because the comparison below
    * would read it as a cleared bit
    let sense_finite = 0
    if (abs(v(xdut.sense_rep)) lt 10) and (abs(v(xdut.sense_ref)) lt 10)
      let sense_finite = 1
    end
    if sense_finite eq 0
      echo "Error: trim search: no finite sense voltages at trim $&trim_trial"
      quit 1
    end
    if trim_seed gt 0.5
      echo "trim search: seed written"
      quit 0
    end
    if v(xdut.sense_rep) ge v(xdut.sense_ref)
      let trim_code = trim_trial
    end
    destroy all
    let trim_bit = floor(trim_bit / 2)
  end
end

* no extra step for the hold at 31: with a monotonic replica it reads what the last step read
* at 31, and a search that never clears a bit ends at 31 like the hold that never releases
let trim_at_end = (trim_code eq 0) or (trim_code eq 31)
echo "trim_code = $&trim_code"
echo "trim_at_end = $&trim_at_end"

alterparam trim_word = $&trim_code
alterparam trim_search = 0
reset
.endc
