.subckt bias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd vss

* master
Nmaster iref iref vss vss nmos_lvt l=20n nfin=8 $ 2.5 ua a fin
Cmaster iref vss {200f*cap_scale}

* integrator line
* each amplifier holds its reference drain at the line, so reference and copies see one drain voltage even in triode at ss
Nint_unit_base int_unit_base iref vss vss nmos_lvt l=20n nfin=6 $ code 0 at 6/18 of nominal, so the replica takes 5, 6 and 3 at 16 gbd (tt, ss, ff)
Nint_switch_base reference_int vdd int_unit_base vss nmos_lvt l=20n nfin=6 $ dummy switch, same density as the bits
Nint_unit0 int_unit0 iref vss vss nmos_lvt l=20n nfin=1 $ lsb, 1/18 of nominal
Nint_switch0 reference_int code0 int_unit0 vss nmos_lvt l=20n nfin=1
Nint_unit1 int_unit1 iref vss vss nmos_lvt l=20n nfin=2
Nint_switch1 reference_int code1 int_unit1 vss nmos_lvt l=20n nfin=2
Nint_unit2 int_unit2 iref vss vss nmos_lvt l=20n nfin=4
Nint_switch2 reference_int code2 int_unit2 vss nmos_lvt l=20n nfin=4
Nint_unit3 int_unit3 iref vss vss nmos_lvt l=20n nfin=8
Nint_switch3 reference_int code3 int_unit3 vss nmos_lvt l=20n nfin=8
Nint_reference reference_int gate_int vdd vdd pmos_lvt l=20n nfin=56 $ copy ratio 120/56 is 3.6% under 100/45 to cancel the unit mirrors' higher drain voltage
Nint_tail tail_int iref vss vss nmos_lvt l=20n nfin=2 $ 5 ua
Nint_sense load_int reference_int tail_int vss nmos_lvt l=20n nfin=2 $ 1.25 ua a fin
Nint_feedback gate_int ibias_int tail_int vss nmos_lvt l=20n nfin=2
Nint_load load_int load_int vdd vdd pmos_lvt l=20n nfin=2 $ 1.25 ua a fin
Nint_mirror gate_int load_int vdd vdd pmos_lvt l=20n nfin=2
Cint_gate gate_int vdd {2p*cap_scale} $ dominant pole
* the rate bit leaves this line alone, because the integrator doubles its capacitors at 8 gbd instead
Nint_copy ibias_int gate_int vdd vdd pmos_lvt l=20n nfin=120 $ 100 ua at code 12, both rates
Nint_diode ibias_int ibias_int vss vss nmos_lvt l=20n nfin=5 $ 20 ua a fin at code 12
Cint ibias_int vss {2p*cap_scale} $ against the tail switching kicks
* start-up. The supply ramp lifts the gate to vdd through Cint_gate, and the loop can also rest with
* every device off. The gate is pulled down while the reference leg is starved, and the line is lifted
* to the sense trip. Both let go before the loop settles.
Nint_start_p start_int ibias_int vdd vdd pmos_rvt l=20n nfin=1 $ line sense, trips at 0.25 to 0.28 v
Nint_start_n start_int ibias_int vss vss nmos_lvt l=20n nfin=4 $ 2 fins leaked 54 na at a 0.308 v line, ff 105 c
Nint_kick vdd start_int ibias_int vss nmos_lvt l=20n nfin=8 $ 4 fins settled 1.0 ns later at ss, 16 fins 0.3 ns sooner
Nint_pull_p pull_int reference_int vdd vdd pmos_rvt l=20n nfin=1 $ reference sense, same trip
Nint_pull_n pull_int reference_int vss vss nmos_lvt l=20n nfin=4
Nint_start gate_int pull_int vss vss nmos_rvt l=20n nfin=8 $ 3.3 na after settling at ff 105 c against 24.8 na for lvt, and 4 fins settled 1.4 ns later at ss

