rf_core tail split between the main and steering pairs at two DAC codes
.param b5=0 b4=0 b3=0 b2=1 b1=0 b0=1

xdut b1_p b1_n c1_p c1_n b2_p b2_n c2_p c2_n b3_p b3_n c3_p c3_n
+ code5 code4 code3 code2 code1 code0 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vbn 0 0
+ copies copies copies vddd 0 rf_core

vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* gain stage fully switched to the p side, so c2_p carries the main tail and c2_n the steering tail
vmeter_p vcc c2_p 0
vmeter_n vcc c2_n 0
vbase_p b2_p 0 {vdd}
vbase_n b2_n 0 {vdd - 0.3}

* input and output pairs off
vc1_p vcc c1_p 0
vc1_n vcc c1_n 0
vc3_p vcc c3_p 0
vc3_n vcc c3_n 0
vb1_p b1_p 0 0
vb1_n b1_n 0 0
vb3_p b3_p 0 0
vb3_n b3_n 0 0

* replica, vbn reference and level copy drains near the dac drain level, off the measured tails
vcopies copies 0 0.5

* one unit as the reference, 55.6 uA
iunit vcc vbn 55.6u
xref vbn vbn 0 0 sg13_hv_nmos w=80u l=2u ng=2 ad=15.2p as=15.2p pd=80.76u ps=80.76u

vcode5 code5 0 {vddd * b5}
vcode4 code4 0 {vddd * b4}
vcode3 code3 0 {vddd * b3}
vcode2 code2 0 {vddd * b2}
vcode1 code1 0 {vddd * b1}
vcode0 code0 0 {vddd * b0}
vcode_n5 code_n5 0 {vddd * (1 - b5)}
vcode_n4 code_n4 0 {vddd * (1 - b4)}
vcode_n3 code_n3 0 {vddd * (1 - b3)}
vcode_n2 code_n2 0 {vddd * (1 - b2)}
vcode_n1 code_n1 0 {vddd * (1 - b1)}
vcode_n0 code_n0 0 {vddd * (1 - b0)}

.control
set num_threads = 1

* code 5, the lowest word's code
op
let split = 144 * (i(vmeter_p) - i(vmeter_n)) / (i(vmeter_p) + i(vmeter_n))
let error = split - 20
echo "split_error_units = $&error"
let total = 1000 * (i(vmeter_p) + i(vmeter_n))
echo "tail_ma = $&total"

* code 63
alterparam b5 = 1
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
op
let split = 144 * (i(vmeter_p) - i(vmeter_n)) / (i(vmeter_p) + i(vmeter_n))
let error = split - 136
echo "split_error_units = $&error"
.endc
.end
