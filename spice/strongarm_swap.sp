.subckt strongarm_swap inp inn outp outn swap vdd vss

* pmos passgates, since the integrator outputs stay within 0.2 v of vdd
* straight while swap is low
Nstraight_p inp swap outp vdd pmos_slvt l=20n nfin=4
Nstraight_n inn swap outn vdd pmos_slvt l=20n nfin=4 $ matches Nstraight_p

* crossed while swap is high
Ncross_p inp swapb outn vdd pmos_slvt l=20n nfin=4 $ matches Nstraight_p
Ncross_n inn swapb outp vdd pmos_slvt l=20n nfin=4 $ matches Nstraight_p

* swap inverter
Nswap_n swapb swap vss vss nmos_lvt l=20n nfin=1 $ static
Nswap_p swapb swap vdd vdd pmos_lvt l=20n nfin=1

Cw_swapb swapb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends strongarm_swap
