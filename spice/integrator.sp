.subckt integrator inp inn outp outn integ rstb rate ibias vdd vss

* degenerated pair, split tails always on
Nin_p drain_n inp source_p vss nmos_slvt l=20n nfin=8 $ gain 1.19 at tt and 0.85 at ss, summer bench
Nin_n drain_p inn source_n vss nmos_slvt l=20n nfin=8 $ matches Nin_p
* 3.2k moved the slope ratio at +-41 at ff only from 1.22 to 1.20, so little of the bend is in the degeneration
Rdegenerate source_p source_n {2.4k*res_scale} $ slope at +-41 is 1.15 times that at zero at tt, 1.22 at ff
Ntail_p source_p local vss vss nmos_lvt l=20n nfin=24 $ drop moves 2.0% for 30 mv lower input cm at ss
Ntail_n source_n local vss vss nmos_lvt l=20n nfin=24 $ matches Ntail_p

* local reference at 2.5 ua a fin
Nreference_sink fold ibias vss vss nmos_lvt l=20n nfin=1 $ 20 ua at code 12
Nreference_fold fold fold vdd vdd pmos_lvt l=20n nfin=8
Nreference_copy local fold vdd vdd pmos_lvt l=20n nfin=8
Nreference_diode local local vss vss nmos_lvt l=20n nfin=8
Clocal local vss {100f*cap_scale} $ holds the tail gate while the drains steer

* drain steering, into the outputs while integ is high and into vdd otherwise
Nswitch_p outp integ_local drain_p vss nmos_slvt l=20n nfin=64 $ wide for a small series drop, not swept
Nswitch_n outn integ_local drain_n vss nmos_slvt l=20n nfin=64
Ndump_p vdd integb_late drain_p vss nmos_slvt l=20n nfin=64
Ndump_n vdd integb_late drain_n vss nmos_slvt l=20n nfin=64

* local integ buffer, the same in the threshold dac
* the dumps turn off one stage after the switches turn on, because a gap between them let the
* pair's current pull its drains to 0.15 v and cost 10 mv of threshold history at code 0
Nbuffer_n integb integ vss vss nmos_slvt l=20n nfin=4
Nbuffer_p integb integ vdd vdd pmos_slvt l=20n nfin=6
Nlocal_n integ_local integb vss vss nmos_slvt l=20n nfin=14
Nlocal_p integ_local integb vdd vdd pmos_slvt l=20n nfin=18
Nlate_n integb_late integ_local vss vss nmos_slvt l=20n nfin=14
Nlate_p integb_late integ_local vdd vdd pmos_slvt l=20n nfin=18

* reset, behind a local buffer with the same two stages as integ, so the reset ends as the switches
* turn on and the clock buffer sees two small gates
Nreset_buffer_n rst rstb vss vss nmos_slvt l=20n nfin=4
Nreset_buffer_p rst rstb vdd vdd pmos_slvt l=20n nfin=6
Nreset_local_n rstb_local rst vss vss nmos_slvt l=20n nfin=14
Nreset_local_p rstb_local rst vdd vdd pmos_slvt l=20n nfin=18
Nreset_p outp rstb_local vdd vdd pmos_slvt l=20n nfin=40 $ 1.87 mv left 25 ps after the local reset falls at ss
Nreset_n outn rstb_local vdd vdd pmos_slvt l=20n nfin=40
Nequal outp rstb_local outn vdd pmos_slvt l=20n nfin=20 $ 0.03 mv of difference left at ss

* integration capacitors, the rate capacitors shorted at 16 gbd and grounded at 8 gbd
Cint_p outp vss {12f*cap_scale} $ 150 mv drop at code +32 at bias code 5 at tt, 6 at ss and 3 at ff
Cint_n outn vss {12f*cap_scale} $ matches Cint_p
Crate_p outp plate_p {23.5f*cap_scale} $ at ss the calibration takes 1.5 times the 16 gbd current at 8 gbd, code 12 against 6
Crate_n outn plate_n {23.5f*cap_scale} $ matches Crate_p
* at 12 fins the plates kept part of the symbol before and moved the code 0 threshold 1.40 mv at 8 gbd
Nrate_ground_p plate_p rate vss vss nmos_slvt l=20n nfin=36 $ 0.02 mv of history at 8 gbd, tt
Nrate_ground_n plate_n rate vss vss nmos_slvt l=20n nfin=36 $ matches Nrate_ground_p
Nrate_short_p plate_p rate outp vdd pmos_slvt l=20n nfin=2
Nrate_short_n plate_n rate outn vdd pmos_slvt l=20n nfin=2

Cw_drain_n drain_n vss {0.15f*wire_scale}
Cw_drain_p drain_p vss {0.15f*wire_scale}
Cw_fold fold vss {0.15f*wire_scale}
Cw_integ_local integ_local vss {0.15f*wire_scale}
Cw_integb integb vss {0.15f*wire_scale}
Cw_integb_late integb_late vss {0.15f*wire_scale}
Cw_local local vss {0.15f*wire_scale}
Cw_plate_n plate_n vss {0.15f*wire_scale}
Cw_plate_p plate_p vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_rstb_local rstb_local vss {0.15f*wire_scale}
Cw_source_n source_n vss {0.15f*wire_scale}
Cw_source_p source_p vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends integrator
