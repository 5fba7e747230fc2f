* stand-in for arrow_taper in the trim search tests: the replica sense drop falls 10 mV a trim code
* and crosses the reference drop between codes 9 and 10; sense_rep can be left out
.param vddd = 1.2
.param sense_ref_volts = 0.3
.func bit(value, k) {floor(value / 2 ** k) - 2 * floor(value / 2 ** (k + 1))}
vtrim4 trim4 0 {vddd * bit(trim_word, 4)}
vtrim3 trim3 0 {vddd * bit(trim_word, 3)}
vtrim2 trim2 0 {vddd * bit(trim_word, 2)}
vtrim1 trim1 0 {vddd * bit(trim_word, 1)}
vtrim0 trim0 0 {vddd * bit(trim_word, 0)}
.subckt arrow_taper trim4 trim3 trim2 trim1 trim0
rref sense_ref 0 1k
iref 0 sense_ref {sense_ref_volts / 1k}
rrep sense_rep 0 1k
brep 0 sense_rep i = (0.395 - 0.01 * (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / vddd) / 1k
.ends arrow_taper
.subckt arrow_taper_open trim4 trim3 trim2 trim1 trim0
rref sense_ref 0 1k
iref 0 sense_ref {sense_ref_volts / 1k}
.ends arrow_taper_open
