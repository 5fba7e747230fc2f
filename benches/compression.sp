arrow_taper input compression at the highest gain
.include $ROOT/build/logic/gain_rom.spice
.include $ROOT/circuits/rf_core.spice
.include $ROOT/circuits/arrow_taper.spice
.include $ROOT/benches/lib/static_harness.spice
.include $ROOT/benches/lib/trim_search.spice

rsource rf_s rfin 50
rload rfout 0 50

* 60 GHz tone from the 50 ohm source, one level a window of 32 periods
* each source adds the step to the next level, all in phase
.param window = {32 / 60g}
.func emf(dbm) {sqrt(8 * 50 * 10 ** ((dbm - 30) / 10))}
.param level1 = -45
.param level2 = -35
.param level3 = -30
.param level4 = -27
.param level5 = -24
.param level6 = -21
.param level7 = -18
.param level8 = -15
.param level9 = -12
vtone1 rf_s tone1 sin(0 {emf(level1)} 60g {1 * window} 0 0)
vtone2 tone1 tone2 sin(0 {emf(level2) - emf(level1)} 60g {2 * window} 0 0)
vtone3 tone2 tone3 sin(0 {emf(level3) - emf(level2)} 60g {3 * window} 0 0)
vtone4 tone3 tone4 sin(0 {emf(level4) - emf(level3)} 60g {4 * window} 0 0)
vtone5 tone4 tone5 sin(0 {emf(level5) - emf(level4)} 60g {5 * window} 0 0)
vtone6 tone5 tone6 sin(0 {emf(level6) - emf(level5)} 60g {6 * window} 0 0)
vtone7 tone6 tone7 sin(0 {emf(level7) - emf(level6)} 60g {7 * window} 0 0)
vtone8 tone7 tone8 sin(0 {emf(level8) - emf(level7)} 60g {8 * window} 0 0)
vtone9 tone8 0 sin(0 {emf(level9) - emf(level8)} 60g {9 * window} 0 0)

.param t_stop = {10 * window}
.csparam t_stop = {t_stop}
.csparam window = {window}
.csparam level1 = {level1}
.csparam level2 = {level2}
.csparam level3 = {level3}
.csparam level4 = {level4}
.csparam level5 = {level5}
.csparam level6 = {level6}
.csparam level7 = {level7}
.csparam level8 = {level8}
.csparam level9 = {level9}

.control
set num_threads = 1
save v(rfout)
tran 1p $&t_stop

let wave_finite = 0
if length(time) gt 1
  if abs(mean(v(rfout))) lt 10
    let wave_finite = 1
  end
end
if wave_finite eq 0
  echo "Error: compression: no finite output wave"
  quit 1
end
linearize v(rfout)
wrdata compression_wave.txt v(rfout)

* window length, then each window's source level
echo "$&window" > compression_levels.txt
echo "$&level1" >> compression_levels.txt
echo "$&level2" >> compression_levels.txt
echo "$&level3" >> compression_levels.txt
echo "$&level4" >> compression_levels.txt
echo "$&level5" >> compression_levels.txt
echo "$&level6" >> compression_levels.txt
echo "$&level7" >> compression_levels.txt
echo "$&level8" >> compression_levels.txt
echo "$&level9" >> compression_levels.txt
.endc
.end
