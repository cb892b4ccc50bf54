.subckt cal_chopper inp inn outp outn chop vdd vss

* straight while chop is low
Nstraight_pn inp chopb outp vss nmos_slvt l=20n nfin=4
Nstraight_pp inp chop outp vdd pmos_slvt l=20n nfin=8
Nstraight_nn inn chopb outn vss nmos_slvt l=20n nfin=4
Nstraight_np inn chop outn vdd pmos_slvt l=20n nfin=8

* swapped while chop is high
Nswap_pn inp chop outn vss nmos_slvt l=20n nfin=4
Nswap_pp inp chopb outn vdd pmos_slvt l=20n nfin=8
Nswap_nn inn chop outp vss nmos_slvt l=20n nfin=4
Nswap_np inn chopb outp vdd pmos_slvt l=20n nfin=8

* chop inverter
Nchop_n chopb chop vss vss nmos_lvt l=20n nfin=1
Nchop_p chopb chop vdd vdd pmos_lvt l=20n nfin=1

Cw_chopb chopb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends cal_chopper
