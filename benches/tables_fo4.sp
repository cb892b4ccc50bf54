FO4 delay of 3-fin inverters in three threshold flavours
.param wire_scale=1

vdd vdd 0 {vdd}
vstimulus stimulus 0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
Rsource stimulus in 100
Cw_in in 0 {0.15f*wire_scale}

.subckt tables_inverter_rvt in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=3
Np out in vdd vdd pmos_rvt l=20n nfin=3
.ends tables_inverter_rvt

.subckt tables_inverter_lvt in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=3
Np out in vdd vdd pmos_lvt l=20n nfin=3
.ends tables_inverter_lvt

.subckt tables_inverter_slvt in out vdd vss
Nn out in vss vss nmos_slvt l=20n nfin=3
Np out in vdd vdd pmos_slvt l=20n nfin=3
.ends tables_inverter_slvt

* the measured stage is n2 to n3, with a fanout-4 input slope and fanout-4 loads that switch their own fanout 4
.subckt tables_fo4_rvt in n2 n3 vdd vss cw=0
X0 in n1 vdd vss tables_inverter_rvt
X1 n1 n2 vdd vss tables_inverter_rvt
Xside1a n1 m1a vdd vss tables_inverter_rvt
Xside1b n1 m1b vdd vss tables_inverter_rvt
Xside1c n1 m1c vdd vss tables_inverter_rvt
X2 n2 n3 vdd vss tables_inverter_rvt
Xside2a n2 m2a vdd vss tables_inverter_rvt
Xside2b n2 m2b vdd vss tables_inverter_rvt
Xside2c n2 m2c vdd vss tables_inverter_rvt
X3 n3 n4 vdd vss tables_inverter_rvt
Xside3a n3 m3a vdd vss tables_inverter_rvt
Xside3b n3 m3b vdd vss tables_inverter_rvt
Xside3c n3 m3c vdd vss tables_inverter_rvt
Xload3a0 m3a o3a0 vdd vss tables_inverter_rvt
Xload3a1 m3a o3a1 vdd vss tables_inverter_rvt
Xload3a2 m3a o3a2 vdd vss tables_inverter_rvt
Xload3a3 m3a o3a3 vdd vss tables_inverter_rvt
Xload3b0 m3b o3b0 vdd vss tables_inverter_rvt
Xload3b1 m3b o3b1 vdd vss tables_inverter_rvt
Xload3b2 m3b o3b2 vdd vss tables_inverter_rvt
Xload3b3 m3b o3b3 vdd vss tables_inverter_rvt
Xload3c0 m3c o3c0 vdd vss tables_inverter_rvt
Xload3c1 m3c o3c1 vdd vss tables_inverter_rvt
Xload3c2 m3c o3c2 vdd vss tables_inverter_rvt
Xload3c3 m3c o3c3 vdd vss tables_inverter_rvt
Xload40 n4 o40 vdd vss tables_inverter_rvt
Xload41 n4 o41 vdd vss tables_inverter_rvt
Xload42 n4 o42 vdd vss tables_inverter_rvt
Xload43 n4 o43 vdd vss tables_inverter_rvt
C_n1 n1 vss {cw}
C_n2 n2 vss {cw}
C_n3 n3 vss {cw}
C_n4 n4 vss {cw}
C_m1a m1a vss {cw}
C_m1b m1b vss {cw}
C_m1c m1c vss {cw}
C_m2a m2a vss {cw}
C_m2b m2b vss {cw}
C_m2c m2c vss {cw}
C_m3a m3a vss {cw}
C_m3b m3b vss {cw}
C_m3c m3c vss {cw}
C_o3a0 o3a0 vss {cw}
C_o3a1 o3a1 vss {cw}
C_o3a2 o3a2 vss {cw}
C_o3a3 o3a3 vss {cw}
C_o3b0 o3b0 vss {cw}
C_o3b1 o3b1 vss {cw}
C_o3b2 o3b2 vss {cw}
C_o3b3 o3b3 vss {cw}
C_o3c0 o3c0 vss {cw}
C_o3c1 o3c1 vss {cw}
C_o3c2 o3c2 vss {cw}
C_o3c3 o3c3 vss {cw}
C_o40 o40 vss {cw}
C_o41 o41 vss {cw}
C_o42 o42 vss {cw}
C_o43 o43 vss {cw}
.ends tables_fo4_rvt

