* gnss_lna, a small case with a device net that is neither a node of the model nor AC ground
.subckt gnss_lna rfin e1 outp outn iref vdd vss
X0 vb1 iref vss rppd l=20u w=0.5u b=0
Cw0 rfin vss 100e-15
Cw1 vb1 b1 2e-15
.ends
