* master-slave flip-flop with keepers, capturing at the rising edge of clock_p
* a falling-edge flip-flop takes its clock pair swapped
.subckt demux_flop d q clock_p clock_n vdd vss
Nmaster_pass_n master clock_n d vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nmaster_pass_p master clock_p d vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nmaster_drive_p master_out master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nmaster_drive_n master_out master vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nmaster_hold_p master_keep master_out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nmaster_hold_n master_keep master_out vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nmaster_keep_n master clock_p master_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nmaster_keep_p master clock_n master_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nslave_pass_n slave clock_p master_out vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nslave_pass_p slave clock_n master_out vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nslave_drive_p q slave vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nslave_drive_n q slave vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nslave_hold_p slave_keep q vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nslave_hold_n slave_keep q vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nslave_keep_n slave clock_n slave_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nslave_keep_p slave clock_p slave_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Cw_master master vss {0.15f*wire_scale}
Cw_master_out master_out vss {0.15f*wire_scale}
Cw_master_keep master_keep vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_slave_keep slave_keep vss {0.15f*wire_scale}
.ends demux_flop

* local clock pair of one flip-flop, clock_p in phase with ck8
.subckt demux_clock clock_b clock_p clock_n vdd vss
Ninvert_p clock_p clock_b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Ninvert_n clock_p clock_b vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Ndrive_p clock_n clock_p vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Ndrive_n clock_n clock_p vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Cw_clock_p clock_p vss {0.15f*wire_scale}
Cw_clock_n clock_n vss {0.15f*wire_scale}
.ends demux_clock

* output slot input, the shift register while select_p is high and the slot's own output otherwise
.subckt demux_select shift q next select_p select_n vdd vss
Nload_n next select_p shift vss nmos_lvt l=20n nfin=2 ; 2 fins, like the flip-flop pass gate
Nload_p next select_n shift vdd pmos_lvt l=20n nfin=2 ; 2 fins, like the flip-flop pass gate
Nkeep_n next select_n q vss nmos_lvt l=20n nfin=2 ; 2 fins, like the flip-flop pass gate
Nkeep_p next select_p q vdd pmos_lvt l=20n nfin=2 ; 2 fins, like the flip-flop pass gate
Cw_next next vss {0.15f*wire_scale}
.ends demux_select

