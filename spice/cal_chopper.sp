.subckt cal_chopper inp inn outp outn chop hold vdd vss

* straight while chop is low, swapped while it is high, and open while hold is high, so l1 sees the
* summer's end common mode held on its own gates
Nstraight_pn inp straight outp vss nmos_slvt l=20n nfin=4 $ half the pmos, which carries most of the current near 0.55 v
Nstraight_pp inp straightb outp vdd pmos_slvt l=20n nfin=8 $ l1 input 5.95 mv behind the falling summer at tt against 14.7 with 2 fins, replica bench before the hold
Nstraight_nn inn straight outn vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nstraight_np inn straightb outn vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp
Nswap_pn inp swap outn vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nswap_pp inp swapb outn vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp
Nswap_nn inn swap outp vss nmos_slvt l=20n nfin=4 $ matches Nstraight_pn
Nswap_np inn swapb outp vdd pmos_slvt l=20n nfin=8 $ matches Nstraight_pp

* chop inverter
Nchop_n chopb chop vss vss nmos_lvt l=20n nfin=1 $ static
Nchop_p chopb chop vdd vdd pmos_lvt l=20n nfin=1

* gate drive, straight = nor(chop, hold) and swap = nor(chopb, hold)
Nstraight_hold_n straight hold vss vss nmos_slvt l=20n nfin=2
Nstraight_chop_n straight chop vss vss nmos_slvt l=20n nfin=2
Nstraight_chop_p straight_stack chop vdd vdd pmos_slvt l=20n nfin=4
Nstraight_hold_p straight hold straight_stack vdd pmos_slvt l=20n nfin=4
Nstraight_inverter_n straightb straight vss vss nmos_slvt l=20n nfin=2
Nstraight_inverter_p straightb straight vdd vdd pmos_slvt l=20n nfin=3
Nswap_hold_n swap hold vss vss nmos_slvt l=20n nfin=2
Nswap_chop_n swap chopb vss vss nmos_slvt l=20n nfin=2
Nswap_chop_p swap_stack chopb vdd vdd pmos_slvt l=20n nfin=4
Nswap_hold_p swap hold swap_stack vdd pmos_slvt l=20n nfin=4
Nswap_inverter_n swapb swap vss vss nmos_slvt l=20n nfin=2
Nswap_inverter_p swapb swap vdd vdd pmos_slvt l=20n nfin=3

Cw_chopb chopb vss {0.15f*wire_scale}
Cw_straight straight vss {0.15f*wire_scale}
Cw_straightb straightb vss {0.15f*wire_scale}
Cw_straight_stack straight_stack vss {0.15f*wire_scale}
Cw_swap swap vss {0.15f*wire_scale}
Cw_swapb swapb vss {0.15f*wire_scale}
Cw_swap_stack swap_stack vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends cal_chopper
