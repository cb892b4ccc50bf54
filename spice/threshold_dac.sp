.subckt threshold_dac outp outn mag5 mag4 mag3 mag2 mag1 mag0 sign integ ibias vdd vss

* unit reference, gate filtered
Nreference_sink fold ibias vss vss nmos_lvt l=20n nfin=1
Nreference_fold fold fold vdd vdd pmos_lvt l=20n nfin=4
Nreference_copy unit fold vdd vdd pmos_lvt l=20n nfin=4
Nunit unit unit unit_source vss nmos_lvt l=20n nfin=13 $ lsb over +-63 3.24 mv at tt, 3.22 at ss and 3.84 at ff
Runit unit_source vss {13.8k*res_scale} $ 0.22 v of degeneration at tt, 0.21 at ss and 0.23 at ff, as in every cell
Rfilter unit unit_gate {100k*res_scale} $ 5 ns filter, gate share 0.16 mv rms at +-41 at ss
Cfilter unit_gate vss {50f*cap_scale}

* sink cells into the shared steering node
* the cell noise goes as 1/r, so the degeneration takes the headroom that the wide sign switches free.
* cells and gate give 0.64 mv rms at +-41 at ss, the returns 1.06 mv
Nsink0 sink0 unit_gate sink0_source vss nmos_lvt l=20n nfin=1
Rsink0 sink0_source sink_common {180k*res_scale}
Nsink0_switch steer mag0 sink0 vss nmos_slvt l=20n nfin=1
Nsink1 sink1 unit_gate sink1_source vss nmos_lvt l=20n nfin=2
Rsink1 sink1_source sink_common {90k*res_scale}
Nsink1_switch steer mag1 sink1 vss nmos_slvt l=20n nfin=1
Nsink2 sink2 unit_gate sink2_source vss nmos_lvt l=20n nfin=4
Rsink2 sink2_source sink_common {45k*res_scale}
Nsink2_switch steer mag2 sink2 vss nmos_slvt l=20n nfin=1
Nsink3 sink3 unit_gate sink3_source vss nmos_lvt l=20n nfin=8
Rsink3 sink3_source sink_common {22.5k*res_scale}
Nsink3_switch steer mag3 sink3 vss nmos_slvt l=20n nfin=2
Nsink4 sink4 unit_gate sink4_source vss nmos_lvt l=20n nfin=16
Rsink4 sink4_source sink_common {11.25k*res_scale}
Nsink4_switch steer mag4 sink4 vss nmos_slvt l=20n nfin=4
Nsink5 sink5 unit_gate sink5_source vss nmos_lvt l=20n nfin=32
Rsink5 sink5_source sink_common {5.625k*res_scale}
Nsink5_switch steer mag5 sink5 vss nmos_slvt l=20n nfin=8

* the shared resistor compresses the code current as the pair compresses its own
Rsink_common sink_common vss {100*res_scale} $ slope ratio at +-41 at ff 1.105 without it, 1.062 with it

* return cells, the same code current into a pmos diode
Nreturn0 return0 unit_gate return0_source vss nmos_lvt l=20n nfin=1
Rreturn0 return0_source return_common {180k*res_scale}
Nreturn0_switch return mag0 return0 vss nmos_slvt l=20n nfin=1
Nreturn1 return1 unit_gate return1_source vss nmos_lvt l=20n nfin=2
Rreturn1 return1_source return_common {90k*res_scale}
Nreturn1_switch return mag1 return1 vss nmos_slvt l=20n nfin=1
Nreturn2 return2 unit_gate return2_source vss nmos_lvt l=20n nfin=4
Rreturn2 return2_source return_common {45k*res_scale}
Nreturn2_switch return mag2 return2 vss nmos_slvt l=20n nfin=1
Nreturn3 return3 unit_gate return3_source vss nmos_lvt l=20n nfin=8
Rreturn3 return3_source return_common {22.5k*res_scale}
Nreturn3_switch return mag3 return3 vss nmos_slvt l=20n nfin=2
Nreturn4 return4 unit_gate return4_source vss nmos_lvt l=20n nfin=16
Rreturn4 return4_source return_common {11.25k*res_scale}
Nreturn4_switch return mag4 return4 vss nmos_slvt l=20n nfin=4
Nreturn5 return5 unit_gate return5_source vss nmos_lvt l=20n nfin=32
Rreturn5 return5_source return_common {5.625k*res_scale}
Nreturn5_switch return mag5 return5 vss nmos_slvt l=20n nfin=8
Rreturn_common return_common vss {100*res_scale} $ matches Rsink_common

* keepers, one into the steering node and one into a dummy node of the other sign, so both timing
* nodes and the return carry current at code 0 and the steering node never floats
Nkeeper_steer keeper_steer unit_gate keeper_steer_source vss nmos_lvt l=20n nfin=3
Rkeeper_steer keeper_steer_source vss {60k*res_scale}
Nkeeper_steer_switch steer vdd keeper_steer vss nmos_slvt l=20n nfin=1
Nkeeper_dummy dummy unit_gate keeper_dummy_source vss nmos_lvt l=20n nfin=3
Rkeeper_dummy keeper_dummy_source vss {60k*res_scale}
Ndummy_p node_p signb dummy vss nmos_slvt l=20n nfin=1
Ndummy_n node_n sign dummy vss nmos_slvt l=20n nfin=1
Nkeeper_return return unit_gate keeper_return_source vss nmos_lvt l=20n nfin=6
Rkeeper_return keeper_return_source vss {30k*res_scale}

