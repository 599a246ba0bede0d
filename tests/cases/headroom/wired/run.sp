* run at ss, 1.2 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 85
.param vdd=1.2
.param f_l2=1227600000.0
.param f_l2_lo=1217370000.0
.param f_l2_hi=1237830000.0
.param f_l1=1575420000.0
.param f_l1_lo=1565190000.0
.param f_l1_hi=1585650000.0
.param cload=2e-13
.param rsource=50
.param q_offchip=40
.param t_ref=290
.param ip3_l2_f1=1225000000.0
.param ip3_l2_f2=1230000000.0
.param ip3_l1_f1=1575000000.0
.param ip3_l1_f2=1580000000.0
.param ip3_pin_dbm=-35
.param ip3_pin_low_dbm=-45
.param k_f_lo=100000000.0
.param k_f_hi=20000000000.0
.include cells.spice
x1 rfin e1 outp outn iref vdd 0 gnss_lna
VDD vdd 0 {vdd}
IREF vdd iref {iref_a}
CPAD1 rfin 0 30f m=1
XDESDP1 vdd rfin 0 diodevdd_2kv m=1
XDESDN1 vdd rfin 0 diodevss_2kv m=1
CPAD2 e1 0 30f m=1
XDESDP2 vdd e1 0 diodevdd_2kv m=1
XDESDN2 vdd e1 0 diodevss_2kv m=1
VIN rfin 0 0
LS e1 lsr {ls_h} m=1
RLS lsr 0 {twopi*f_l2*ls_h/q_offchip} m=1
CLP outp 0 {cload} m=1
CLN outn 0 {cload} m=1
.param twopi=6.283185307179586 iref_a=0.00036 ls_h=1.2e-09 l1_h=6e-10 c1_f=2.2e-11 l2_h=1.1e-08
.control
op
let idd_ma = -i(VDD) * 1000
print idd_ma
print all > supply_op.txt
show n : vds vdss
.endc
.param vdd=1.2
.param f_l2=1227600000.0
.param f_l2_lo=1217370000.0
.param f_l2_hi=1237830000.0
.param f_l1=1575420000.0
.param f_l1_lo=1565190000.0
.param f_l1_hi=1585650000.0
.param cload=2e-13
.param rsource=50
.param q_offchip=40
.param t_ref=290
.param ip3_l2_f1=1225000000.0
.param ip3_l2_f2=1230000000.0
.param ip3_l1_f1=1575000000.0
.param ip3_l1_f2=1580000000.0
.param ip3_pin_dbm=-35
.param ip3_pin_low_dbm=-45
.param k_f_lo=100000000.0
.param k_f_hi=20000000000.0
.end
