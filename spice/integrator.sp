.subckt integrator inp inn outp outn integ rstb rate ibias vdd vss
Nin_p outn inp tail vss nmos_slvt l=20n nfin=4 $ gm/id near 9 for gain 1.3 on 150 mv, window bench
Nin_n outp inn tail vss nmos_slvt l=20n nfin=4 $ matches Nin_p
* switch the source at its gate, so the whole tail headroom is left to the mirror
Nsource tail gate vss vss nmos_lvt l=20n nfin=6 $ about 70 ua at 0.2 v drain, summer bench
Ngate_on_n gate integ ibias vss nmos_slvt l=20n nfin=1 $ passes ibias while integ is high
Ngate_on_p gate integb ibias vdd pmos_slvt l=20n nfin=1
Ngate_off gate integb vss vss nmos_lvt l=20n nfin=1 $ holds the source off
Ninverter_n integb integ vss vss nmos_lvt l=20n nfin=1 $ control inverter
Ninverter_p integb integ vdd vdd pmos_lvt l=20n nfin=1
Nreset_p outp rstb vdd vdd pmos_slvt l=20n nfin=12 $ reset within 5 mv in 25 ps
Nreset_n outn rstb vdd vdd pmos_slvt l=20n nfin=12 $ matches Nreset_p
Nequal outp rstb outn vdd pmos_slvt l=20n nfin=4 $ equalizes the two outputs
Cint_p outp vss {13f*cap_scale} $ sets 150 mv end drop with the tail
Cint_n outn vss {13f*cap_scale} $ matches Cint_p
Cw_tail tail vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_integb integb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends integrator
