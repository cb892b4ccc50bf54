.subckt threshold_dac outp outn mag5 mag4 mag3 mag2 mag1 mag0 sign integ ibias vdd vss

* unit reference
Nreference_sink fold ibias vss vss nmos_lvt l=20n nfin=1 $ 20 ua at the bias contract, fixed over the calibration code
Nreference_fold fold fold vdd vdd pmos_lvt l=20n nfin=4
Nreference_copy unit fold vdd vdd pmos_lvt l=20n nfin=4
Nunit unit unit vss vss nmos_lvt l=20n nfin=18 $ 1.1 ua a fin, one code 3.6 mv at 16 gbd and 3.3 mv at 8 gbd at tt, summer bench
* unit gate filtered near 80 mhz (100 kohm, 20 ff), so the noise of the reference reaches the outer slicers band-limited
Runit_filter unit unit_gate {100k*res_scale}
Cunit_filter unit_gate vss {20f*cap_scale}

* sink cells, static with the code
Nsink0_source sink0 unit_gate vss vss nmos_lvt l=20n nfin=1
Nsink0_switch steer mag0 sink0 vss nmos_slvt l=20n nfin=1
Nsink1_source sink1 unit_gate vss vss nmos_lvt l=20n nfin=2
Nsink1_switch steer mag1 sink1 vss nmos_slvt l=20n nfin=1
Nsink2_source sink2 unit_gate vss vss nmos_lvt l=20n nfin=4
Nsink2_switch steer mag2 sink2 vss nmos_slvt l=20n nfin=1
Nsink3_source sink3 unit_gate vss vss nmos_lvt l=20n nfin=8
Nsink3_switch steer mag3 sink3 vss nmos_slvt l=20n nfin=2
Nsink4_source sink4 unit_gate vss vss nmos_lvt l=20n nfin=16
Nsink4_switch steer mag4 sink4 vss nmos_slvt l=20n nfin=4
Nsink5_source sink5 unit_gate vss vss nmos_lvt l=20n nfin=32
Nsink5_switch steer mag5 sink5 vss nmos_slvt l=20n nfin=8

* return cells, the same code current through a pmos diode
Nreturn0_source return0 unit_gate vss vss nmos_lvt l=20n nfin=1
Nreturn0_switch return mag0 return0 vss nmos_slvt l=20n nfin=1
Nreturn1_source return1 unit_gate vss vss nmos_lvt l=20n nfin=2
Nreturn1_switch return mag1 return1 vss nmos_slvt l=20n nfin=1
Nreturn2_source return2 unit_gate vss vss nmos_lvt l=20n nfin=4
Nreturn2_switch return mag2 return2 vss nmos_slvt l=20n nfin=1
Nreturn3_source return3 unit_gate vss vss nmos_lvt l=20n nfin=8
Nreturn3_switch return mag3 return3 vss nmos_slvt l=20n nfin=2
Nreturn4_source return4 unit_gate vss vss nmos_lvt l=20n nfin=16
Nreturn4_switch return mag4 return4 vss nmos_slvt l=20n nfin=4
Nreturn5_source return5 unit_gate vss vss nmos_lvt l=20n nfin=32
Nreturn5_switch return mag5 return5 vss nmos_slvt l=20n nfin=8
Nreturn_diode return return vdd vdd pmos_lvt l=20n nfin=64 $ weak inversion, so the returns saturate near 0.1 v
Nreturn_p return_p return vdd vdd pmos_lvt l=20n nfin=88 $ 1.4 times half the code current to cover its start at zero drain voltage, end cm at code 63 within 13 mv at tt, summer bench
Nreturn_n return_n return vdd vdd pmos_lvt l=20n nfin=88
Nreturn_switch_p outp integb return_p vdd pmos_slvt l=20n nfin=4
Nreturn_switch_n outn integb return_n vdd pmos_slvt l=20n nfin=4
Ninverter_n integb integ vss vss nmos_slvt l=20n nfin=2
Ninverter_p integb integ vdd vdd pmos_slvt l=20n nfin=2

* sign steering, active low, integb passed to the side that the sign selects
Nsignb_n signb sign vss vss nmos_lvt l=20n nfin=1
Nsignb_p signb sign vdd vdd pmos_lvt l=20n nfin=1
Npass_p_n integb sign steer_pb vss nmos_lvt l=20n nfin=1
Npass_p_p integb signb steer_pb vdd pmos_lvt l=20n nfin=1
Nhold_p steer_pb sign vdd vdd pmos_lvt l=20n nfin=1
Npass_n_n integb signb steer_nb vss nmos_lvt l=20n nfin=1
Npass_n_p integb sign steer_nb vdd pmos_lvt l=20n nfin=1
Nhold_n steer_nb signb vdd vdd pmos_lvt l=20n nfin=1

* steering, the shared node follows the output so that no code charge is shared at the start
Nsteer_p steer steer_pb outp vdd pmos_slvt l=20n nfin=8 $ triode, so the cells see the output voltage at every code
Nsteer_n steer steer_nb outn vdd pmos_slvt l=20n nfin=8
Nprecharge steer integ vdd vdd pmos_slvt l=20n nfin=8

* dummy shared node, so both outputs see the same capacitance at every code
Ndummy_steer_p dummy steer_nb outp vdd pmos_slvt l=20n nfin=8
Ndummy_steer_n dummy steer_pb outn vdd pmos_slvt l=20n nfin=8
Ndummy_precharge dummy integ vdd vdd pmos_slvt l=20n nfin=8
Ndummy_sink dummy vss vss vss nmos_slvt l=20n nfin=17 $ the 17 switch fins on the shared node

Cw_fold fold vss {0.15f*wire_scale}
Cw_unit unit vss {0.15f*wire_scale}
Cw_unit_gate unit_gate vss {0.15f*wire_scale}
Cw_return return vss {0.15f*wire_scale}
Cw_return_p return_p vss {0.15f*wire_scale}
Cw_return_n return_n vss {0.15f*wire_scale}
Cw_integb integb vss {0.15f*wire_scale}
Cw_signb signb vss {0.15f*wire_scale}
Cw_steer_pb steer_pb vss {0.15f*wire_scale}
Cw_steer_nb steer_nb vss {0.15f*wire_scale}
Cw_steer steer vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_sink0 sink0 vss {0.15f*wire_scale}
Cw_sink1 sink1 vss {0.15f*wire_scale}
Cw_sink2 sink2 vss {0.15f*wire_scale}
Cw_sink3 sink3 vss {0.15f*wire_scale}
Cw_sink4 sink4 vss {0.15f*wire_scale}
Cw_sink5 sink5 vss {0.15f*wire_scale}
Cw_return0 return0 vss {0.15f*wire_scale}
Cw_return1 return1 vss {0.15f*wire_scale}
Cw_return2 return2 vss {0.15f*wire_scale}
Cw_return3 return3 vss {0.15f*wire_scale}
Cw_return4 return4 vss {0.15f*wire_scale}
Cw_return5 return5 vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends threshold_dac
