.subckt balun_in p1 p2 s1 s2 sct vss
lpa p1 pa 53.33p ; 160 pH in all, 50 ohm side of the input match
rpa pa pmid 2.011 ; half the winding loss, Q = 15 at 60 GHz
lpb pmid pb 53.33p
rpb pb p2 2.011
lsa s1 sa 143.33p ; 430 pH in all, with the input pair's Cpi, centres the input match over the corners
rsa sa sct 5.404 ; half the winding loss, Q = 15 at 60 GHz
lsb sct sb 143.33p
rsb sb s2 5.404

* halves of one winding couple at 0.5, and each half at 0.45 to both halves of the other,
* so the differential coupling is (0.45 + 0.45)/(1 + 0.5) = 0.6
kpp lpa lpb 0.5
kss lsa lsb 0.5
kps1 lpa lsa 0.45
kps2 lpb lsb 0.45
kps3 lpa lsb 0.45
kps4 lpb lsa 0.45

* tuning
xcp p1 p2 cap_cmim w=2.00u l=2.00u ; 6.0 fF, shunt at the port, trims the match
xcs s1 s2 cap_cmim w=1.48u l=1.48u ; 3.3 fF, trims the input tank

* sct bypass
xcsct sct sct_damp cap_cmim w=25.82u l=25.82u ; 1 pF, well below the band
xrsct sct_damp vss vss rppd w=10.0u l=0.50u ; 20 ohm, damps the common mode, where CN adds to Ccb
.ends balun_in
