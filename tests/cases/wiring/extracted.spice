* gnss_lna case, two Q1 and two Q2 units as Magic extracts them
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X45 x b1 e1 vss npn13g2 nx=3
X46 x b1 e1 vss npn13g2 nx=3
X49 y b2 vss vss npn13g2 nx=3
X50 y b2 vss vss
+ npn13g2 nx=3
X54 vss vss vss vss npn13g2 nx=3
XQT sf bt vss vss npn13g2 nx=4
X6 b1 rfin cap_cmim l=70u w=70u
X31 b1__label1xt1 e1__label10xt0 cap_cmim l=21.5u w=21.5u
Rw0 rfin rfin__label9xt0 0.0663162
.ends gnss_lna
