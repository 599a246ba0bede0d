** gnss_lna case, schematic netlist as xschem writes it
.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1[1] x b1 e1 vss npn13G2 Nx=3
XQ1[0] x b1 e1 vss npn13G2 Nx=3
XQ2[1] y b2 vss vss npn13G2 Nx=3
XQ2[0] y b2 vss vss npn13G2 Nx=3
XQD1 vss vss vss vss npn13G2 Nx=3
XQR iref vbr vss vss npn13G2 Nx=2
XCIN1 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XM3 outn vdd x vss sg13_lv_nmos w=10.0u l=0.13u ng=2 m=1
XRL1 vdd outn vss rppd w=4.0e-6 l=1.4e-6 m=1 b=0
XRGF vdd gf vss rppd w=0.5e-6 l=20.0e-6 m=1 b=1
.ends
