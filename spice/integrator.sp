.subckt integrator inp inn outp outn integ rstb rate ibias vdd vss

* pair with split tails and source degeneration
Nin_p outn inp source_p vss nmos_slvt l=20n nfin=12 $ 5.8 ua a fin at tt, gm/id near 13 (gm/ID table), sources near 0.2 v at the ss input cm
Nin_n outp inn source_n vss nmos_slvt l=20n nfin=12 $ matches Nin_p
Rdegenerate source_p source_n {3.0k*res_scale} $ slope at code 41 within 2% of the slope at zero at tt, both rates, summer bench
Ntail_p source_p gate vss vss nmos_lvt l=20n nfin=28 $ 2.5 ua a fin, gm/id near 16, saturated at 0.12 v (gm/ID table)
Ntail_n source_n gate vss vss nmos_lvt l=20n nfin=28 $ matches Ntail_p

* local reference at low density, because the bias lines carry 20 ua a fin
Nreference_sink fold ibias vss vss nmos_lvt l=20n nfin=1
Nreference_fold fold fold vdd vdd pmos_lvt l=20n nfin=8 $ 2.8 ua a fin at ss, vsg near 0.3 v (gm/ID table), so the copy stays saturated
Nreference_copy local fold vdd vdd pmos_lvt l=20n nfin=8
Nreference_diode local local vss vss nmos_lvt l=20n nfin=8
Clocal local vss {100f*cap_scale} $ holds the diode node when the tail gates connect

* tail gate switch
Ngate_on_n gate integ local vss nmos_slvt l=20n nfin=4 $ both polarities, because the local node near 0.3 v leaves an nmos alone little drive at ss
Ngate_on_p gate integb local vdd pmos_slvt l=20n nfin=4
Ngate_off gate integb vss vss nmos_lvt l=20n nfin=1
Ninverter_n integb integ vss vss nmos_slvt l=20n nfin=2
Ninverter_p integb integ vdd vdd pmos_slvt l=20n nfin=2

* reset
Nreset_p outp rstb vdd vdd pmos_slvt l=20n nfin=12 $ reset within 5 mv in 25 ps
Nreset_n outn rstb vdd vdd pmos_slvt l=20n nfin=12 $ matches Nreset_p
Nequal outp rstb outn vdd pmos_slvt l=20n nfin=4 $ equalizes the two outputs

* integration capacitors, doubled by the rate bit
Cint_p outp vss {13f*cap_scale}
Cint_n outn vss {13f*cap_scale}
Crate_p outp rate_p {31f*cap_scale} $ about the whole output node at 16 gbd, bias code 8 at 16 gbd and 9 at 8 gbd at tt, summer bench
Crate_n outn rate_n {31f*cap_scale}
Nrate_p rate_p rate vss vss nmos_slvt l=20n nfin=16
Nrate_n rate_n rate vss vss nmos_slvt l=20n nfin=16

Cw_source_p source_p vss {0.15f*wire_scale}
Cw_source_n source_n vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_integb integb vss {0.15f*wire_scale}
Cw_fold fold vss {0.15f*wire_scale}
Cw_local local vss {0.15f*wire_scale}
Cw_rate_p rate_p vss {0.15f*wire_scale}
Cw_rate_n rate_n vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends integrator
