matched 6 dB resistive pad between noiseless 50 ohm terminations
.temp 27

* the source is noiseless, as in the noise bench, and its 290 K noise is added by rf_figures.py
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0
rseries1 in middle 16.6667
rshunt middle 0 66.6667
rseries2 middle out 16.6667
rload out 0 50 noisy=0

.control
set num_threads = 1
noise v(out) vsource lin 3 59e9 61e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
