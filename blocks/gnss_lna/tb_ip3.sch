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
C {vsource.sym} -1100 -100 0 0 {name=VT1
value="dc 0 sin(0 \{amp\} \{tone1\})"
savecurrent=false}
C {lab_pin.sym} -1100 -130 0 1 {name=l43 sig_type=std_logic lab=src}
C {lab_pin.sym} -1100 -70 0 1 {name=l44 sig_type=std_logic lab=tone}
C {vsource.sym} -1100 0 0 0 {name=VT2
value="dc 0 sin(0 \{amp\} \{tone2\})"
savecurrent=false}
C {lab_pin.sym} -1100 -30 0 1 {name=l91 sig_type=std_logic lab=tone}
C {lab_pin.sym} -1100 30 0 1 {name=l92 sig_type=std_logic lab=0}
C {res.sym} -1000 -200 0 0 {name=RSRC
value=\{rsource\}
m=1}
C {lab_pin.sym} -1000 -230 0 1 {name=l89 sig_type=std_logic lab=src}
C {lab_pin.sym} -1000 -170 0 1 {name=l90 sig_type=std_logic lab=p1}
C {ind.sym} -900 -200 0 0 {name=L1
value=\{l1_h\}
m=1}
C {lab_pin.sym} -900 -230 0 1 {name=l46 sig_type=std_logic lab=p1}
C {lab_pin.sym} -900 -170 0 1 {name=l47 sig_type=std_logic lab=l1r}
C {res.sym} -900 -100 0 0 {name=RL1
value="\{twopi*fc*l1_h/q_offchip\}"
m=1}
C {lab_pin.sym} -900 -130 0 1 {name=l49 sig_type=std_logic lab=l1r}
C {lab_pin.sym} -900 -70 0 1 {name=l50 sig_type=std_logic lab=n1}
C {capa.sym} -800 -200 0 0 {name=C1
value=\{c1_f\}
m=1}
C {lab_pin.sym} -800 -230 0 1 {name=l52 sig_type=std_logic lab=p1}
C {lab_pin.sym} -800 -170 0 1 {name=l53 sig_type=std_logic lab=c1r}
C {res.sym} -800 -100 0 0 {name=RC1
value="\{1/(twopi*fc*c1_f*q_offchip)\}"
m=1}
C {lab_pin.sym} -800 -130 0 1 {name=l55 sig_type=std_logic lab=c1r}
C {lab_pin.sym} -800 -70 0 1 {name=l56 sig_type=std_logic lab=n1}
C {ind.sym} -700 -200 0 0 {name=L2
value=\{l2_h\}
m=1}
C {lab_pin.sym} -700 -230 0 1 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} -700 -170 0 1 {name=l59 sig_type=std_logic lab=l2r}
C {res.sym} -700 -100 0 0 {name=RL2
value="\{twopi*fc*l2_h/q_offchip\}"
m=1}
C {lab_pin.sym} -700 -130 0 1 {name=l61 sig_type=std_logic lab=l2r}
C {lab_pin.sym} -700 -70 0 1 {name=l62 sig_type=std_logic lab=rfin}
C {ind.sym} -400 -200 0 0 {name=LS
value=\{ls_h\}
m=1}
C {lab_pin.sym} -400 -230 0 1 {name=l64 sig_type=std_logic lab=e1}
C {lab_pin.sym} -400 -170 0 1 {name=l65 sig_type=std_logic lab=lsr}
C {res.sym} -400 -100 0 0 {name=RLS
value="\{twopi*fc*ls_h/q_offchip\}"
m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l67 sig_type=std_logic lab=lsr}
C {lab_pin.sym} -400 -70 0 1 {name=l68 sig_type=std_logic lab=0}
C {capa.sym} 300 -100 0 0 {name=CLP
value=\{cload\}
m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -70 0 1 {name=l71 sig_type=std_logic lab=0}
C {capa.sym} 400 -100 0 0 {name=CLN
value=\{cload\}
m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -70 0 1 {name=l74 sig_type=std_logic lab=0}
C {code_shown.sym} -1000 400 0 0 {name=BOARD
only_toplevel=false
value="tcleval(.param twopi=6.283185307179586 iref_a=$::sz(board.iref) ls_h=$::sz(board.ls) l1_h=$::sz(board.l1) c1_f=$::sz(board.c1) l2_h=$::sz(board.l2))"}
C {code_shown.sym} -400 400 0 0 {name=ANALYSIS
only_toplevel=false
value=".param band=0 level=0
.param fc=\{f_l2*(1-band)+f_l1*band\}
.param tone1=\{ip3_l2_f1*(1-band)+ip3_l1_f1*band\}
.param tone2=\{ip3_l2_f2*(1-band)+ip3_l1_f2*band\}
.param pin=\{ip3_pin_dbm*(1-level)+ip3_pin_low_dbm*level\}
* each tone's EMF amplitude for pin of available power into rsource
.param amp=\{sqrt(8*rsource*pow(10, (pin-30)/10))\}
.param step=10p settle=200n window=200n
.csparam tstep=\{step\}
.csparam tstop=\{settle+window-step\}
.csparam tstart=\{settle\}
.option method=gear reltol=1e-4
* the two EMFs, v(src) - v(tone) and v(tone), go with each run for the level check
.control
* L2 band, high level
alterparam band=0
alterparam level=0
reset
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn) v(src) v(tone)
write ip3_l2_high.raw v(outp) v(outn) v(src) v(tone)
* L2 band, low level
alterparam band=0
alterparam level=1
reset
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn) v(src) v(tone)
write ip3_l2_low.raw v(outp) v(outn) v(src) v(tone)
* L1 band, high level
alterparam band=1
alterparam level=0
reset
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn) v(src) v(tone)
write ip3_l1_high.raw v(outp) v(outn) v(src) v(tone)
* L1 band, low level
alterparam band=1
alterparam level=1
reset
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn) v(src) v(tone)
write ip3_l1_low.raw v(outp) v(outn) v(src) v(tone)
.endc"}
