* stand-in for arrow_taper in the trim search tests: the replica sense drop falls 10 mV a trim code
* and crosses the reference drop between codes 9 and 10; sense_rep can be left out
.param sense_ref_volts = 0.3
.param sense_rep_drawn = 1
.subckt arrow_taper
rref sense_ref 0 1k
iref 0 sense_ref {sense_ref_volts / 1k}
rrep sense_rep 0 1k
irep 0 sense_rep {(0.395 - 0.01 * trim_word) / 1k}
.ends arrow_taper
.subckt arrow_taper_open
rref sense_ref 0 1k
iref 0 sense_ref {sense_ref_volts / 1k}
.ends arrow_taper_open