.subckt tables_fo4_lvt in n2 n3 vdd vss cw=0
X0 in n1 vdd vss tables_inverter_lvt
X1 n1 n2 vdd vss tables_inverter_lvt
Xside1a n1 m1a vdd vss tables_inverter_lvt
Xside1b n1 m1b vdd vss tables_inverter_lvt
Xside1c n1 m1c vdd vss tables_inverter_lvt
X2 n2 n3 vdd vss tables_inverter_lvt
Xside2a n2 m2a vdd vss tables_inverter_lvt
Xside2b n2 m2b vdd vss tables_inverter_lvt
Xside2c n2 m2c vdd vss tables_inverter_lvt
X3 n3 n4 vdd vss tables_inverter_lvt
Xside3a n3 m3a vdd vss tables_inverter_lvt
Xside3b n3 m3b vdd vss tables_inverter_lvt
Xside3c n3 m3c vdd vss tables_inverter_lvt
Xload3a0 m3a o3a0 vdd vss tables_inverter_lvt
Xload3a1 m3a o3a1 vdd vss tables_inverter_lvt
Xload3a2 m3a o3a2 vdd vss tables_inverter_lvt
Xload3a3 m3a o3a3 vdd vss tables_inverter_lvt
Xload3b0 m3b o3b0 vdd vss tables_inverter_lvt
Xload3b1 m3b o3b1 vdd vss tables_inverter_lvt
Xload3b2 m3b o3b2 vdd vss tables_inverter_lvt
Xload3b3 m3b o3b3 vdd vss tables_inverter_lvt
Xload3c0 m3c o3c0 vdd vss tables_inverter_lvt
Xload3c1 m3c o3c1 vdd vss tables_inverter_lvt
Xload3c2 m3c o3c2 vdd vss tables_inverter_lvt
Xload3c3 m3c o3c3 vdd vss tables_inverter_lvt
Xload40 n4 o40 vdd vss tables_inverter_lvt
Xload41 n4 o41 vdd vss tables_inverter_lvt
Xload42 n4 o42 vdd vss tables_inverter_lvt
Xload43 n4 o43 vdd vss tables_inverter_lvt
C_n1 n1 vss {cw}
C_n2 n2 vss {cw}
C_n3 n3 vss {cw}
C_n4 n4 vss {cw}
C_m1a m1a vss {cw}
C_m1b m1b vss {cw}
C_m1c m1c vss {cw}
C_m2a m2a vss {cw}
C_m2b m2b vss {cw}
C_m2c m2c vss {cw}
C_m3a m3a vss {cw}
C_m3b m3b vss {cw}
C_m3c m3c vss {cw}
C_o3a0 o3a0 vss {cw}
C_o3a1 o3a1 vss {cw}
C_o3a2 o3a2 vss {cw}
C_o3a3 o3a3 vss {cw}
C_o3b0 o3b0 vss {cw}
C_o3b1 o3b1 vss {cw}
C_o3b2 o3b2 vss {cw}
C_o3b3 o3b3 vss {cw}
C_o3c0 o3c0 vss {cw}
C_o3c1 o3c1 vss {cw}
C_o3c2 o3c2 vss {cw}
C_o3c3 o3c3 vss {cw}
C_o40 o40 vss {cw}
C_o41 o41 vss {cw}
C_o42 o42 vss {cw}
C_o43 o43 vss {cw}
.ends tables_fo4_lvt

.subckt tables_fo4_slvt in n2 n3 vdd vss cw=0
X0 in n1 vdd vss tables_inverter_slvt
X1 n1 n2 vdd vss tables_inverter_slvt
Xside1a n1 m1a vdd vss tables_inverter_slvt
Xside1b n1 m1b vdd vss tables_inverter_slvt
Xside1c n1 m1c vdd vss tables_inverter_slvt
X2 n2 n3 vdd vss tables_inverter_slvt
Xside2a n2 m2a vdd vss tables_inverter_slvt
Xside2b n2 m2b vdd vss tables_inverter_slvt
Xside2c n2 m2c vdd vss tables_inverter_slvt
X3 n3 n4 vdd vss tables_inverter_slvt
Xside3a n3 m3a vdd vss tables_inverter_slvt
Xside3b n3 m3b vdd vss tables_inverter_slvt
Xside3c n3 m3c vdd vss tables_inverter_slvt
Xload3a0 m3a o3a0 vdd vss tables_inverter_slvt
Xload3a1 m3a o3a1 vdd vss tables_inverter_slvt
Xload3a2 m3a o3a2 vdd vss tables_inverter_slvt
Xload3a3 m3a o3a3 vdd vss tables_inverter_slvt
Xload3b0 m3b o3b0 vdd vss tables_inverter_slvt
Xload3b1 m3b o3b1 vdd vss tables_inverter_slvt
Xload3b2 m3b o3b2 vdd vss tables_inverter_slvt
Xload3b3 m3b o3b3 vdd vss tables_inverter_slvt
Xload3c0 m3c o3c0 vdd vss tables_inverter_slvt
Xload3c1 m3c o3c1 vdd vss tables_inverter_slvt
Xload3c2 m3c o3c2 vdd vss tables_inverter_slvt
Xload3c3 m3c o3c3 vdd vss tables_inverter_slvt
Xload40 n4 o40 vdd vss tables_inverter_slvt
Xload41 n4 o41 vdd vss tables_inverter_slvt
Xload42 n4 o42 vdd vss tables_inverter_slvt
Xload43 n4 o43 vdd vss tables_inverter_slvt
C_n1 n1 vss {cw}
C_n2 n2 vss {cw}
C_n3 n3 vss {cw}
C_n4 n4 vss {cw}
C_m1a m1a vss {cw}
C_m1b m1b vss {cw}
C_m1c m1c vss {cw}
C_m2a m2a vss {cw}
C_m2b m2b vss {cw}
C_m2c m2c vss {cw}
C_m3a m3a vss {cw}
C_m3b m3b vss {cw}
C_m3c m3c vss {cw}
C_o3a0 o3a0 vss {cw}
C_o3a1 o3a1 vss {cw}
C_o3a2 o3a2 vss {cw}
C_o3a3 o3a3 vss {cw}
C_o3b0 o3b0 vss {cw}
C_o3b1 o3b1 vss {cw}
C_o3b2 o3b2 vss {cw}
C_o3b3 o3b3 vss {cw}
C_o3c0 o3c0 vss {cw}
C_o3c1 o3c1 vss {cw}
C_o3c2 o3c2 vss {cw}
C_o3c3 o3c3 vss {cw}
C_o40 o40 vss {cw}
C_o41 o41 vss {cw}
C_o42 o42 vss {cw}
C_o43 o43 vss {cw}
.ends tables_fo4_slvt

