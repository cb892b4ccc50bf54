.subckt strongarm inp inn outp outn clk vdd vss
* outputs are low in reset, and outp rises when inp is above inn
Nclock tail clk vss vss nmos_slvt l=20n nfin=8 $ evaluation current
Nin_p stagen inp tail vss nmos_slvt l=20n nfin=4 $ input pair
Nin_n stagep inn tail vss nmos_slvt l=20n nfin=4 $ matches Nin_p
Nlatch_n nodeb nodea stagen vss nmos_slvt l=20n nfin=2 $ cross-coupled nmos
Nlatch_p nodea nodeb stagep vss nmos_slvt l=20n nfin=2 $ matches Nlatch_n
Nload_n nodeb nodea vdd vdd pmos_slvt l=20n nfin=2 $ cross-coupled pmos
Nload_p nodea nodeb vdd vdd pmos_slvt l=20n nfin=2 $ matches Nload_n
Nreset_nodea nodea clk vdd vdd pmos_slvt l=20n nfin=2 $ reset devices
Nreset_nodeb nodeb clk vdd vdd pmos_slvt l=20n nfin=2
Nreset_stagep stagep clk vdd vdd pmos_slvt l=20n nfin=1
Nreset_stagen stagen clk vdd vdd pmos_slvt l=20n nfin=1
* buffer the latch nodes so a state-dependent load downstream adds no offset
Nbuffer_p_n outp nodeb vss vss nmos_lvt l=20n nfin=2 $ outp rises when nodeb falls
Nbuffer_p_p outp nodeb vdd vdd pmos_lvt l=20n nfin=3
Nbuffer_n_n outn nodea vss vss nmos_lvt l=20n nfin=2 $ matches Nbuffer_p_n
Nbuffer_n_p outn nodea vdd vdd pmos_lvt l=20n nfin=3
Cw_tail tail vss {0.15f*wire_scale}
Cw_stagep stagep vss {0.15f*wire_scale}
Cw_stagen stagen vss {0.15f*wire_scale}
Cw_nodea nodea vss {0.15f*wire_scale}
Cw_nodeb nodeb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends strongarm
