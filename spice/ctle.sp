.subckt ctle inp inn outp outn peak2 peak1 peak0 ibias vdd vss

* loads
Rload_p outp vdd {80*res_scale} $ 0.146 V drop at 1.82 mA, ac bench operating point at tt
Rload_n outn vdd {80*res_scale}

* input pair
* the gates sit at 0.45 V, so slvt devices leave the sources near 0.16 V for the tails.
* each side has its own tail and the degeneration sits between the sources, so no bias
* current flows in it and it costs no headroom.
* the 8 GHz gain is held near 3 dB, because the 1 dB compression point falls with it once
* the outputs swing most of the 0.29 V that the tails can steer. the pair runs at gm/ID 12
* rather than 15, so gm RL comes down towards that gain.
Npair_p outn inp sp vss nmos_slvt l=20n nfin=280 $ gm/ID 12 at 6.6 uA a fin at tt in the gm/ID table, 6.5 uA in the ac bench
Npair_n outp inn sn vss nmos_slvt l=20n nfin=280 $ as the p side

* split tails
* with 0.16 V across them the tails are in triode, 178 ohm each at tt. they shunt the
* degeneration at dc, which the segment values allow for.
Ntail_p sp ibias vss vss nmos_lvt l=20n nfin=120 $ 1.82 mA at 0.16 V drain at tt, 1.63 mA at ss, ac bench operating point
Ntail_n sn ibias vss vss nmos_lvt l=20n nfin=120 $ as the p side

* degeneration chain
* each switched segment has the same time constant (140 ps), so its zero stays near 1.1 GHz
* at every code while the dc degeneration grows with the code. a segment is shorted by its
* switch when its code bit is low. at code 0 the three switches still leave about 11 ohm,
* and the fixed segment, bypassed above 3 GHz, makes up the output pole's droop
* so that code 0 is flat to 8 GHz.
Rfixed sp d1 {7*res_scale}
Cfixed sp d1 {8p*cap_scale}
Rseg4 d1 d2 {120*res_scale}
Cseg4 d1 d2 {1.167p*cap_scale}
Nswitch4 d1 peakb2 d2 vss nmos_slvt l=20n nfin=900 $ 6.2 ohm on at tt, a nineteenth of the segment, ac bench operating point
Rseg2 d2 d3 {60*res_scale}
Cseg2 d2 d3 {2.333p*cap_scale}
Nswitch2 d2 peakb1 d3 vss nmos_slvt l=20n nfin=1800 $ 3.1 ohm on at tt, a nineteenth of the segment
Rseg1 d3 sn {30*res_scale}
Cseg1 d3 sn {4.667p*cap_scale}
Nswitch1 d3 peakb0 sn vss nmos_slvt l=20n nfin=3600 $ 1.6 ohm on at tt, a nineteenth of the segment

* code inverters
Ninvert0_n peakb0 peak0 vss vss nmos_rvt l=20n nfin=2 $ static gate drive
Ninvert0_p peakb0 peak0 vdd vdd pmos_rvt l=20n nfin=2 $ static gate drive
Ninvert1_n peakb1 peak1 vss vss nmos_rvt l=20n nfin=2 $ static gate drive
Ninvert1_p peakb1 peak1 vdd vdd pmos_rvt l=20n nfin=2 $ static gate drive
Ninvert2_n peakb2 peak2 vss vss nmos_rvt l=20n nfin=2 $ static gate drive
Ninvert2_p peakb2 peak2 vdd vdd pmos_rvt l=20n nfin=2 $ static gate drive

Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_peakb0 peakb0 vss {0.15f*wire_scale}
Cw_peakb1 peakb1 vss {0.15f*wire_scale}
Cw_peakb2 peakb2 vss {0.15f*wire_scale}
.ends ctle
