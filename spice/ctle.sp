.subckt ctle inp inn outp outn peak2 peak1 peak0 ibias vdd vss

* loads
Rload_p outp vdd {160*res_scale} $ 0.15 V drop at 0.93 mA
Rload_n outn vdd {160*res_scale}

* input pair
* the gates sit at 0.45 V, so slvt devices at low density (about 0.27 V gate
* drive) leave the sources near 0.18 V for the tails. each side has its own tail
* and the degeneration sits between the sources, so no bias current flows in it
* and it costs no headroom.
Npair_p outn inp sp vss nmos_slvt l=20n nfin=200 $ gm/id 14 at tt and 12 at ss, 4.6 uA a fin, gm/ID table
Npair_n outp inn sn vss nmos_slvt l=20n nfin=200 $ as the p side

* split tails
* with 0.18 V across them the tails carry about 15 uA a fin, under the 20 uA of
* the bias contract. their output resistance shunts the degeneration at dc and
* sets the highest peaking, most of all at ss.
Ntail_p sp ibias vss vss nmos_lvt l=20n nfin=60 $ 0.93 mA at 0.18 V drain, own sweep
Ntail_n sn ibias vss vss nmos_lvt l=20n nfin=60 $ as the p side

* degeneration bank
* every segment has a capacitor of the same time constant (200 ps), so the zero
* stays near 0.8 GHz at every code while the dc degeneration grows with the code.
* a segment is shorted by its switch when its code bit is low. the fixed segment
* gives code 0 the little peaking that makes up for the output pole at 8 GHz.
Rseg4 sp d1 {400*res_scale}
Cseg4 sp d1 {500f*cap_scale}
Nswitch4 sp peakb2 d1 vss nmos_slvt l=20n nfin=300 $ 19 ohm on at tt, 5.8 kohm a fin, own sweep
Rseg1 d1 d2 {100*res_scale}
Cseg1 d1 d2 {2p*cap_scale}
Nswitch1 d1 peakb0 d2 vss nmos_slvt l=20n nfin=1200 $ 5 ohm on at tt, a twentieth of the segment
Rseg2 d2 d3 {200*res_scale}
Cseg2 d2 d3 {1p*cap_scale}
Nswitch2 d2 peakb1 d3 vss nmos_slvt l=20n nfin=600 $ 10 ohm on at tt, a twentieth of the segment
Rfixed d3 sn {60*res_scale}
Cfixed d3 sn {3.33p*cap_scale}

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
