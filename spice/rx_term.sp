.subckt rx_term padp padn inp inn trim vcm vdd vss

* termination
Rterm_p padp tap {50*res_scale}
Rterm_n padn tap {50*res_scale}
Ctap tap vss {0.5p*cap_scale}
Rtap tap vcm {10k*res_scale}

* trim gate drive
Ntrim_n trimb trim vss vss nmos_rvt l=20n nfin=4 $ static, drives 512 series fins
Ntrim_p trimb trim vdd vdd pmos_rvt l=20n nfin=4 $ matches the nmos

* series gates
Nseries_pn padp trimb inp vss nmos_slvt l=20n nfin=128 $ 50 ohm with the pmos at tt, 83 ohm at ss and 0.5 V, own sweep
Nseries_pp padp trim inp vdd pmos_slvt l=20n nfin=128 $ carries most of the conductance at 0.45 V
Nseries_nn padn trimb inn vss nmos_slvt l=20n nfin=128 $ as the p side
Nseries_np padn trim inn vdd pmos_slvt l=20n nfin=128 $ as the p side

* ties to vcm during trim
Ntie_pn inp trim vcm vss nmos_slvt l=20n nfin=16 $ 400 ohm, own sweep
Ntie_pp inp trimb vcm vdd pmos_slvt l=20n nfin=16 $ 400 ohm, own sweep
Ntie_nn inn trim vcm vss nmos_slvt l=20n nfin=16 $ as the p side
Ntie_np inn trimb vcm vdd pmos_slvt l=20n nfin=16 $ as the p side

Cw_tap tap vss {0.15f*wire_scale}
Cw_trimb trimb vss {0.15f*wire_scale}
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
.ends rx_term
