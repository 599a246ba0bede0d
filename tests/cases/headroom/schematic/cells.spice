* The cells of bench supply
* gnss_lna
.subckt gnss_lna rfin e1 outp outn iref vdd vss
XQ1[3] x b1 e1 vss npn13G2 nx=3
XQ1[2] x b1 e1 vss npn13G2 nx=3
XQ1[1] x b1 e1 vss npn13G2 nx=3
XQ1[0] x b1 e1 vss npn13G2 nx=3
XQ2[4] y b2 vss vss npn13G2 nx=3
XQ2[3] y b2 vss vss npn13G2 nx=3
XQ2[2] y b2 vss vss npn13G2 nx=3
XQ2[1] y b2 vss vss npn13G2 nx=3
XQ2[0] y b2 vss vss npn13G2 nx=3
XQD1 vss vss vss vss npn13G2 nx=3
XQD2 vss vss vss vss npn13G2 nx=3
XCIN1 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCIN2 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCIN3 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCIN4 b1 rfin cap_cmim w=70.0e-6 l=70.0e-6 m=1
XCEX b1 e1 cap_cmim w=21.5e-6 l=21.5e-6 m=1
XM3 outn vdd x vss sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XM4 outp vdd y vss sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XRL1 vdd outn vss rppd w=4.0e-6 l=1.4e-6 m=1 b=0
XRL2 vdd outp vss rppd w=4.0e-6 l=1.4e-6 m=1 b=0
XCC x b2 cap_cmim w=12.0e-6 l=8.75e-6 m=1
XCL b2 vss cap_cmim w=10.0e-6 l=23.65e-6 m=1
XCF1 b1 gf cap_cmim w=30.0e-6 l=30.0e-6 m=1
XRGF vdd gf vss rppd w=0.5e-6 l=20.0e-6 m=1 b=1
XMF df gf sf vss sg13_lv_nmos w=20.0u l=0.13u ng=4 m=1
XRD vdd df vss rppd w=2.0e-6 l=2.0e-6 m=1 b=0
XQT sf bt vss vss npn13G2 nx=4
XCSF1 sf vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
XCSF2 sf vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
XCSF3 sf vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
XCSF4 sf vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
XRF df ff vss rppd w=2.0e-6 l=2.0e-6 m=1 b=0
XCF2 ff b2 cap_cmim w=4.0e-6 l=4.0e-6 m=1
XQR iref vbr vss vss npn13G2 nx=2
XRR iref vbr vss rppd w=0.5e-6 l=30.0e-6 m=1 b=3
XRB1 iref b1 vss rppd w=0.5e-6 l=20.0e-6 m=1 b=0
XRB2 iref b2 vss rppd w=0.5e-6 l=20.0e-6 m=1 b=0
XRBT iref bt vss rppd w=0.5e-6 l=30.0e-6 m=1 b=1
XCVB iref vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
XCDEC1 vdd vss cap_cmim w=60.0e-6 l=60.0e-6 m=1
XCDEC2 vdd vss cap_cmim w=60.0e-6 l=60.0e-6 m=1
.ends gnss_lna
