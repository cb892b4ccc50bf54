.subckt clock_divider ck8 rst_n ck4 ck2 ck1 vdd vss
Nclock_invert_p clock_b ck8 vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives 4 local clock inverters
Nclock_invert_n clock_b ck8 vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives 4 local clock inverters
* synchronous counter, so ck4, ck2 and ck1 change together after a rising edge of ck8
* rst_n is resampled, and the count starts at the second rising edge after its release
Nstart_clock_invert_p start_clock_p clock_b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nstart_clock_invert_n start_clock_p clock_b vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nstart_clock_drive_p start_clock_n start_clock_p vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nstart_clock_drive_n start_clock_n start_clock_p vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nstart_master_pass_n start_master start_clock_n rst_n vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_master_pass_p start_master start_clock_p rst_n vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_master_drive_p start_master_out start_master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_master_drive_n start_master_out start_master vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_master_hold_p start_master_keep start_master_out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_master_hold_n start_master_keep start_master_out vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_master_keep_n start_master start_clock_p start_master_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_master_keep_p start_master start_clock_n start_master_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_slave_pass_n start_slave start_clock_p start_master_out vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_slave_pass_p start_slave start_clock_n start_master_out vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_slave_drive_p start start_slave vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_slave_drive_n start start_slave vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nstart_slave_hold_p start_slave_keep start vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_slave_hold_n start_slave_keep start vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_slave_keep_n start_slave start_clock_n start_slave_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_slave_keep_p start_slave start_clock_p start_slave_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nstart_invert_p hold start vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nstart_invert_n hold start vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_invert_p bit0_n bit0 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_invert_n bit0_n bit0 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_next_pa bit0_next_stack hold vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_next_pb bit0_next bit0 bit0_next_stack vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_next_na bit0_next hold vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_next_nb bit0_next bit0 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit0_clock_invert_p bit0_clock_p clock_b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit0_clock_invert_n bit0_clock_p clock_b vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit0_clock_drive_p bit0_clock_n bit0_clock_p vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit0_clock_drive_n bit0_clock_n bit0_clock_p vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit0_master_pass_n bit0_master bit0_clock_n bit0_next vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_master_pass_p bit0_master bit0_clock_p bit0_next vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_master_drive_p bit0_master_out bit0_master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_master_drive_n bit0_master_out bit0_master vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_master_hold_p bit0_master_keep bit0_master_out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_master_hold_n bit0_master_keep bit0_master_out vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_master_keep_n bit0_master bit0_clock_p bit0_master_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_master_keep_p bit0_master bit0_clock_n bit0_master_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_slave_pass_n bit0_slave bit0_clock_p bit0_master_out vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_slave_pass_p bit0_slave bit0_clock_n bit0_master_out vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_slave_drive_p bit0 bit0_slave vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_slave_drive_n bit0 bit0_slave vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit0_slave_hold_p bit0_slave_keep bit0 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_slave_hold_n bit0_slave_keep bit0 vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_slave_keep_n bit0_slave bit0_clock_n bit0_slave_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit0_slave_keep_p bit0_slave bit0_clock_p bit0_slave_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_invert_p bit1_n bit1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_invert_n bit1_n bit1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_pa bit1_same_upper bit1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_pb bit1_same_upper bit0_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_pc bit1_same bit1_n bit1_same_upper vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_pd bit1_same bit0 bit1_same_upper vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_na bit1_same bit1 bit1_same_left vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_nb bit1_same_left bit0_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_nc bit1_same bit1_n bit1_same_right vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_same_nd bit1_same_right bit0 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_next_pa bit1_next_stack hold vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_next_pb bit1_next bit1_same bit1_next_stack vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_next_na bit1_next hold vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_next_nb bit1_next bit1_same vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit1_clock_invert_p bit1_clock_p clock_b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit1_clock_invert_n bit1_clock_p clock_b vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit1_clock_drive_p bit1_clock_n bit1_clock_p vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit1_clock_drive_n bit1_clock_n bit1_clock_p vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit1_master_pass_n bit1_master bit1_clock_n bit1_next vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_master_pass_p bit1_master bit1_clock_p bit1_next vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_master_drive_p bit1_master_out bit1_master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_master_drive_n bit1_master_out bit1_master vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_master_hold_p bit1_master_keep bit1_master_out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_master_hold_n bit1_master_keep bit1_master_out vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_master_keep_n bit1_master bit1_clock_p bit1_master_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_master_keep_p bit1_master bit1_clock_n bit1_master_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_slave_pass_n bit1_slave bit1_clock_p bit1_master_out vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_slave_pass_p bit1_slave bit1_clock_n bit1_master_out vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_slave_drive_p bit1 bit1_slave vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_slave_drive_n bit1 bit1_slave vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit1_slave_hold_p bit1_slave_keep bit1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_slave_hold_n bit1_slave_keep bit1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_slave_keep_n bit1_slave bit1_clock_n bit1_slave_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit1_slave_keep_p bit1_slave bit1_clock_p bit1_slave_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Ncarry_pa carry_n bit0 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Ncarry_pb carry_n bit1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Ncarry_na carry_n bit0 carry_stack vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Ncarry_nb carry_stack bit1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Ncarry_invert_p carry carry_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Ncarry_invert_n carry carry_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_invert_p bit2_n bit2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_invert_n bit2_n bit2 vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_pa bit2_same_upper bit2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_pb bit2_same_upper carry_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_pc bit2_same bit2_n bit2_same_upper vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_pd bit2_same carry bit2_same_upper vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_na bit2_same bit2 bit2_same_left vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_nb bit2_same_left carry_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_nc bit2_same bit2_n bit2_same_right vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_same_nd bit2_same_right carry vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_next_pa bit2_next_stack hold vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_next_pb bit2_next bit2_same bit2_next_stack vdd pmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_next_na bit2_next hold vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_next_nb bit2_next bit2_same vss vss nmos_lvt l=20n nfin=2 ; 2 fins, counter path ck8 to ck4 34 ps at tt, backend bench
Nbit2_clock_invert_p bit2_clock_p clock_b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit2_clock_invert_n bit2_clock_p clock_b vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit2_clock_drive_p bit2_clock_n bit2_clock_p vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit2_clock_drive_n bit2_clock_n bit2_clock_p vss vss nmos_lvt l=20n nfin=2 ; 2 fins, phase skew 4 ps at tt, backend bench
Nbit2_master_pass_n bit2_master bit2_clock_n bit2_next vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_master_pass_p bit2_master bit2_clock_p bit2_next vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_master_drive_p bit2_master_out bit2_master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_master_drive_n bit2_master_out bit2_master vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_master_hold_p bit2_master_keep bit2_master_out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_master_hold_n bit2_master_keep bit2_master_out vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_master_keep_n bit2_master bit2_clock_p bit2_master_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_master_keep_p bit2_master bit2_clock_n bit2_master_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_slave_pass_n bit2_slave bit2_clock_p bit2_master_out vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_slave_pass_p bit2_slave bit2_clock_n bit2_master_out vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_slave_drive_p bit2 bit2_slave vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_slave_drive_n bit2 bit2_slave vss vss nmos_lvt l=20n nfin=2 ; 2 fins, ck-q 10 ps at tt, backend bench
Nbit2_slave_hold_p bit2_slave_keep bit2 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_slave_hold_n bit2_slave_keep bit2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_slave_keep_n bit2_slave bit2_clock_n bit2_slave_keep vss nmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nbit2_slave_keep_p bit2_slave bit2_clock_p bit2_slave_keep vdd pmos_lvt l=20n nfin=1 ; 1 fin keeper, weaker than the pass gate
Nck4_drive_p ck4 bit0_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Nck4_drive_n ck4 bit0_n vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Nck2_drive_p ck2 bit1_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Nck2_drive_n ck2 bit1_n vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Nck1_drive_p ck1 bit2_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Nck1_drive_n ck1 bit2_n vss vss nmos_lvt l=20n nfin=4 ; 4 fins, drives both demultiplexers and the word logic
Cw_clock_b clock_b vss {0.15f*wire_scale}
Cw_start_clock_p start_clock_p vss {0.15f*wire_scale}
Cw_start_clock_n start_clock_n vss {0.15f*wire_scale}
Cw_start_master start_master vss {0.15f*wire_scale}
Cw_start_master_out start_master_out vss {0.15f*wire_scale}
Cw_start_master_keep start_master_keep vss {0.15f*wire_scale}
Cw_start_slave start_slave vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
Cw_start_slave_keep start_slave_keep vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_bit0_n bit0_n vss {0.15f*wire_scale}
Cw_bit0_next bit0_next vss {0.15f*wire_scale}
Cw_bit0_next_stack bit0_next_stack vss {0.15f*wire_scale}
Cw_bit0_clock_p bit0_clock_p vss {0.15f*wire_scale}
Cw_bit0_clock_n bit0_clock_n vss {0.15f*wire_scale}
Cw_bit0_master bit0_master vss {0.15f*wire_scale}
Cw_bit0_master_out bit0_master_out vss {0.15f*wire_scale}
Cw_bit0_master_keep bit0_master_keep vss {0.15f*wire_scale}
Cw_bit0_slave bit0_slave vss {0.15f*wire_scale}
Cw_bit0 bit0 vss {0.15f*wire_scale}
Cw_bit0_slave_keep bit0_slave_keep vss {0.15f*wire_scale}
Cw_bit1_n bit1_n vss {0.15f*wire_scale}
Cw_bit1_same bit1_same vss {0.15f*wire_scale}
Cw_bit1_same_upper bit1_same_upper vss {0.15f*wire_scale}
Cw_bit1_same_left bit1_same_left vss {0.15f*wire_scale}
Cw_bit1_same_right bit1_same_right vss {0.15f*wire_scale}
Cw_bit1_next bit1_next vss {0.15f*wire_scale}
Cw_bit1_next_stack bit1_next_stack vss {0.15f*wire_scale}
Cw_bit1_clock_p bit1_clock_p vss {0.15f*wire_scale}
Cw_bit1_clock_n bit1_clock_n vss {0.15f*wire_scale}
Cw_bit1_master bit1_master vss {0.15f*wire_scale}
Cw_bit1_master_out bit1_master_out vss {0.15f*wire_scale}
Cw_bit1_master_keep bit1_master_keep vss {0.15f*wire_scale}
Cw_bit1_slave bit1_slave vss {0.15f*wire_scale}
Cw_bit1 bit1 vss {0.15f*wire_scale}
Cw_bit1_slave_keep bit1_slave_keep vss {0.15f*wire_scale}
Cw_carry_n carry_n vss {0.15f*wire_scale}
Cw_carry_stack carry_stack vss {0.15f*wire_scale}
Cw_carry carry vss {0.15f*wire_scale}
Cw_bit2_n bit2_n vss {0.15f*wire_scale}
Cw_bit2_same bit2_same vss {0.15f*wire_scale}
Cw_bit2_same_upper bit2_same_upper vss {0.15f*wire_scale}
Cw_bit2_same_left bit2_same_left vss {0.15f*wire_scale}
Cw_bit2_same_right bit2_same_right vss {0.15f*wire_scale}
Cw_bit2_next bit2_next vss {0.15f*wire_scale}
Cw_bit2_next_stack bit2_next_stack vss {0.15f*wire_scale}
Cw_bit2_clock_p bit2_clock_p vss {0.15f*wire_scale}
Cw_bit2_clock_n bit2_clock_n vss {0.15f*wire_scale}
Cw_bit2_master bit2_master vss {0.15f*wire_scale}
Cw_bit2_master_out bit2_master_out vss {0.15f*wire_scale}
Cw_bit2_master_keep bit2_master_keep vss {0.15f*wire_scale}
Cw_bit2_slave bit2_slave vss {0.15f*wire_scale}
Cw_bit2 bit2 vss {0.15f*wire_scale}
Cw_bit2_slave_keep bit2_slave_keep vss {0.15f*wire_scale}
Cw_ck4 ck4 vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ck1 ck1 vss {0.15f*wire_scale}
.ends clock_divider
