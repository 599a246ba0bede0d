* gnss_lna case, extracted with the wiring to the npn13G2 terminals
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X2 b1__label1xt2 rfin__label9xt1 cap_cmim l=70u w=70u
X7 b1__label1xt3 rfin__label9xt0 cap_cmim l=70u w=70u
X1 x__label5xt4 vdd__label3xt7 outn__label7xt1 vss__label0xt20 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 outn__label7xt0 vdd__label3xt7 x__label5xt2 vss__label0xt17 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 vdd__label3xt2 outn__label7xt4 vss__label0xt7 rppd l=1.4u w=4u b=0 postsim=1
X29 gf__a_55604_30400t0 vdd__label3xt0 vss__label0xt3 rppd l=20u w=0.5u b=1 ps=0.18u postsim=1
X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=3
X46 x__hbt2 b1__hbt2 e1__hbt2 vss npn13g2 nx=3
X49 y__hbt1 b2__hbt1 vss vss npn13g2 nx=3
X50 y__hbt2 b2__hbt2 vss vss
+ npn13g2 nx=3
X54 vss vss vss vss npn13g2 nx=3
XQR iref vbr vss vss npn13g2 nx=2
Cw0 b1 vss 3.30208e-16
Rhbt_b1_0_1 b1 b1__hbt1 3.7
Rhbt_b1_0_2 b1 b1__hbt2 3.9
.ends gnss_lna
