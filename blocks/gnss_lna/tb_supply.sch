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
C {vsource.sym} -700 -100 0 0 {name=VIN
value=0
savecurrent=false}
C {lab_pin.sym} -700 -130 0 1 {name=l43 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -700 -70 0 1 {name=l44 sig_type=std_logic lab=0}
C {ind.sym} -400 -200 0 0 {name=LS
value=\{ls_h\}
m=1}
C {lab_pin.sym} -400 -230 0 1 {name=l46 sig_type=std_logic lab=e1}
C {lab_pin.sym} -400 -170 0 1 {name=l47 sig_type=std_logic lab=lsr}
C {res.sym} -400 -100 0 0 {name=RLS
value="\{twopi*f_l2*ls_h/q_offchip\}"
m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l49 sig_type=std_logic lab=lsr}
C {lab_pin.sym} -400 -70 0 1 {name=l50 sig_type=std_logic lab=0}
C {capa.sym} 300 -100 0 0 {name=CLP
value=\{cload\}
m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l52 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -70 0 1 {name=l53 sig_type=std_logic lab=0}
C {capa.sym} 400 -100 0 0 {name=CLN
value=\{cload\}
m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -70 0 1 {name=l56 sig_type=std_logic lab=0}
C {code_shown.sym} -1000 400 0 0 {name=BOARD
only_toplevel=false
value="tcleval(.param twopi=6.283185307179586 iref_a=$::sz(board.iref) ls_h=$::sz(board.ls) l1_h=$::sz(board.l1) c1_f=$::sz(board.c1) l2_h=$::sz(board.l2))"}
C {code_shown.sym} -400 400 0 0 {name=ANALYSIS
only_toplevel=false
value=".control
op
let idd_ma = -i(VDD) * 1000
print idd_ma
* every node and every nMOS, for the headroom script
print all > supply_op.txt
show n : vds vdss
.endc"}
