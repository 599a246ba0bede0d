* gnss_lna, a small case with a capacitor that has lost its value
.subckt gnss_lna rfin e1 outp outn iref vdd vss
Cw0 rfin vss 100e-15
Cw1 b1 vss
Cw2 e1 vss 60e-15
.ends
