.subckt cal_chopper inp inn outp outn chop vdd vss

* straight while chop is low
Nstraight_pn inp chopb outp vss nmos_slvt l=20n nfin=4 $ half the pmos, which carries most of the current near 0.55 v
Nstraight_pp inp chop outp vdd pmos_slvt l=20n nfin=8 $ l1 input 5.95 mv behind the summer at the local integ edge at tt against 14.7 with 2 fins, replica bench
Nstraight_nn inn chopb outn vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nstraight_np inn chop outn vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp

* swapped while chop is high
Nswap_pn inp chop outn vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nswap_pp inp chopb outn vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp
Nswap_nn inn chop outp vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nswap_np inn chopb outp vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp

* chop inverter
Nchop_n chopb chop vss vss nmos_lvt l=20n nfin=1 $ static
Nchop_p chopb chop vdd vdd pmos_lvt l=20n nfin=1

Cw_chopb chopb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends cal_chopper
