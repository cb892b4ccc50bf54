.subckt clock_buffer ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b trackb_b vdd vss

* self-biased input stage
* complementary pairs with their tails biased from their own left branch. the
* output switches at the input crossing, so a clock of 0.2 to 0.5 V a side
* works as well as a full-swing one
Ntail_pp top_p left_p vdd vdd pmos_slvt l=20n nfin=8 $ twice the pair so the tail never limits the edge, clock bench
Npair_pp1 left_p ckn top_p vdd pmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_pp2 sq_p ckp top_p vdd pmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_pn1 left_p ckn bottom_p vss nmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_pn2 sq_p ckp bottom_p vss nmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Ntail_pn bottom_p left_p vss vss nmos_slvt l=20n nfin=8 $ twice the pair so the tail never limits the edge, clock bench
Ntail_np top_n left_n vdd vdd pmos_slvt l=20n nfin=8 $ twice the pair so the tail never limits the edge, clock bench
Npair_np1 left_n ckp top_n vdd pmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_np2 sq_n ckn top_n vdd pmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_nn1 left_n ckp bottom_n vss nmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Npair_nn2 sq_n ckn bottom_n vss nmos_slvt l=20n nfin=4 $ slvt for the four-high stack at ss, clock bench
Ntail_nn bottom_n left_n vss vss nmos_slvt l=20n nfin=8 $ twice the pair so the tail never limits the edge, clock bench

* the dividers hold each left node at a known level when a full-swing input
* turns both tails off. without them the operating point does not converge.
Rhold_pu left_p vdd {80k*res_scale} $ about 4 ua a divider, a small pull on the bias
Rhold_pd left_p vss {80k*res_scale} $ about 4 ua a divider, a small pull on the bias
Rhold_nu left_n vdd {80k*res_scale} $ about 4 ua a divider, a small pull on the bias
Rhold_nd left_n vss {80k*res_scale} $ about 4 ua a divider, a small pull on the bias

* inverter chains
Nstage1_pn mid_p sq_p vss vss nmos_lvt l=20n nfin=8 $ fanout 3 from the input stage, FO4 table
Nstage1_pp mid_p sq_p vdd vdd pmos_lvt l=20n nfin=8 $ fanout 3 from the input stage, FO4 table
Nstage1_nn mid_n sq_n vss vss nmos_lvt l=20n nfin=8 $ fanout 3 from the input stage, FO4 table
Nstage1_np mid_n sq_n vdd vdd pmos_lvt l=20n nfin=8 $ fanout 3 from the input stage, FO4 table
Nstage2_pn pre_p mid_p vss vss nmos_lvt l=20n nfin=16 $ fanout 3, FO4 table
Nstage2_pp pre_p mid_p vdd vdd pmos_lvt l=20n nfin=16 $ fanout 3, FO4 table
Nstage2_nn pre_n mid_n vss vss nmos_lvt l=20n nfin=16 $ fanout 3, FO4 table
Nstage2_np pre_n mid_n vdd vdd pmos_lvt l=20n nfin=16 $ fanout 3, FO4 table
Nstage3_pn phase_p pre_p vss vss nmos_lvt l=20n nfin=48 $ about 13 fF of gates and the delay line, FO4 table
Nstage3_pp phase_p pre_p vdd vdd pmos_lvt l=20n nfin=48 $ about 13 fF of gates and the delay line, FO4 table
Nstage3_nn phase_n pre_n vss vss nmos_lvt l=20n nfin=48 $ about 13 fF of gates and the delay line, FO4 table
Nstage3_np phase_n pre_n vdd vdd pmos_lvt l=20n nfin=48 $ about 13 fF of gates and the delay line, FO4 table

* cross-coupled keepers
* weak inverters between the two chains pull the phases into exact
* complement, which sets the half-to-half skew
Ncross1_pn mid_n mid_p vss vss nmos_lvt l=20n nfin=2 $ a quarter of the stage it pulls
Ncross1_pp mid_n mid_p vdd vdd pmos_lvt l=20n nfin=2 $ a quarter of the stage it pulls
Ncross1_nn mid_p mid_n vss vss nmos_lvt l=20n nfin=2 $ a quarter of the stage it pulls
Ncross1_np mid_p mid_n vdd vdd pmos_lvt l=20n nfin=2 $ a quarter of the stage it pulls
Ncross2_pn phase_n phase_p vss vss nmos_lvt l=20n nfin=8 $ a sixth of the phase driver
Ncross2_pp phase_n phase_p vdd vdd pmos_lvt l=20n nfin=8 $ a sixth of the phase driver
Ncross2_nn phase_p phase_n vss vss nmos_lvt l=20n nfin=8 $ a sixth of the phase driver
Ncross2_np phase_p phase_n vdd vdd pmos_lvt l=20n nfin=8 $ a sixth of the phase driver