* threshold dac line
* a quarter-scale replica of the integrator pair on its own bias line, with a fixed fraction of vdd across
* its inputs, so the dac current follows the pair's gm and not the bias code
Nreplica_sink replica_fold ibias_int vss vss nmos_lvt l=20n nfin=1 $ as the integrator's reference sink
Nreplica_fold replica_fold replica_fold vdd vdd pmos_lvt l=20n nfin=8
Nreplica_copy replica_local replica_fold vdd vdd pmos_lvt l=20n nfin=8
Nreplica_diode replica_local replica_local vss vss nmos_lvt l=20n nfin=8
Nreplica_tail_high replica_source_high replica_local vss vss nmos_lvt l=20n nfin=6 $ a quarter of the integrator's tail
Nreplica_tail_low replica_source_low replica_local vss vss nmos_lvt l=20n nfin=6
Nreplica_high replica_drain_high replica_gate_high replica_source_high vss nmos_slvt l=20n nfin=2 $ a quarter of the integrator's pair
Nreplica_low replica_drain_low replica_gate_low replica_source_low vss nmos_slvt l=20n nfin=2
Rreplica replica_source_high replica_source_low {9.6k*res_scale} $ four times the integrator's degeneration
* the low side's copy feeds the high drain, so the high load carries the difference current
Nreplica_load_low replica_drain_low replica_drain_low vdd vdd pmos_slvt l=20n nfin=3
Nreplica_mirror replica_drain_high replica_drain_low vdd vdd pmos_slvt l=20n nfin=3
Nreplica_load_high replica_drain_high replica_drain_high vdd vdd pmos_slvt l=20n nfin=4 $ the low load's density at tt, drains 13 mv apart there and 44 mv at ss
Ndac_copy ibias_dac replica_drain_high vdd vdd pmos_slvt l=20n nfin=30 $ as 15 over 2 diode fins. 14 left tt short at 8 gbd, 16 bent the ff slope at +-41 to 1.108
Ndac_diode ibias_dac ibias_dac vss vss nmos_lvt l=20n nfin=4 $ a fin carries one dac unit current
* the rate bit adds a thirtieth at 8 gbd, where the tt table fell 1.6% under its 16 gbd figure while
* the outer level rose 11%
Nrate_p rateb rate vdd vdd pmos_lvt l=20n nfin=1
Nrate_n rateb rate vss vss nmos_lvt l=20n nfin=1
* the switch sits at the copy's source, because at its drain the bias bench's operating point met a
* singular matrix at tt
Ndac_switch dac_slow rateb vdd vdd pmos_lvt l=20n nfin=4 $ the copy gives 2.6% at tt, 2.4% with 2 fins
Ndac_copy_slow ibias_dac replica_drain_high dac_slow vdd pmos_slvt l=20n nfin=1 $ tt at 8 gbd 201.1 mv at +63 without it, against 204.9
Cdac ibias_dac vss {2p*cap_scale}

* ctle line
Nctle_unit ctle_unit iref vss vss nmos_lvt l=20n nfin=8 $ 20 ua
Nctle_switch reference_ctle vdd ctle_unit vss nmos_lvt l=20n nfin=8
Nctle_reference reference_ctle gate_ctle vdd vdd pmos_lvt l=20n nfin=24 $ ratio 93/24 is 3.1% under 4, as the other lines
Nctle_tail tail_ctle iref vss vss nmos_lvt l=20n nfin=2
Nctle_sense load_ctle reference_ctle tail_ctle vss nmos_lvt l=20n nfin=2
Nctle_feedback gate_ctle ibias_ctle tail_ctle vss nmos_lvt l=20n nfin=2
Nctle_load load_ctle load_ctle vdd vdd pmos_lvt l=20n nfin=2
Nctle_mirror gate_ctle load_ctle vdd vdd pmos_lvt l=20n nfin=2
Cctle_gate gate_ctle vdd {2p*cap_scale}
Nctle_copy ibias_ctle gate_ctle vdd vdd pmos_lvt l=20n nfin=93 $ 80 ua
Nctle_diode ibias_ctle ibias_ctle vss vss nmos_lvt l=20n nfin=4
Cctle ibias_ctle vss {2p*cap_scale}
Nctle_start_p start_ctle ibias_ctle vdd vdd pmos_rvt l=20n nfin=1
Nctle_start_n start_ctle ibias_ctle vss vss nmos_lvt l=20n nfin=4
Nctle_kick vdd start_ctle ibias_ctle vss nmos_lvt l=20n nfin=8
Nctle_pull_p pull_ctle reference_ctle vdd vdd pmos_rvt l=20n nfin=1
Nctle_pull_n pull_ctle reference_ctle vss vss nmos_lvt l=20n nfin=4
Nctle_start gate_ctle pull_ctle vss vss nmos_rvt l=20n nfin=8

