.subckt bias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd vss

* master
Nmaster iref iref vss vss nmos_lvt l=20n nfin=8 $ 2.5 ua a fin, so a 1-fin unit is the dac lsb
Cmaster iref vss {200f*cap_scale}

* integrator line
* each amplifier holds its reference drain at the line, so reference and copies see one drain voltage even in triode at ss
Nint_unit_base int_unit_base iref vss vss nmos_lvt l=20n nfin=10 $ code 0 at 10/18 of nominal
Nint_switch_base reference_int vdd int_unit_base vss nmos_lvt l=20n nfin=10 $ dummy switch, same density as the bits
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
Nint_copy ibias_int gate_int vdd vdd pmos_lvt l=20n nfin=120 $ 100 ua at code 8, both rates
Nint_diode ibias_int ibias_int vss vss nmos_lvt l=20n nfin=5 $ 20 ua a fin at code 8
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
Ndac_unit_base dac_unit_base iref vss vss nmos_lvt l=20n nfin=10
Ndac_switch_base reference_dac vdd dac_unit_base vss nmos_lvt l=20n nfin=10
Ndac_unit0 dac_unit0 iref vss vss nmos_lvt l=20n nfin=1
Ndac_switch0 reference_dac code0 dac_unit0 vss nmos_lvt l=20n nfin=1
Ndac_unit1 dac_unit1 iref vss vss nmos_lvt l=20n nfin=2
Ndac_switch1 reference_dac code1 dac_unit1 vss nmos_lvt l=20n nfin=2
Ndac_unit2 dac_unit2 iref vss vss nmos_lvt l=20n nfin=4
Ndac_switch2 reference_dac code2 dac_unit2 vss nmos_lvt l=20n nfin=4
Ndac_unit3 dac_unit3 iref vss vss nmos_lvt l=20n nfin=8
Ndac_switch3 reference_dac code3 dac_unit3 vss nmos_lvt l=20n nfin=8
Ndac_reference reference_dac gate_dac vdd vdd pmos_lvt l=20n nfin=56 $ ratio as the integrator line
Ndac_tail tail_dac iref vss vss nmos_lvt l=20n nfin=2
Ndac_sense load_dac reference_dac tail_dac vss nmos_lvt l=20n nfin=2
Ndac_feedback gate_dac ibias_dac tail_dac vss nmos_lvt l=20n nfin=2
Ndac_load load_dac load_dac vdd vdd pmos_lvt l=20n nfin=2
Ndac_mirror gate_dac load_dac vdd vdd pmos_lvt l=20n nfin=2
Cdac_gate gate_dac vdd {2p*cap_scale}
Ndac_copy ibias_dac gate_dac vdd vdd pmos_lvt l=20n nfin=120 $ 100 ua at code 8
Ndac_diode ibias_dac ibias_dac vss vss nmos_lvt l=20n nfin=5
Cdac ibias_dac vss {2p*cap_scale}
Ndac_start_p start_dac ibias_dac vdd vdd pmos_rvt l=20n nfin=1
Ndac_start_n start_dac ibias_dac vss vss nmos_lvt l=20n nfin=4
Ndac_kick vdd start_dac ibias_dac vss nmos_lvt l=20n nfin=8
Ndac_pull_p pull_dac reference_dac vdd vdd pmos_rvt l=20n nfin=1
Ndac_pull_n pull_dac reference_dac vss vss nmos_lvt l=20n nfin=4
Ndac_start gate_dac pull_dac vss vss nmos_rvt l=20n nfin=8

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
Rref_top vdd vref {15k*res_scale}
Rref_bottom vref vss {55k*res_scale} $ 0.786 vdd
Cref vref vss {1p*cap_scale}
Rcm_top vdd vcm {8k*res_scale}
Rcm_bottom vcm vss {14.4k*res_scale} $ 0.45 v at 0.70 v, 5.1 kohm out
Ccm vcm vss {2p*cap_scale} $ holds vcm against the trim ties' kicks

* wire loads
Cw_ctle_unit ctle_unit vss {0.15f*wire_scale}
Cw_dac_unit0 dac_unit0 vss {0.15f*wire_scale}
Cw_dac_unit1 dac_unit1 vss {0.15f*wire_scale}
Cw_dac_unit2 dac_unit2 vss {0.15f*wire_scale}
Cw_dac_unit3 dac_unit3 vss {0.15f*wire_scale}
Cw_dac_unit_base dac_unit_base vss {0.15f*wire_scale}
Cw_gate_ctle gate_ctle vss {0.15f*wire_scale}
Cw_gate_dac gate_dac vss {0.15f*wire_scale}
Cw_gate_int gate_int vss {0.15f*wire_scale}
Cw_ibias_ctle ibias_ctle vss {0.15f*wire_scale}
Cw_ibias_dac ibias_dac vss {0.15f*wire_scale}
Cw_ibias_int ibias_int vss {0.15f*wire_scale}
Cw_int_unit0 int_unit0 vss {0.15f*wire_scale}
Cw_int_unit1 int_unit1 vss {0.15f*wire_scale}
Cw_int_unit2 int_unit2 vss {0.15f*wire_scale}
Cw_int_unit3 int_unit3 vss {0.15f*wire_scale}
Cw_int_unit_base int_unit_base vss {0.15f*wire_scale}
Cw_load_ctle load_ctle vss {0.15f*wire_scale}
Cw_load_dac load_dac vss {0.15f*wire_scale}
Cw_load_int load_int vss {0.15f*wire_scale}
Cw_pull_ctle pull_ctle vss {0.15f*wire_scale}
Cw_pull_dac pull_dac vss {0.15f*wire_scale}
Cw_pull_int pull_int vss {0.15f*wire_scale}
Cw_reference_ctle reference_ctle vss {0.15f*wire_scale}
Cw_reference_dac reference_dac vss {0.15f*wire_scale}
Cw_reference_int reference_int vss {0.15f*wire_scale}
Cw_start_ctle start_ctle vss {0.15f*wire_scale}
Cw_start_dac start_dac vss {0.15f*wire_scale}
Cw_start_int start_int vss {0.15f*wire_scale}
Cw_tail_ctle tail_ctle vss {0.15f*wire_scale}
Cw_tail_dac tail_dac vss {0.15f*wire_scale}
Cw_tail_int tail_int vss {0.15f*wire_scale}
Cw_vcm vcm vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
.ends bias