* bare fanout-4 load and the same with the project's per-net wire load
Xfo4_rvt in rvt_n2 rvt_n3 vdd 0 tables_fo4_rvt cw=0
Xwire_rvt in rvt_wire_n2 rvt_wire_n3 vdd 0 tables_fo4_rvt cw={0.15f*wire_scale}
Xfo4_lvt in lvt_n2 lvt_n3 vdd 0 tables_fo4_lvt cw=0
Xwire_lvt in lvt_wire_n2 lvt_wire_n3 vdd 0 tables_fo4_lvt cw={0.15f*wire_scale}
Xfo4_slvt in slvt_n2 slvt_n3 vdd 0 tables_fo4_slvt cw=0
Xwire_slvt in slvt_wire_n2 slvt_wire_n3 vdd 0 tables_fo4_slvt cw={0.15f*wire_scale}

.tran 0.1p 320p
.meas tran fo4_rvt_fall trig v(rvt_n2) val={vdd/2} rise=1 targ v(rvt_n3) val={vdd/2} fall=1
.meas tran fo4_rvt_rise trig v(rvt_n2) val={vdd/2} fall=1 targ v(rvt_n3) val={vdd/2} rise=1
.meas tran fo4_rvt param='(fo4_rvt_fall+fo4_rvt_rise)/2'
.meas tran wire_rvt_fall trig v(rvt_wire_n2) val={vdd/2} rise=1 targ v(rvt_wire_n3) val={vdd/2} fall=1
.meas tran wire_rvt_rise trig v(rvt_wire_n2) val={vdd/2} fall=1 targ v(rvt_wire_n3) val={vdd/2} rise=1
.meas tran wire_rvt param='(wire_rvt_fall+wire_rvt_rise)/2'
.meas tran fo4_lvt_fall trig v(lvt_n2) val={vdd/2} rise=1 targ v(lvt_n3) val={vdd/2} fall=1
.meas tran fo4_lvt_rise trig v(lvt_n2) val={vdd/2} fall=1 targ v(lvt_n3) val={vdd/2} rise=1
.meas tran fo4_lvt param='(fo4_lvt_fall+fo4_lvt_rise)/2'
.meas tran wire_lvt_fall trig v(lvt_wire_n2) val={vdd/2} rise=1 targ v(lvt_wire_n3) val={vdd/2} fall=1
.meas tran wire_lvt_rise trig v(lvt_wire_n2) val={vdd/2} fall=1 targ v(lvt_wire_n3) val={vdd/2} rise=1
.meas tran wire_lvt param='(wire_lvt_fall+wire_lvt_rise)/2'
.meas tran fo4_slvt_fall trig v(slvt_n2) val={vdd/2} rise=1 targ v(slvt_n3) val={vdd/2} fall=1
.meas tran fo4_slvt_rise trig v(slvt_n2) val={vdd/2} fall=1 targ v(slvt_n3) val={vdd/2} rise=1
.meas tran fo4_slvt param='(fo4_slvt_fall+fo4_slvt_rise)/2'
.meas tran wire_slvt_fall trig v(slvt_wire_n2) val={vdd/2} rise=1 targ v(slvt_wire_n3) val={vdd/2} fall=1
.meas tran wire_slvt_rise trig v(slvt_wire_n2) val={vdd/2} fall=1 targ v(slvt_wire_n3) val={vdd/2} rise=1
.meas tran wire_slvt param='(wire_slvt_fall+wire_slvt_rise)/2'
.end
