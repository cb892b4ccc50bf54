.subckt latch_delay latch latch_late vdd vss
Nfirst_n latchb latch vss vss nmos_lvt l=20n nfin=1 $ l1 fires 7.3 ps after the dumps reach 90% at tt, 9.7 at ss and 5.8 at ff, replica bench
Nfirst_p latchb latch vdd vdd pmos_lvt l=20n nfin=2
Nsecond_n latch_late latchb vss vss nmos_lvt l=20n nfin=2 $ into the strongarm's 18 fins of clock gates
Nsecond_p latch_late latchb vdd vdd pmos_lvt l=20n nfin=3
Cw_latchb latchb vss {0.15f*wire_scale}
Cw_latch_late latch_late vss {0.15f*wire_scale}
.ends latch_delay
