.subckt strongarm inp inn outp outn clk vdd vss
* outputs are low in reset, and outp rises when inp is above inn
Nclock tail clk vss vss nmos_slvt l=20n nfin=12 $ 12 fins resolve 1 mv 1.1 ps sooner than 8 at ss, window bench
Nin_p stagen inp tail vss nmos_slvt l=20n nfin=6 $ 6 fins resolve 2.3 ps sooner than 4 at ss, window bench
Nin_n stagep inn tail vss nmos_slvt l=20n nfin=6 $ matches Nin_p
Nlatch_n nodeb nodea stagen vss nmos_slvt l=20n nfin=4 $ 4 fins took 1 mv to full swing in 32.7 ps at ss against 36.3 with 2, window bench
Nlatch_p nodea nodeb stagep vss nmos_slvt l=20n nfin=4 $ matches Nlatch_n
Nload_n nodeb nodea vdd vdd pmos_slvt l=20n nfin=4 $ 6 fins was 1.5 ps slower at ss, window bench
Nload_p nodea nodeb vdd vdd pmos_slvt l=20n nfin=4 $ matches Nload_n
Nreset_nodea nodea clk vdd vdd pmos_slvt l=20n nfin=2 $ 1 fin leaves some of the last decision, q 5.6 ps later at ss, window bench
Nreset_nodeb nodeb clk vdd vdd pmos_slvt l=20n nfin=2
Nreset_stagep stagep clk vdd vdd pmos_slvt l=20n nfin=1
Nreset_stagen stagen clk vdd vdd pmos_slvt l=20n nfin=1
* buffer the latch nodes so a state-dependent load downstream adds no offset
Nbuffer_p_n outp nodeb vss vss nmos_slvt l=20n nfin=2 $ slvt is 0.9 ps faster than lvt at ss, window bench
Nbuffer_p_p outp nodeb vdd vdd pmos_slvt l=20n nfin=3
Nbuffer_n_n outn nodea vss vss nmos_slvt l=20n nfin=2 $ matches Nbuffer_p_n
Nbuffer_n_p outn nodea vdd vdd pmos_slvt l=20n nfin=3
Cw_tail tail vss {0.15f*wire_scale}
Cw_stagep stagep vss {0.15f*wire_scale}
Cw_stagen stagen vss {0.15f*wire_scale}
Cw_nodea nodea vss {0.15f*wire_scale}
Cw_nodeb nodeb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends strongarm
