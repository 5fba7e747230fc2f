arrow_taper noise figure at the highest gain word, 60 GHz
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

* the source resistor is noiseless, and rf_figures.py adds its noise at 290 K, so the figure
* does not follow the corner temperature; the load is noiseless by the definition of noise figure
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads = 1
noise v(rfout) vsource lin 3 59e9 61e9
setplot noise1

let noise_finite = 0
if length(inoise_spectrum) eq 3
  if abs(mean(inoise_spectrum)) lt 1
    let noise_finite = 1
  end
end
if noise_finite eq 0
  echo "Error: noise: no finite input noise"
  quit 1
end
wrdata noise.txt inoise_spectrum
.endc
.end
