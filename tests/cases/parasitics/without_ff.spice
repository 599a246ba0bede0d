* gnss_lna, the small case without its net ff
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X0 b1__label1xt0 rfin__label9xt0 cap_cmim l=70u w=70u
X1 b1__label1xt1 e1__label10xt0 cap_cmim l=21.6u w=21.6u
XQ1 x__label5xt0 b1__label1xt1 e1__label10xt0 vss npn13g2 nx=3
X2 x__label5xt1 vdd outn__label7xt0 vss sg13_lv_nmos w=5u l=0.13u
X3 x__label5xt0 b2__label2xt0 cap_cmim l=7.8u w=12u
XQ2 y b2__label2xt0 vss vss npn13g2 nx=3
X4 y vdd outp vss sg13_lv_nmos w=5u l=0.13u
X5 sf gf df vss sg13_lv_nmos w=5u l=0.13u
X8 b1__label1xt0 iref vss rppd l=20u w=0.5u b=0
Rw0 rfin rfin__label9xt0 0.0663
Rw1 b1__label1xt0 b1__label1xt1 0.5
Rw2 e1 e1__label10xt0 0.17
Rw3 x__label5xt0 x__label5xt1 1.2
Rw4 b2__label2xt0 b2__label2xt1 0.8
Rfloat0 net_12_3 0 1e15
Cw0 rfin__label9xt0 vss 100e-15
Cw1 rfin vss 50e-15
Cw2 b1__label1xt0 b1__label1xt1 3e-15
Cw3 b1__label1xt0 e1__label10xt0 20e-15
Cw4 e1__label10xn1 b1__label1xt1 5e-15
Cw5 b1__label1xt1 iref 1e-15
Cw6 b1__label1xt0 vss 40e-15
Cw7 e1 vss 60e-15
Cw8 x__label5xt0 net_12_3 2e-15
Cw9 x__label5xt1 outn__label7xt0 15e-15
Cw10 x__label5xt0 vss 25e-15
Cw11 b2__label2xt0 vss 30e-15
Cw12 b2__label2xt1 e1__label10xt0 10e-15
Cw13 y vss
+ 20e-15
Cw14 y outp 15e-15
Cw15 outp vdd 10e-15
Cw16 outn__label7xt0 vss 10e-15
Cw17 gf vss 27e-15
Cw18 gf sf 1e-15
Cw19 df vss 11e-15
Cw22 net_12_3 vss 2.6e-15
.ends