* return reference with its drain held about 60 mv below vdd, so it sees the returns' drain voltage
Nreturn_reference return_drain return vdd vdd pmos_lvt l=20n nfin=40
Nreturn_level return return return_drain vdd pmos_slvt l=20n nfin=40
Nreturn_p return_p return vdd vdd pmos_lvt l=20n nfin=42 $ end cm at +-63 28.9 mv under code 0 at ss, 16 gbd
Nreturn_n return_n return vdd vdd pmos_lvt l=20n nfin=42 $ matches Nreturn_p
Nreturn_switch_p outp integb return_p vdd pmos_slvt l=20n nfin=8
Nreturn_switch_n outn integb return_n vdd pmos_slvt l=20n nfin=8
* the return drains are held at vdd while integ is low, because left floating they kept the
* output voltage of the symbol before and shifted the code 0 threshold by 5.9 mv
Nreturn_hold_p return_p integ_local vdd vdd pmos_slvt l=20n nfin=2
Nreturn_hold_n return_n integ_local vdd vdd pmos_slvt l=20n nfin=2

* sign chosen statically, then timing switches and dumps driven like the integrator's, so the code
* current starts and stops with the pair's current. Steered by a nor gate, it started after the
* pair, and the returns' triode conductance, which grows with the code, bent the slope at +-41 to
* 1.13 times that at zero at ff.
Nsign_p node_p sign steer vss nmos_slvt l=20n nfin=24 $ 47 mv across it at code 63 at ss, 128 mv at 8 fins
Nsign_n node_n signb steer vss nmos_slvt l=20n nfin=24
Nswitch_p outp integ_local node_p vss nmos_slvt l=20n nfin=24
Nswitch_n outn integ_local node_n vss nmos_slvt l=20n nfin=24
Ndump_p vdd integb_late node_p vss nmos_slvt l=20n nfin=24
Ndump_n vdd integb_late node_n vss nmos_slvt l=20n nfin=24

* local integ buffer, the same as the integrator's
Nbuffer_n integb integ vss vss nmos_slvt l=20n nfin=4
Nbuffer_p integb integ vdd vdd pmos_slvt l=20n nfin=6
Nlocal_n integ_local integb vss vss nmos_slvt l=20n nfin=6
Nlocal_p integ_local integb vdd vdd pmos_slvt l=20n nfin=8
Nlate_n integb_late integ_local vss vss nmos_slvt l=20n nfin=6
Nlate_p integb_late integ_local vdd vdd pmos_slvt l=20n nfin=8

* sign inverter
Nsign_inverter_n signb sign vss vss nmos_lvt l=20n nfin=1
Nsign_inverter_p signb sign vdd vdd pmos_lvt l=20n nfin=1

Cw_fold fold vss {0.15f*wire_scale}
Cw_integ_local integ_local vss {0.15f*wire_scale}
Cw_integb integb vss {0.15f*wire_scale}
Cw_integb_late integb_late vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_keeper_dummy_source keeper_dummy_source vss {0.15f*wire_scale}
Cw_keeper_steer keeper_steer vss {0.15f*wire_scale}
Cw_keeper_steer_source keeper_steer_source vss {0.15f*wire_scale}
Cw_node_p node_p vss {0.15f*wire_scale}
Cw_node_n node_n vss {0.15f*wire_scale}
Cw_keeper_return_source keeper_return_source vss {0.15f*wire_scale}
Cw_return return vss {0.15f*wire_scale}
Cw_return0 return0 vss {0.15f*wire_scale}
Cw_return0_source return0_source vss {0.15f*wire_scale}
Cw_return1 return1 vss {0.15f*wire_scale}
Cw_return1_source return1_source vss {0.15f*wire_scale}
Cw_return2 return2 vss {0.15f*wire_scale}
Cw_return2_source return2_source vss {0.15f*wire_scale}
Cw_return3 return3 vss {0.15f*wire_scale}
Cw_return3_source return3_source vss {0.15f*wire_scale}
Cw_return4 return4 vss {0.15f*wire_scale}
Cw_return4_source return4_source vss {0.15f*wire_scale}
Cw_return5 return5 vss {0.15f*wire_scale}
Cw_return5_source return5_source vss {0.15f*wire_scale}
Cw_return_drain return_drain vss {0.15f*wire_scale}
Cw_return_n return_n vss {0.15f*wire_scale}
Cw_return_p return_p vss {0.15f*wire_scale}
Cw_signb signb vss {0.15f*wire_scale}
Cw_sink_common sink_common vss {0.15f*wire_scale}
Cw_return_common return_common vss {0.15f*wire_scale}
Cw_sink0 sink0 vss {0.15f*wire_scale}
Cw_sink0_source sink0_source vss {0.15f*wire_scale}
Cw_sink1 sink1 vss {0.15f*wire_scale}
Cw_sink1_source sink1_source vss {0.15f*wire_scale}
Cw_sink2 sink2 vss {0.15f*wire_scale}
Cw_sink2_source sink2_source vss {0.15f*wire_scale}
Cw_sink3 sink3 vss {0.15f*wire_scale}
Cw_sink3_source sink3_source vss {0.15f*wire_scale}
Cw_sink4 sink4 vss {0.15f*wire_scale}
Cw_sink4_source sink4_source vss {0.15f*wire_scale}
Cw_sink5 sink5 vss {0.15f*wire_scale}
Cw_sink5_source sink5_source vss {0.15f*wire_scale}
Cw_steer steer vss {0.15f*wire_scale}
Cw_unit unit vss {0.15f*wire_scale}
Cw_unit_gate unit_gate vss {0.15f*wire_scale}
Cw_unit_source unit_source vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends threshold_dac
