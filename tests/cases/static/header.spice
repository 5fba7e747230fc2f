* tt
.lib /models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4 gminfactor=3 pivrel=0.1
.temp 27
.param vdd=1.4
.param vddd=1.2
.param vcc_rail=1
