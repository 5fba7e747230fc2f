.subckt balun_out p1 p2 pct s1 s2 vss
lpa p1 pa 98.67p ; 296 pH in all, with the output pair's collectors, resonates at 61 GHz
rpa pa pct 3.720 ; half the winding loss, Q = 15 at 60 GHz
lpb pct pb 98.67p
rpb pb p2 3.720
lsa s1 sa 55.33p ; 166 pH in all, 50 ohm side of the output match
rsa sa smid 2.086 ; half the winding loss, Q = 15 at 60 GHz
lsb smid sb 55.33p
rsb sb s2 2.086

* halves of one winding couple at 0.5, and each half at 0.45 to both halves of the other,
* so the differential coupling is (0.45 + 0.45)/(1 + 0.5) = 0.6
kpp lpa lpb 0.5
kss lsa lsb 0.5
kps1 lpa lsa 0.45
kps2 lpb lsb 0.45
kps3 lpa lsb 0.45
kps4 lpb lsa 0.45

* tuning
xcp p1 p2 cap_cmim w=2.89u l=2.89u ; 12.5 fF, primary tank
xcs s1 s2 cap_cmim w=3.59u l=3.59u ; 19.3 fF, secondary tank, trims the output match
xrsh p1 p2 vss rppd w=10.0u l=13.19u ; 350 ohm, sets the output stage gain and S22 bandwidth

* pct bypass
xcpct pct pct_damp cap_cmim w=25.82u l=25.82u ; 1 pF, well below the band
xrpct pct_damp vss vss rppd w=10.0u l=0.50u ; 20 ohm, damps the common mode, where CN adds to Ccb
.ends balun_out
