v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gnss_lna.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -60 0 0 {name=l7 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -140 -20 0 0 {name=l8 sig_type=std_logic lab=e1}
C {lab_pin.sym} -140 20 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 -40 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 40 0 1 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 1 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=VDD
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -600 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -270 0 1 {name=l16 sig_type=std_logic lab=0}
C {isource.sym} -500 -300 0 0 {name=IREF
value="\{iref_a\}"}
C {lab_pin.sym} -500 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -270 0 1 {name=l19 sig_type=std_logic lab=iref}
C {capa.sym} -700 200 0 0 {name=CPAD1
value=30f
m=1}
C {lab_pin.sym} -700 170 0 1 {name=l21 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -700 230 0 1 {name=l22 sig_type=std_logic lab=0}
C {sg13g2_pr/diodevdd_2kv.sym} -600 200 0 0 {name=DESDP1
model=diodevdd_2kv
spiceprefix=X
m=1
}
C {lab_pin.sym} -600 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 230 0 1 {name=l25 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -630 200 0 0 {name=l26 sig_type=std_logic lab=0}
C {sg13g2_pr/diodevss_2kv.sym} -500 200 0 0 {name=DESDN1
model=diodevss_2kv
spiceprefix=X
m=1
}
C {lab_pin.sym} -530 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 170 0 1 {name=l29 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -500 230 0 1 {name=l30 sig_type=std_logic lab=0}
C {capa.sym} -400 200 0 0 {name=CPAD2
value=30f
m=1}
C {lab_pin.sym} -400 170 0 1 {name=l32 sig_type=std_logic lab=e1}
C {lab_pin.sym} -400 230 0 1 {name=l33 sig_type=std_logic lab=0}
C {sg13g2_pr/diodevdd_2kv.sym} -300 200 0 0 {name=DESDP2
model=diodevdd_2kv
spiceprefix=X
m=1
}
C {lab_pin.sym} -300 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 230 0 1 {name=l36 sig_type=std_logic lab=e1}
C {lab_pin.sym} -330 200 0 0 {name=l37 sig_type=std_logic lab=0}
C {sg13g2_pr/diodevss_2kv.sym} -200 200 0 0 {name=DESDN2
model=diodevss_2kv
spiceprefix=X
m=1
}
C {lab_pin.sym} -230 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 170 0 1 {name=l40 sig_type=std_logic lab=e1}
C {lab_pin.sym} -200 230 0 1 {name=l41 sig_type=std_logic lab=0}
C {code_shown.sym} -1000 400 0 0 {name=BOARD
only_toplevel=false
value="tcleval(.param twopi=6.283185307179586 iref_a=$::sz(board.iref) ls_h=$::sz(board.ls) l1_h=$::sz(board.l1) c1_f=$::sz(board.c1) l2_h=$::sz(board.l2))"}
C {code_shown.sym} -1600 400 0 0 {name=NETWORK
only_toplevel=false
value="* board: inductors with their R at L2's centre, C1 with its R at L1's centre, the lower of each
VP1 p1 0 dc 0 ac 1 portnum 1 z0='rsource'
L1 p1 l1r \{l1_h\}
RL1 l1r n1 \{twopi*f_l2*l1_h/q_offchip\}
C1 p1 c1r \{c1_f\}
RC1 c1r n1 \{1/(twopi*f_l1*c1_f*q_offchip)\}
L2 n1 l2r \{l2_h\}
RL2 l2r rfin \{twopi*f_l2*l2_h/q_offchip\}
LS e1 lsr \{ls_h\}
RLS lsr 0 \{twopi*f_l2*ls_h/q_offchip\}
CLP outp 0 \{cload\}
CLN outn 0 \{cload\}
* mixed-mode output ports: outp = cm + dm/2 and outn = cm - dm/2, AC-coupled to keep the outputs' bias
EPC pc 0 cm 0 1
EPD ps pc dm 0 0.5
VSP ps psc 0
CBP psc outp 1u
ENC nc 0 cm 0 1
END ns nc dm 0 -0.5
VSN ns nsc 0
CBN nsc outn 1u
FDP dm 0 VSP 0.5
FDN dm 0 VSN -0.5
FCP cm 0 VSP 1
FCN cm 0 VSN 1
VP2 dm 0 dc 0 ac 0 portnum 2 z0='2*rsource'
VP3 cm 0 dc 0 ac 0 portnum 3 z0='rsource/2'"}
C {code_shown.sym} -400 400 0 0 {name=ANALYSIS
only_toplevel=false
value="* start the decade sweep a little below k_f_lo, so that its last point falls on k_f_hi
.csparam flo=\{k_f_hi/pow(10, ceil(50*log10(k_f_hi/k_f_lo))/50)\}
.csparam fhi=\{k_f_hi\}
.control
sp dec 50 $&flo $&fhi
write stability.raw S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc"}
