* gnss_lna after make wired, slow_hot run of the supply bench, cut to its nMOS and npn13G2 lines
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X1 x__label5xt2 vdd__label3xt7 outn__label7xt1 vss__label0xt20 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 outn__label7xt0 vdd__label3xt7 x__label5xt0 vss__label0xt17 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X8 df__a_57074_24760t1 gf sf vss__label0xt0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X11 outp__label8xt1 vdd__label3xt6 y__label6xt1 vss__label0xt27 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X12 outp__label8xt3 vdd__label3xt6 y__label6xt3 vss__label0xt31 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X14 x__label5xt3 vdd__label3xt7 outn__label7xt2 vss__label0xt22 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 outn__label7xt2 vdd__label3xt7 x__label5xt2 vss__label0xt21 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X16 x__label5xt1 vdd__label3xt7 outn__label7xt0 vss__label0xt18 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X19 sf gf df__a_57074_24760t1 vss__label0xt0 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X20 y__label6xt2 vdd__label3xt6 outp__label8xt1 vss__label0xt28 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X21 y__label6xt4 vdd__label3xt6 outp__label8xt3 vss__label0xt32 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X23 outn__label7xt3 vdd__label3xt7 x__label5xt3 vss__label0xt23 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X24 outp__label8xt0 vdd__label3xt6 y__label6xt0 vss__label0xt25 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X28 outn__label7xt1 vdd__label3xt7 x__label5xt1 vss__label0xt19 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X34 outp__label8xt2 vdd__label3xt6 y__label6xt2 vss__label0xt29 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X36 sf gf df__a_57074_24760t0 vss__label0xt0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X39 x__label5xt4 vdd__label3xt7 outn__label7xt3 vss__label0xt24 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X40 y__label6xt1 vdd__label3xt6 outp__label8xt0 vss__label0xt26 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X41 y__label6xt3 vdd__label3xt6 outp__label8xt2 vss__label0xt30 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X42 df__a_57074_24760t0 gf sf vss__label0xt0 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X45 x__hbt1 b1__hbt1 e1__hbt1 vss npn13g2 nx=3
X46 x__hbt2 b1__hbt2 e1__hbt2 vss npn13g2 nx=3
X47 x__hbt3 b1__hbt3 e1__hbt3 vss npn13g2 nx=3
X48 x__hbt4 b1__hbt4 e1__hbt4 vss npn13g2 nx=3
X49 y__hbt1 b2__hbt1 vss vss npn13g2 nx=3
X50 y__hbt2 b2__hbt2 vss vss npn13g2 nx=3
X51 y__hbt3 b2__hbt3 vss vss npn13g2 nx=3
X52 y__hbt4 b2__hbt4 vss vss npn13g2 nx=3
X53 y__hbt5 b2__hbt5 vss vss npn13g2 nx=3
X54 vss vss vss vss npn13g2 nx=3
X55 vss vss vss vss npn13g2 nx=3
XQR iref vbr vss vss npn13g2 nx=2
XQT sf bt vss vss npn13g2 nx=4
.ends gnss_lna