* half-UI delay lines
* the reset opens only after the strongarm has resolved 1 mv, but tracking waits only for the
* integrator's drain switches to open, so track and trackb take a shorter branch of their own
Ndelay1_pn delay1_p phase_p vss vss nmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay1_pp delay1_p phase_p vdd vdd pmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay2_pn delay2_p delay1_p vss vss nmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay2_pp delay2_p delay1_p vdd vdd pmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay3_pn delay3_p delay2_p vss vss nmos_lvt l=20n nfin=1 $ reset opens 31.0 ps after the latch clock at ss, window bench
Ndelay3_pp delay3_p delay2_p vdd vdd pmos_lvt l=20n nfin=1 $ reset opens 31.0 ps after the latch clock at ss, window bench
Ndelay4_pn late_p delay3_p vss vss nmos_lvt l=20n nfin=4 $ fanout 9 into the rstb gates alone, FO4 table
Ndelay4_pp late_p delay3_p vdd vdd pmos_lvt l=20n nfin=4 $ fanout 9 into the rstb gates alone, FO4 table
Nearly1_pn early1_p phase_p vss vss nmos_lvt l=20n nfin=3 $ track opens 20.6 ps after the latch clock at ss, window bench
Nearly1_pp early1_p phase_p vdd vdd pmos_lvt l=20n nfin=3 $ track opens 20.6 ps after the latch clock at ss, window bench
Nearly2_pn early_p early1_p vss vss nmos_lvt l=20n nfin=10 $ fanout 3.8 into the track and trackb gates, FO4 table
Nearly2_pp early_p early1_p vdd vdd pmos_lvt l=20n nfin=10 $ fanout 3.8 into the track and trackb gates, FO4 table
Ndelay1_nn delay1_n phase_n vss vss nmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay1_np delay1_n phase_n vdd vdd pmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay2_nn delay2_n delay1_n vss vss nmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay2_np delay2_n delay1_n vdd vdd pmos_lvt l=20n nfin=2 $ narrow stages set most of the half-UI delay, clock bench
Ndelay3_nn delay3_n delay2_n vss vss nmos_lvt l=20n nfin=1 $ reset opens 31.0 ps after the latch clock at ss, window bench
Ndelay3_np delay3_n delay2_n vdd vdd pmos_lvt l=20n nfin=1 $ reset opens 31.0 ps after the latch clock at ss, window bench
Ndelay4_nn late_n delay3_n vss vss nmos_lvt l=20n nfin=4 $ fanout 9 into the rstb gates alone, FO4 table
Ndelay4_np late_n delay3_n vdd vdd pmos_lvt l=20n nfin=4 $ fanout 9 into the rstb gates alone, FO4 table
Nearly1_nn early1_n phase_n vss vss nmos_lvt l=20n nfin=3 $ track opens 20.6 ps after the latch clock at ss, window bench
Nearly1_np early1_n phase_n vdd vdd pmos_lvt l=20n nfin=3 $ track opens 20.6 ps after the latch clock at ss, window bench
Nearly2_nn early_n early1_n vss vss nmos_lvt l=20n nfin=10 $ fanout 3.8 into the track and trackb gates, FO4 table
Nearly2_np early_n early1_n vdd vdd pmos_lvt l=20n nfin=10 $ fanout 3.8 into the track and trackb gates, FO4 table

* half A
Ninteg_a_n integ_a phase_p vss vss nmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Ninteg_a_p integ_a phase_p vdd vdd pmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Nlatch_a_n latch_a phase_n vss vss nmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Nlatch_a_p latch_a phase_n vdd vdd pmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Ntrackb_a_p1 trackb_a phase_p vdd vdd pmos_lvt l=20n nfin=28 $ one device makes the sampling edge
Ntrackb_a_p2 trackb_a early_p vdd vdd pmos_lvt l=20n nfin=16 $ early input makes no timing edge
Ntrackb_a_n1 trackb_a phase_p trackb_a_x vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Ntrackb_a_n2 trackb_a_x early_p vss vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Nrstb_a_p1 rstb_a phase_p vdd vdd pmos_lvt l=20n nfin=28 $ one device makes the sampling edge
Nrstb_a_p2 rstb_a late_p vdd vdd pmos_lvt l=20n nfin=16 $ late input makes no timing edge
Nrstb_a_n1 rstb_a phase_p rstb_a_x vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Nrstb_a_n2 rstb_a_x late_p vss vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Ntrack_a_n1 track_a phase_n vss vss nmos_lvt l=20n nfin=16 $ one device makes the sampling edge
Ntrack_a_n2 track_a early_n vss vss nmos_lvt l=20n nfin=16 $ one device makes the sampling edge
Ntrack_a_p1 track_a phase_n track_a_x vdd pmos_lvt l=20n nfin=24 $ series pair, wider to open with the nand
Ntrack_a_p2 track_a_x early_n vdd vdd pmos_lvt l=20n nfin=24 $ series pair, wider to open with the nand

