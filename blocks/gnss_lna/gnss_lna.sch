v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=e1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[3:0]
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.unit_nx))"
}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2[1:0]
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.unit_nx))"
}
C {lab_pin.sym} 620 -30 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l35 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.unit_nx))"
}
C {lab_pin.sym} 1060 -30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 30 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.unit_nx))"
}
C {lab_pin.sym} 1200 -30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CIN1
model=cap_cmim
w="tcleval($::sz(cmim.cin.w)e-6)"
l="tcleval($::sz(cmim.cin.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 1 {name=l54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 230 0 1 {name=l55 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=CIN2
model=cap_cmim
w="tcleval($::sz(cmim.cin.w)e-6)"
l="tcleval($::sz(cmim.cin.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 170 0 1 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 120 230 0 1 {name=l58 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=CIN3
model=cap_cmim
w="tcleval($::sz(cmim.cin.w)e-6)"
l="tcleval($::sz(cmim.cin.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 170 0 1 {name=l60 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 230 0 1 {name=l61 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CIN4
model=cap_cmim
w="tcleval($::sz(cmim.cin.w)e-6)"
l="tcleval($::sz(cmim.cin.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 170 0 1 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 360 230 0 1 {name=l64 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CEX
model=cap_cmim
w="tcleval($::sz(cmim.cex.w)e-6)"
l="tcleval($::sz(cmim.cex.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 230 0 1 {name=l67 sig_type=std_logic lab=e1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3
l="tcleval($::sz(cascode.l)u)"
w="tcleval($::sz(cascode.w)u)"
ng="tcleval($::sz(cascode.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M4
l="tcleval($::sz(cascode.l)u)"
w="tcleval($::sz(cascode.w)u)"
ng="tcleval($::sz(cascode.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -300 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l76 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RL1
w="tcleval($::sz(rppd.rl.w)e-6)"
l="tcleval($::sz(rppd.rl.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rl.b))"
m=1
}
C {lab_pin.sym} 400 -330 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=l80 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=RL2
w="tcleval($::sz(rppd.rl.w)e-6)"
l="tcleval($::sz(rppd.rl.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rl.b))"
m=1
}
C {lab_pin.sym} 520 -330 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l83 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CC
model=cap_cmim
w="tcleval($::sz(cmim.cc.w)e-6)"
l="tcleval($::sz(cmim.cc.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 170 0 1 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 230 0 1 {name=l86 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=CL
model=cap_cmim
w="tcleval($::sz(cmim.cl.w)e-6)"
l="tcleval($::sz(cmim.cl.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 760 170 0 1 {name=l88 sig_type=std_logic lab=b2}
C {lab_pin.sym} 760 230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CF1
model=cap_cmim
w="tcleval($::sz(cmim.cf1.w)e-6)"
l="tcleval($::sz(cmim.cf1.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 370 0 1 {name=l91 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 430 0 1 {name=l92 sig_type=std_logic lab=gf}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=RGF
w="tcleval($::sz(rppd.rgf.w)e-6)"
l="tcleval($::sz(rppd.rgf.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rgf.b))"
m=1
}
C {lab_pin.sym} 120 370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l95 sig_type=std_logic lab=gf}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=MF
l="tcleval($::sz(feedforward.l)u)"
w="tcleval($::sz(feedforward.w)u)"
ng="tcleval($::sz(feedforward.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 370 0 1 {name=l97 sig_type=std_logic lab=df}
C {lab_pin.sym} 260 400 0 0 {name=l98 sig_type=std_logic lab=gf}
C {lab_pin.sym} 300 430 0 1 {name=l99 sig_type=std_logic lab=sf}
C {lab_pin.sym} 300 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 440 400 0 0 {name=RD
w="tcleval($::sz(rppd.rd.w)e-6)"
l="tcleval($::sz(rppd.rd.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rd.b))"
m=1
}
C {lab_pin.sym} 440 370 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 430 0 1 {name=l103 sig_type=std_logic lab=df}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.sink_nx))"
}
C {lab_pin.sym} 620 370 0 1 {name=l105 sig_type=std_logic lab=sf}
C {lab_pin.sym} 580 400 0 0 {name=l106 sig_type=std_logic lab=bt}
C {lab_pin.sym} 620 430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 400 0 0 {name=CSF1
model=cap_cmim
w="tcleval($::sz(cmim.csf.w)e-6)"
l="tcleval($::sz(cmim.csf.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 760 370 0 1 {name=l110 sig_type=std_logic lab=sf}
C {lab_pin.sym} 760 430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 400 0 0 {name=CSF2
model=cap_cmim
w="tcleval($::sz(cmim.csf.w)e-6)"
l="tcleval($::sz(cmim.csf.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 370 0 1 {name=l113 sig_type=std_logic lab=sf}
C {lab_pin.sym} 880 430 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CSF3
model=cap_cmim
w="tcleval($::sz(cmim.csf.w)e-6)"
l="tcleval($::sz(cmim.csf.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 370 0 1 {name=l116 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1000 430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CSF4
model=cap_cmim
w="tcleval($::sz(cmim.csf.w)e-6)"
l="tcleval($::sz(cmim.csf.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=l119 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1120 430 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RF
w="tcleval($::sz(rppd.rf.w)e-6)"
l="tcleval($::sz(rppd.rf.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rf.b))"
m=1
}
C {lab_pin.sym} 1300 370 0 1 {name=l122 sig_type=std_logic lab=df}
C {lab_pin.sym} 1300 430 0 1 {name=l123 sig_type=std_logic lab=ff}
C {sg13g2_pr/cap_cmim.sym} 1420 400 0 0 {name=CF2
model=cap_cmim
w="tcleval($::sz(cmim.cf2.w)e-6)"
l="tcleval($::sz(cmim.cf2.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l125 sig_type=std_logic lab=ff}
C {lab_pin.sym} 1420 430 0 1 {name=l126 sig_type=std_logic lab=b2}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx="tcleval($::sz(hbt.replica_nx))"
}
C {lab_pin.sym} 20 570 0 1 {name=l128 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 600 0 0 {name=l129 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 630 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 160 600 0 0 {name=RR
w="tcleval($::sz(rppd.rr.w)e-6)"
l="tcleval($::sz(rppd.rr.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rr.b))"
m=1
}
C {lab_pin.sym} 160 570 0 1 {name=l133 sig_type=std_logic lab=iref}
C {lab_pin.sym} 160 630 0 1 {name=l134 sig_type=std_logic lab=vbr}
C {sg13g2_pr/rppd.sym} 280 600 0 0 {name=RB1
w="tcleval($::sz(rppd.rb.w)e-6)"
l="tcleval($::sz(rppd.rb.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rb.b))"
m=1
}
C {lab_pin.sym} 280 570 0 1 {name=l136 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 630 0 1 {name=l137 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RB2
w="tcleval($::sz(rppd.rb2.w)e-6)"
l="tcleval($::sz(rppd.rb2.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rb2.b))"
m=1
}
C {lab_pin.sym} 400 570 0 1 {name=l139 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 630 0 1 {name=l140 sig_type=std_logic lab=b2}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RBT
w="tcleval($::sz(rppd.rbt.w)e-6)"
l="tcleval($::sz(rppd.rbt.l)e-6)"
model=rppd
body=vss
spiceprefix=X
b="tcleval($::sz(rppd.rbt.b))"
m=1
}
C {lab_pin.sym} 520 570 0 1 {name=l142 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 630 0 1 {name=l143 sig_type=std_logic lab=bt}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=CVB
model=cap_cmim
w="tcleval($::sz(cmim.cvb.w)e-6)"
l="tcleval($::sz(cmim.cvb.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 570 0 1 {name=l145 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 630 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CDEC1
model=cap_cmim
w="tcleval($::sz(cmim.cdec.w)e-6)"
l="tcleval($::sz(cmim.cdec.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 570 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 600 0 0 {name=CDEC2
model=cap_cmim
w="tcleval($::sz(cmim.cdec.w)e-6)"
l="tcleval($::sz(cmim.cdec.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l152 sig_type=std_logic lab=vss}
