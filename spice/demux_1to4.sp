.subckt demux_1to4 d2 d1 d0 ck8 ck4 ck2 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* rising-edge flip-flop on the shared clock pair, falling-edge with the pair swapped
* each latch node is written every 125 ps and floats for 62.5 ps at most, so the flip-flop has no keepers
.subckt demux_flop d q clock_p clock_n vdd vss
Nmaster_pass_n master clock_n d vss nmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nmaster_pass_p master clock_p d vdd pmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nmaster_drive_n master_out master vss vss nmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nmaster_drive_p master_out master vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nslave_pass_n slave clock_p master_out vss nmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nslave_pass_p slave clock_n master_out vdd pmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nslave_drive_n q slave vss vss nmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Nslave_drive_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, clock to output 8.6 ps at tt, backend bench
Cw_master master vss {0.15f*wire_scale}
Cw_master_out master_out vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
.ends demux_flop

* output slot, loaded at the closing edge of load
* The master holds the word for 437.5 ps and has a weak keeper. The slave floats only while load is
* high, for 62.5 ps.
.subckt demux_slot d q load load_b vdd vss
Nmaster_pass_n master load d vss nmos_lvt l=20n nfin=2 $ 2 fins, overdrives the keeper, load to output 20.2 ps at ss, backend bench
Nmaster_pass_p master load_b d vdd pmos_lvt l=20n nfin=2 $ 2 fins, overdrives the keeper, load to output 20.2 ps at ss, backend bench
Nmaster_drive_n master_out master vss vss nmos_lvt l=20n nfin=2 $ 2 fins, load to output 15 ps at tt, backend bench
Nmaster_drive_p master_out master vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, load to output 15 ps at tt, backend bench
Nmaster_keep_n master master_out vss vss nmos_rvt l=20n nfin=1 $ 1-fin rvt keeper, slots load right at ss in 20.2 ps, backend bench
Nmaster_keep_p master master_out vdd vdd pmos_rvt l=20n nfin=1 $ 1-fin rvt keeper, slots load right at ss in 20.2 ps, backend bench
Nslave_pass_n slave load_b master_out vss nmos_lvt l=20n nfin=2 $ 2 fins, load to output 15 ps at tt, backend bench
Nslave_pass_p slave load master_out vdd pmos_lvt l=20n nfin=2 $ 2 fins, load to output 15 ps at tt, backend bench
Nslave_drive_n q slave vss vss nmos_lvt l=20n nfin=2 $ 2 fins, drives 1 fF of word input, load to output 15 ps at tt, backend bench
Nslave_drive_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, drives 1 fF of word input, load to output 15 ps at tt, backend bench
Cw_master master vss {0.15f*wire_scale}
Cw_master_out master_out vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
.ends demux_slot

* shared clock pair
Nclock_invert_n clock_b ck8 vss vss nmos_lvt l=20n nfin=8 $ fanout 2, FO4 table, insertion 9.2 ps at tt, backend bench
Nclock_invert_p clock_b ck8 vdd vdd pmos_lvt l=20n nfin=8 $ fanout 2, FO4 table, insertion 9.2 ps at tt, backend bench
Nclock_drive_n clock_p clock_b vss vss nmos_lvt l=20n nfin=16 $ fanout 3 over 16 stages, FO4 table, insertion 9.2 ps at tt, backend bench
Nclock_drive_p clock_p clock_b vdd vdd pmos_lvt l=20n nfin=16 $ fanout 3 over 16 stages, FO4 table, insertion 9.2 ps at tt, backend bench
Nclock_split_n clock_n clock_p vss vss nmos_lvt l=20n nfin=16 $ fanout 2, phase skew 3.4 ps at tt, backend bench
Nclock_split_p clock_n clock_p vdd vdd pmos_lvt l=20n nfin=16 $ fanout 2, phase skew 3.4 ps at tt, backend bench

* load phase, ck4 and ck2 sampled at the falling edge so that half b loads 62.5 ps after half a
Xphase4_early ck4 phase4_early clock_n clock_p vdd vss demux_flop $ ck4 setup 28.4 ps in half a at ss, hold 21.8 ps in half b at ff, backend bench
Xphase2_early ck2 phase2_early clock_n clock_p vdd vss demux_flop $ ck2 changes with ck4 in the synchronous divider, clock to output 8.6 ps at tt, backend bench
Xphase4 phase4_early phase4 clock_p clock_n vdd vss demux_flop $ retimed to the rising edge, clock to output 8.6 ps at tt, backend bench
Xphase2 phase2_early phase2 clock_p clock_n vdd vss demux_flop $ retimed to the rising edge, clock to output 8.6 ps at tt, backend bench