* references
Rref_top vdd replica_gate_high {10k*res_scale}
Rref_upper replica_gate_high vref {5k*res_scale}
Rref_lower vref replica_gate_low {5k*res_scale}
Rref_bottom replica_gate_low vss {50k*res_scale} $ vref at 0.786 vdd, the replica inputs 0.143 vdd apart
Cref vref vss {1p*cap_scale}
Rcm_top vdd vcm {8k*res_scale}
Rcm_bottom vcm vss {14.4k*res_scale} $ 0.45 v at 0.70 v, 5.1 kohm out
Ccm vcm vss {2p*cap_scale} $ holds vcm against the trim ties' kicks

* wire loads
Cw_ctle_unit ctle_unit vss {0.15f*wire_scale}
Cw_gate_ctle gate_ctle vss {0.15f*wire_scale}
Cw_gate_int gate_int vss {0.15f*wire_scale}
Cw_ibias_ctle ibias_ctle vss {0.15f*wire_scale}
Cw_ibias_int ibias_int vss {0.15f*wire_scale}
Cw_int_unit0 int_unit0 vss {0.15f*wire_scale}
Cw_int_unit1 int_unit1 vss {0.15f*wire_scale}
Cw_int_unit2 int_unit2 vss {0.15f*wire_scale}
Cw_int_unit3 int_unit3 vss {0.15f*wire_scale}
Cw_int_unit_base int_unit_base vss {0.15f*wire_scale}
Cw_load_ctle load_ctle vss {0.15f*wire_scale}
Cw_load_int load_int vss {0.15f*wire_scale}
Cw_pull_ctle pull_ctle vss {0.15f*wire_scale}
Cw_pull_int pull_int vss {0.15f*wire_scale}
Cw_reference_ctle reference_ctle vss {0.15f*wire_scale}
Cw_reference_int reference_int vss {0.15f*wire_scale}
Cw_start_ctle start_ctle vss {0.15f*wire_scale}
Cw_start_int start_int vss {0.15f*wire_scale}
Cw_tail_ctle tail_ctle vss {0.15f*wire_scale}
Cw_tail_int tail_int vss {0.15f*wire_scale}
Cw_vcm vcm vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_ibias_dac ibias_dac vss {0.15f*wire_scale}
Cw_dac_slow dac_slow vss {0.15f*wire_scale}
Cw_rateb rateb vss {0.15f*wire_scale}
Cw_replica_fold replica_fold vss {0.15f*wire_scale}
Cw_replica_local replica_local vss {0.15f*wire_scale}
Cw_replica_source_high replica_source_high vss {0.15f*wire_scale}
Cw_replica_source_low replica_source_low vss {0.15f*wire_scale}
Cw_replica_drain_high replica_drain_high vss {0.15f*wire_scale}
Cw_replica_drain_low replica_drain_low vss {0.15f*wire_scale}
Cw_replica_gate_high replica_gate_high vss {0.15f*wire_scale}
Cw_replica_gate_low replica_gate_low vss {0.15f*wire_scale}
.ends bias
