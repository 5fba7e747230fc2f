.subckt interstage p1 p2 pct s1 s2 sct vss
lpa p1 pa 33.33p ; 100 pH in all, with the collector capacitance, resonates at 61 GHz
rpa pa pct 1.257 ; half the winding loss, Q = 15 at 60 GHz
lpb pct pb 33.33p
rpb pb p2 1.257
lsa s1 sa 16.67p ; 50 pH in all, with the next stage's base capacitance
rsa sa sct 0.628 ; half the winding loss, Q = 15 at 60 GHz
lsb sct sb 16.67p
rsb sb s2 0.628

* halves of one winding couple at 0.5, and each half at 0.45 to both halves of the other,
* so the differential coupling is (0.45 + 0.45)/(1 + 0.5) = 0.6
kpp lpa lpb 0.5
kss lsa lsb 0.5
kps1 lpa lsa 0.45
kps2 lpb lsb 0.45
kps3 lpa lsb 0.45
kps4 lpb lsa 0.45

* tuning
xcp p1 p2 cap_cmim w=3.21u l=3.21u ; 15.5 fF, primary tank
xcs s1 s2 cap_cmim w=3.78u l=3.78u ; 21.4 fF, secondary tank
xrsh p1 p2 vss rppd w=10.0u l=7.73u ; 208 ohm, sets the stage gain, so K holds as CN/Ccb moves

* pct bypass
xcpct pct pct_damp cap_cmim w=25.82u l=25.82u ; 1 pF, well below the band
xrpct pct_damp vss vss rppd w=10.0u l=0.50u ; 20 ohm, damps the common mode, where CN adds to Ccb

* sct bypass
xcsct sct sct_damp cap_cmim w=25.82u l=25.82u ; 1 pF, well below the band
xrsct sct_damp vss vss rppd w=10.0u l=0.50u ; 20 ohm, damps the common mode, where CN adds to Ccb
.ends interstage
