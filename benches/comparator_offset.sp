comparator input offset from a slow differential ramp up and down
.include $ROOT/circuits/comparator.spice

.param vcm = {vdd - 0.3}
.param span = 8m
.param t_ramp = 8u
.param t_start = 0.5u
.csparam span = {span}
.csparam t_ramp = {t_ramp}
.csparam t_start = {t_start}
.csparam level = {vddd / 2}

vddd_src vddd 0 {vddd}

* inputs through the sense resistance, inp ramps up then down around inn
vinn_src inn_s 0 {vcm}
vinp_src inp_s 0 pwl(0 {vcm - span} {t_start} {vcm - span} {t_start + t_ramp} {vcm + span} {t_start + 2 * t_ramp} {vcm - span})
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
tran 0.5n 16.5u
let difference = v(inp_s) - v(inn_s)
let t_up = 0
let t_down = 0
meas tran t_up when v(out)=$&level rise=1
meas tran t_down when v(out)=$&level fall=1
if (t_up > t_start) & (t_down > t_up)
  let diff_up = 1
  let diff_down = 1
  meas tran diff_up find difference at=$&t_up
  meas tran diff_down find difference at=$&t_down
  if (abs(diff_up) < span) & (abs(diff_down) < span)
    let offset_mv = (diff_up + diff_down) / 2 * 1000
    echo "comparator_offset_mv = $&offset_mv"
  else
    echo "comparator offset: input difference not found at the crossings, no figure"
  end
else
  echo "comparator offset: output never crossed inside the ramp, no figure"
end
.endc
.end