* The divider counts ck4 ck2 as 00 10 01 11, so the cycle after 11 has both low and the slots
* load at its closing edge. During reset the count rests at 00 and the slots load every cycle.
Nload_n_ck8 load ck8 vss vss nmos_lvt l=20n nfin=4 $ closes the slots at the rising edge, load to output 15 ps at tt, backend bench
Nload_n_phase4 load phase4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, switches only while ck8 is high, slots open 61.6 ps at tt, backend bench
Nload_n_phase2 load phase2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, switches only while ck8 is high, slots open 61.6 ps at tt, backend bench
Nload_p_phase4 load_upper phase4 vdd vdd pmos_lvt l=20n nfin=8 $ series of three, slots open 61.0 ps at ss, backend bench
Nload_p_phase2 load_middle phase2 load_upper vdd pmos_lvt l=20n nfin=8 $ series of three, slots open 61.0 ps at ss, backend bench
Nload_p_ck8 load ck8 load_middle vdd pmos_lvt l=20n nfin=8 $ series of three, slots open 61.0 ps at ss, backend bench
Nload_invert_n load_b load vss vss nmos_lvt l=20n nfin=8 $ fanout 3 over 12 slots, FO4 table
Nload_invert_p load_b load vdd vdd pmos_lvt l=20n nfin=8 $ fanout 3 over 12 slots, FO4 table

* capture at the rising edge and a four-stage shift register, slot 0 the oldest symbol
Xmsb_capture d2 msb_capture clock_p clock_n vdd vss demux_flop $ input setup 71.5 ps at ff and hold 27.5 ps at ss, worst of the inputs, backend bench
Xmsb_shift1 msb_capture msb_shift1 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xmsb_shift2 msb_shift1 msb_shift2 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xmsb_shift3 msb_shift2 msb_shift3 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xlsb_capture d1 lsb_capture clock_p clock_n vdd vss demux_flop $ input setup 71.5 ps at ff and hold 27.5 ps at ss, worst of the inputs, backend bench
Xlsb_shift1 lsb_capture lsb_shift1 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xlsb_shift2 lsb_shift1 lsb_shift2 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xlsb_shift3 lsb_shift2 lsb_shift3 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xerror_capture d0 error_capture clock_p clock_n vdd vss demux_flop $ input setup 71.5 ps at ff and hold 27.5 ps at ss, worst of the inputs, backend bench
Xerror_shift1 error_capture error_shift1 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xerror_shift2 error_shift1 error_shift2 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench
Xerror_shift3 error_shift2 error_shift3 clock_p clock_n vdd vss demux_flop $ clock to output 8.6 ps at tt, backend bench

* output slots
Xmsb_slot3 msb_capture q11 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xlsb_slot3 lsb_capture q10 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xerror_slot3 error_capture q9 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xmsb_slot2 msb_shift1 q8 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xlsb_slot2 lsb_shift1 q7 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xerror_slot2 error_shift1 q6 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xmsb_slot1 msb_shift2 q5 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xlsb_slot1 lsb_shift2 q4 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xerror_slot1 error_shift2 q3 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xmsb_slot0 msb_shift3 q2 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xlsb_slot0 lsb_shift3 q1 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench
Xerror_slot0 error_shift3 q0 load load_b vdd vss demux_slot $ load to output 15 ps at tt, backend bench

Cw_clock_b clock_b vss {0.15f*wire_scale}
Cw_clock_p clock_p vss {0.15f*wire_scale}
Cw_clock_n clock_n vss {0.15f*wire_scale}
Cw_phase4_early phase4_early vss {0.15f*wire_scale}
Cw_phase2_early phase2_early vss {0.15f*wire_scale}
Cw_phase4 phase4 vss {0.15f*wire_scale}
Cw_phase2 phase2 vss {0.15f*wire_scale}
Cw_load load vss {0.15f*wire_scale}
Cw_load_b load_b vss {0.15f*wire_scale}
Cw_load_upper load_upper vss {0.15f*wire_scale}
Cw_load_middle load_middle vss {0.15f*wire_scale}
Cw_msb_capture msb_capture vss {0.15f*wire_scale}
Cw_msb_shift1 msb_shift1 vss {0.15f*wire_scale}
Cw_msb_shift2 msb_shift2 vss {0.15f*wire_scale}
Cw_msb_shift3 msb_shift3 vss {0.15f*wire_scale}
Cw_lsb_capture lsb_capture vss {0.15f*wire_scale}
Cw_lsb_shift1 lsb_shift1 vss {0.15f*wire_scale}
Cw_lsb_shift2 lsb_shift2 vss {0.15f*wire_scale}
Cw_lsb_shift3 lsb_shift3 vss {0.15f*wire_scale}
Cw_error_capture error_capture vss {0.15f*wire_scale}
Cw_error_shift1 error_shift1 vss {0.15f*wire_scale}
Cw_error_shift2 error_shift2 vss {0.15f*wire_scale}
Cw_error_shift3 error_shift3 vss {0.15f*wire_scale}
Cw_q11 q11 vss {0.15f*wire_scale}
Cw_q10 q10 vss {0.15f*wire_scale}
Cw_q9 q9 vss {0.15f*wire_scale}
Cw_q8 q8 vss {0.15f*wire_scale}
Cw_q7 q7 vss {0.15f*wire_scale}
Cw_q6 q6 vss {0.15f*wire_scale}
Cw_q5 q5 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
.ends demux_1to4
