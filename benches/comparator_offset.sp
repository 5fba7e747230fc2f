comparator input offset from slow differential ramps up and down, narrowed in three passes
.include $ROOT/circuits/comparator.spice

.param vcm = {vdd - 0.3}
.param t_start = 0.3u
.param t_ramp = 1.6u
.csparam vcm = {vcm}
.csparam t_start = {t_start}
.csparam t_ramp = {t_ramp}
.csparam level = {vddd / 2}

vddd_src vddd 0 {vddd}

* inputs through the sense resistance, inp ramps up then down around inn
* the ramp is rewritten before each pass
vinn_src inn_s 0 {vcm}
vinp_src inp_s 0 pwl(0 {vcm} 1u {vcm})
rinn inn_s inn 600
rinp inp_s inp 600

* 10 MHz clock and reset through kit buffers
vclk_src clk_s 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst_src rst_s 0 pwl(0 0 200n 0 201n {vddd})
xbuf_clk clk clk_s vddd 0 sg13g2_buf_2
xbuf_rst rst_n rst_s vddd 0 sg13g2_buf_1

xdut inp inn clk rst_n out vddd 0 comparator
* next stage: the buffer in the top
xload comp out vddd 0 sg13g2_buf_2

.control
set num_threads = 1
save v(out) v(inp_s) v(inn_s)

* 16 decisions each way per pass: steps of 1, 0.125 and 0.019 mV
* Each pass is centred on the previous result, and its span covers twice the previous step.
let spans = vector(3)
let spans[0] = 8m
let spans[1] = 1m
let spans[2] = 0.15m
let center = 0
let pass = 0
let found = 1
while (pass < 3) & (found = 1)
  let low = vcm + center - spans[pass]
  let high = vcm + center + spans[pass]
  let t_top = t_start + t_ramp
  let t_end = t_start + 2 * t_ramp
  alter @vinp_src[pwl] = [ 0 $&low $&t_start $&low $&t_top $&high $&t_end $&low ]
  tran 0.5n $&t_end

  let difference = v(inp_s) - v(inn_s)
  let t_up = 0
  let t_down = 0
  meas tran t_up when v(out)=$&level rise=1
  meas tran t_down when v(out)=$&level fall=1
  let found = 0
  if (t_up > t_start) & (t_up < t_top) & (t_down > t_top)
    let diff_up = 1
    let diff_down = 1
    meas tran diff_up find difference at=$&t_up
    meas tran diff_down find difference at=$&t_down
    if (abs(diff_up - center) < spans[pass]) & (abs(diff_down - center) < spans[pass])
      let center = (diff_up + diff_down) / 2
      let found = 1
    end
  end
  destroy all
  let pass = pass + 1
end

if found = 1
  let offset_mv = center * 1000
  echo "comparator_offset_mv = $&offset_mv"
else
  echo "comparator offset: output never crossed inside the ramp of pass $&pass, no figure"
end
.endc
.end