* half B
Ninteg_b_n integ_b phase_n vss vss nmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Ninteg_b_p integ_b phase_n vdd vdd pmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Nlatch_b_n latch_b phase_p vss vss nmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Nlatch_b_p latch_b phase_p vdd vdd pmos_lvt l=20n nfin=24 $ edge under 6 ps on four slicers, clock bench
Ntrackb_b_p1 trackb_b phase_n vdd vdd pmos_lvt l=20n nfin=28 $ one device makes the sampling edge
Ntrackb_b_p2 trackb_b early_n vdd vdd pmos_lvt l=20n nfin=16 $ early input makes no timing edge
Ntrackb_b_n1 trackb_b phase_n trackb_b_x vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Ntrackb_b_n2 trackb_b_x early_n vss vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Nrstb_b_p1 rstb_b phase_n vdd vdd pmos_lvt l=20n nfin=28 $ one device makes the sampling edge
Nrstb_b_p2 rstb_b late_n vdd vdd pmos_lvt l=20n nfin=16 $ late input makes no timing edge
Nrstb_b_n1 rstb_b phase_n rstb_b_x vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Nrstb_b_n2 rstb_b_x late_n vss vss nmos_lvt l=20n nfin=20 $ series pair opens the window
Ntrack_b_n1 track_b phase_p vss vss nmos_lvt l=20n nfin=16 $ one device makes the sampling edge
Ntrack_b_n2 track_b early_p vss vss nmos_lvt l=20n nfin=16 $ one device makes the sampling edge
Ntrack_b_p1 track_b phase_p track_b_x vdd pmos_lvt l=20n nfin=24 $ series pair, wider to open with the nand
Ntrack_b_p2 track_b_x early_p vdd vdd pmos_lvt l=20n nfin=24 $ series pair, wider to open with the nand

* full-swing copies
Nck8_n ck8 phase_n vss vss nmos_lvt l=20n nfin=6 $ six flip-flop clock pins, FO4 table
Nck8_p ck8 phase_n vdd vdd pmos_lvt l=20n nfin=6 $ six flip-flop clock pins, FO4 table
Nck8b_n ck8b phase_p vss vss nmos_lvt l=20n nfin=6 $ six flip-flop clock pins, FO4 table
Nck8b_p ck8b phase_p vdd vdd pmos_lvt l=20n nfin=6 $ six flip-flop clock pins, FO4 table

* wire loads
Cw_top_p top_p vss {0.15f*wire_scale}
Cw_top_n top_n vss {0.15f*wire_scale}
Cw_left_p left_p vss {0.15f*wire_scale}
Cw_left_n left_n vss {0.15f*wire_scale}
Cw_bottom_p bottom_p vss {0.15f*wire_scale}
Cw_bottom_n bottom_n vss {0.15f*wire_scale}
Cw_sq_p sq_p vss {0.15f*wire_scale}
Cw_sq_n sq_n vss {0.15f*wire_scale}
Cw_mid_p mid_p vss {0.15f*wire_scale}
Cw_mid_n mid_n vss {0.15f*wire_scale}
Cw_pre_p pre_p vss {0.15f*wire_scale}
Cw_pre_n pre_n vss {0.15f*wire_scale}
Cw_phase_p phase_p vss {0.15f*wire_scale}
Cw_phase_n phase_n vss {0.15f*wire_scale}
Cw_delay1_p delay1_p vss {0.15f*wire_scale}
Cw_delay2_p delay2_p vss {0.15f*wire_scale}
Cw_delay3_p delay3_p vss {0.15f*wire_scale}
Cw_late_p late_p vss {0.15f*wire_scale}
Cw_early1_p early1_p vss {0.15f*wire_scale}
Cw_early_p early_p vss {0.15f*wire_scale}
Cw_delay1_n delay1_n vss {0.15f*wire_scale}
Cw_delay2_n delay2_n vss {0.15f*wire_scale}
Cw_delay3_n delay3_n vss {0.15f*wire_scale}
Cw_late_n late_n vss {0.15f*wire_scale}
Cw_early1_n early1_n vss {0.15f*wire_scale}
Cw_early_n early_n vss {0.15f*wire_scale}
Cw_trackb_a_x trackb_a_x vss {0.15f*wire_scale}
Cw_rstb_a_x rstb_a_x vss {0.15f*wire_scale}
Cw_track_a_x track_a_x vss {0.15f*wire_scale}
Cw_trackb_b_x trackb_b_x vss {0.15f*wire_scale}
Cw_rstb_b_x rstb_b_x vss {0.15f*wire_scale}
Cw_track_b_x track_b_x vss {0.15f*wire_scale}
Cw_ck8 ck8 vss {0.15f*wire_scale}
Cw_ck8b ck8b vss {0.15f*wire_scale}
Cw_integ_a integ_a vss {0.15f*wire_scale}
Cw_latch_a latch_a vss {0.15f*wire_scale}
Cw_rstb_a rstb_a vss {0.15f*wire_scale}
Cw_track_a track_a vss {0.15f*wire_scale}
Cw_trackb_a trackb_a vss {0.15f*wire_scale}
Cw_integ_b integ_b vss {0.15f*wire_scale}
Cw_latch_b latch_b vss {0.15f*wire_scale}
Cw_rstb_b rstb_b vss {0.15f*wire_scale}
Cw_track_b track_b vss {0.15f*wire_scale}
Cw_trackb_b trackb_b vss {0.15f*wire_scale}

.ends clock_buffer
