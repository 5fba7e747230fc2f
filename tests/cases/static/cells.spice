.subckt rf_core a b vss
r1 a b 1k
.ends rf_core
