.subckt strongarm_swap inp inn outp outn swap vdd vss

* pmos passgates, since the integrator outputs stay within 0.2 v of vdd
* The swap costs a tenth of the gain at ss, a quarter of it as load on the integrator outputs and the
* rest between them and the strongarm's inputs at the latch edge, so 8 fins take back only 0.8% of it.
* straight while swap is low
Nstraight_p inp swap outp vdd pmos_slvt l=20n nfin=4 $ gain at code 0 at ss 0.619 against 0.687 unswapped, 0.604 at 2 fins and 0.624 at 8, gain bench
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
