gain rom function through alterparam and reset
.include ../../../build/logic/gain_rom.spice
.param word = 0
.param code = {gain_rom(word)}
vcode code 0 dc {code}
rcode code 0 1k

.control
set num_threads=1
op
echo "word_0 = $&v(code)"
alterparam word = 3
reset
op
echo "word_3 = $&v(code)"
alterparam word = 15
reset
op
echo "word_15 = $&v(code)"
alterparam word = 8
reset
op
echo "word_8 = $&v(code)"
quit
.endc
.end