.subckt demux_1to4 d2 d1 d0 ck8 ck4 ck2 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Nclock_invert_p clock_b ck8 vdd vdd pmos_lvt l=20n nfin=12 ; 12 fins, drives 29 local clock inverters, insertion 13 ps at tt, backend bench
Nclock_invert_n clock_b ck8 vss vss nmos_lvt l=20n nfin=12 ; 12 fins, drives 29 local clock inverters, insertion 13 ps at tt, backend bench
Cw_clock_b clock_b vss {0.15f*wire_scale}
* load phase, ck4 and ck2 sampled at the falling edge so that half b loads 62.5 ps after half a
Xphase4_early_clock clock_b phase4_early_clock_p phase4_early_clock_n vdd vss demux_clock
Xphase4_early ck4 phase4_early phase4_early_clock_n phase4_early_clock_p vdd vss demux_flop ; falling edge, clock pair swapped
Xphase2_early_clock clock_b phase2_early_clock_p phase2_early_clock_n vdd vss demux_clock
Xphase2_early ck2 phase2_early phase2_early_clock_n phase2_early_clock_p vdd vss demux_flop ; falling edge, clock pair swapped
Xphase4_clock clock_b phase4_clock_p phase4_clock_n vdd vss demux_clock
Xphase4 phase4_early phase4 phase4_clock_p phase4_clock_n vdd vss demux_flop
Xphase2_clock clock_b phase2_clock_p phase2_clock_n vdd vss demux_clock
Xphase2 phase2_early phase2 phase2_clock_p phase2_clock_n vdd vss demux_flop
Nphase_match_pa phase_match_n phase4 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Nphase_match_pb phase_match_n phase2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Nphase_match_na phase_match_n phase4 phase_match_stack vss nmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Nphase_match_nb phase_match_stack phase2 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Nphase_match_invert_p load_next phase_match_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Nphase_match_invert_n load_next phase_match_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, full cycle path
Cw_phase_match_n phase_match_n vss {0.15f*wire_scale}
Cw_phase_match_stack phase_match_stack vss {0.15f*wire_scale}
Cw_load_next load_next vss {0.15f*wire_scale}
Xload_clock clock_b load_clock_p load_clock_n vdd vss demux_clock
Xload load_next load load_clock_p load_clock_n vdd vss demux_flop
Nselect_invert_p select_n load vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives 12 multiplexer gates
Nselect_invert_n select_n load vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives 12 multiplexer gates
Nselect_drive_p select_p select_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives 12 multiplexer gates
Nselect_drive_n select_p select_n vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives 12 multiplexer gates
Cw_select_n select_n vss {0.15f*wire_scale}
Cw_select_p select_p vss {0.15f*wire_scale}
* the capture flops take the falling edge of ck8, half a period after their half's latch clock,
* because the slicer outputs change shortly after the rising edge. the shift register and the
* output slots take their output half a period later, on the rising edge.
* msb capture at the falling edge, shift register and output slots, slot 0 the oldest symbol
Xmsb_capture_clock clock_b msb_capture_clock_p msb_capture_clock_n vdd vss demux_clock
Xmsb_capture d2 msb_capture msb_capture_clock_n msb_capture_clock_p vdd vss demux_flop ; falling edge, clock pair swapped
Xmsb_shift1_clock clock_b msb_shift1_clock_p msb_shift1_clock_n vdd vss demux_clock
Xmsb_shift1 msb_capture msb_shift1 msb_shift1_clock_p msb_shift1_clock_n vdd vss demux_flop
Xmsb_shift2_clock clock_b msb_shift2_clock_p msb_shift2_clock_n vdd vss demux_clock
Xmsb_shift2 msb_shift1 msb_shift2 msb_shift2_clock_p msb_shift2_clock_n vdd vss demux_flop
Xmsb_shift3_clock clock_b msb_shift3_clock_p msb_shift3_clock_n vdd vss demux_clock
Xmsb_shift3 msb_shift2 msb_shift3 msb_shift3_clock_p msb_shift3_clock_n vdd vss demux_flop
Xmsb_slot3_select msb_capture q11 msb_slot3_next select_p select_n vdd vss demux_select
Xmsb_slot3_clock clock_b msb_slot3_clock_p msb_slot3_clock_n vdd vss demux_clock
Xmsb_slot3 msb_slot3_next q11 msb_slot3_clock_p msb_slot3_clock_n vdd vss demux_flop
Xmsb_slot2_select msb_shift1 q8 msb_slot2_next select_p select_n vdd vss demux_select
Xmsb_slot2_clock clock_b msb_slot2_clock_p msb_slot2_clock_n vdd vss demux_clock
Xmsb_slot2 msb_slot2_next q8 msb_slot2_clock_p msb_slot2_clock_n vdd vss demux_flop
Xmsb_slot1_select msb_shift2 q5 msb_slot1_next select_p select_n vdd vss demux_select
Xmsb_slot1_clock clock_b msb_slot1_clock_p msb_slot1_clock_n vdd vss demux_clock
Xmsb_slot1 msb_slot1_next q5 msb_slot1_clock_p msb_slot1_clock_n vdd vss demux_flop
Xmsb_slot0_select msb_shift3 q2 msb_slot0_next select_p select_n vdd vss demux_select
Xmsb_slot0_clock clock_b msb_slot0_clock_p msb_slot0_clock_n vdd vss demux_clock
Xmsb_slot0 msb_slot0_next q2 msb_slot0_clock_p msb_slot0_clock_n vdd vss demux_flop
* lsb capture at the falling edge, shift register and output slots, slot 0 the oldest symbol
Xlsb_capture_clock clock_b lsb_capture_clock_p lsb_capture_clock_n vdd vss demux_clock
Xlsb_capture d1 lsb_capture lsb_capture_clock_n lsb_capture_clock_p vdd vss demux_flop ; falling edge, clock pair swapped
Xlsb_shift1_clock clock_b lsb_shift1_clock_p lsb_shift1_clock_n vdd vss demux_clock
Xlsb_shift1 lsb_capture lsb_shift1 lsb_shift1_clock_p lsb_shift1_clock_n vdd vss demux_flop
Xlsb_shift2_clock clock_b lsb_shift2_clock_p lsb_shift2_clock_n vdd vss demux_clock
Xlsb_shift2 lsb_shift1 lsb_shift2 lsb_shift2_clock_p lsb_shift2_clock_n vdd vss demux_flop
Xlsb_shift3_clock clock_b lsb_shift3_clock_p lsb_shift3_clock_n vdd vss demux_clock
Xlsb_shift3 lsb_shift2 lsb_shift3 lsb_shift3_clock_p lsb_shift3_clock_n vdd vss demux_flop
Xlsb_slot3_select lsb_capture q10 lsb_slot3_next select_p select_n vdd vss demux_select
Xlsb_slot3_clock clock_b lsb_slot3_clock_p lsb_slot3_clock_n vdd vss demux_clock
Xlsb_slot3 lsb_slot3_next q10 lsb_slot3_clock_p lsb_slot3_clock_n vdd vss demux_flop
Xlsb_slot2_select lsb_shift1 q7 lsb_slot2_next select_p select_n vdd vss demux_select
Xlsb_slot2_clock clock_b lsb_slot2_clock_p lsb_slot2_clock_n vdd vss demux_clock
Xlsb_slot2 lsb_slot2_next q7 lsb_slot2_clock_p lsb_slot2_clock_n vdd vss demux_flop
Xlsb_slot1_select lsb_shift2 q4 lsb_slot1_next select_p select_n vdd vss demux_select
Xlsb_slot1_clock clock_b lsb_slot1_clock_p lsb_slot1_clock_n vdd vss demux_clock
Xlsb_slot1 lsb_slot1_next q4 lsb_slot1_clock_p lsb_slot1_clock_n vdd vss demux_flop
Xlsb_slot0_select lsb_shift3 q1 lsb_slot0_next select_p select_n vdd vss demux_select
Xlsb_slot0_clock clock_b lsb_slot0_clock_p lsb_slot0_clock_n vdd vss demux_clock
Xlsb_slot0 lsb_slot0_next q1 lsb_slot0_clock_p lsb_slot0_clock_n vdd vss demux_flop
* error capture at the falling edge, shift register and output slots, slot 0 the oldest symbol
Xerror_capture_clock clock_b error_capture_clock_p error_capture_clock_n vdd vss demux_clock
Xerror_capture d0 error_capture error_capture_clock_n error_capture_clock_p vdd vss demux_flop ; falling edge, clock pair swapped
Xerror_shift1_clock clock_b error_shift1_clock_p error_shift1_clock_n vdd vss demux_clock
Xerror_shift1 error_capture error_shift1 error_shift1_clock_p error_shift1_clock_n vdd vss demux_flop
Xerror_shift2_clock clock_b error_shift2_clock_p error_shift2_clock_n vdd vss demux_clock
Xerror_shift2 error_shift1 error_shift2 error_shift2_clock_p error_shift2_clock_n vdd vss demux_flop
Xerror_shift3_clock clock_b error_shift3_clock_p error_shift3_clock_n vdd vss demux_clock
Xerror_shift3 error_shift2 error_shift3 error_shift3_clock_p error_shift3_clock_n vdd vss demux_flop
Xerror_slot3_select error_capture q9 error_slot3_next select_p select_n vdd vss demux_select
Xerror_slot3_clock clock_b error_slot3_clock_p error_slot3_clock_n vdd vss demux_clock
Xerror_slot3 error_slot3_next q9 error_slot3_clock_p error_slot3_clock_n vdd vss demux_flop
Xerror_slot2_select error_shift1 q6 error_slot2_next select_p select_n vdd vss demux_select
Xerror_slot2_clock clock_b error_slot2_clock_p error_slot2_clock_n vdd vss demux_clock
Xerror_slot2 error_slot2_next q6 error_slot2_clock_p error_slot2_clock_n vdd vss demux_flop
Xerror_slot1_select error_shift2 q3 error_slot1_next select_p select_n vdd vss demux_select
Xerror_slot1_clock clock_b error_slot1_clock_p error_slot1_clock_n vdd vss demux_clock
Xerror_slot1 error_slot1_next q3 error_slot1_clock_p error_slot1_clock_n vdd vss demux_flop
Xerror_slot0_select error_shift3 q0 error_slot0_next select_p select_n vdd vss demux_select
Xerror_slot0_clock clock_b error_slot0_clock_p error_slot0_clock_n vdd vss demux_clock
Xerror_slot0 error_slot0_next q0 error_slot0_clock_p error_slot0_clock_n vdd vss demux_flop
.ends demux_1to4
