.subckt thermometer_decoder t_low t_mid t_high msb lsb vdd vss
* msb = t_mid and lsb = t_low xor t_high, two stages each
Nmid_invert_p mid_n t_mid vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nmid_invert_n mid_n t_mid vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nmsb_drive_p msb mid_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nmsb_drive_n msb mid_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nlow_invert_p low_n t_low vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nlow_invert_n low_n t_low vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nhigh_invert_p high_n t_high vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nhigh_invert_n high_n t_high vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nparity_pa parity_upper t_low vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins, series pair, lsb rise 14.4 ps at ss with 2 fins, backend bench
Nparity_pb parity_upper t_high vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins, series pair, lsb rise 14.4 ps at ss with 2 fins, backend bench
Nparity_pc lsb low_n parity_upper vdd pmos_lvt l=20n nfin=3 ; 3 fins, series pair, lsb rise 14.4 ps at ss with 2 fins, backend bench
Nparity_pd lsb high_n parity_upper vdd pmos_lvt l=20n nfin=3 ; 3 fins, series pair, lsb rise 14.4 ps at ss with 2 fins, backend bench
Nparity_na lsb t_low parity_left vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nparity_nb parity_left t_high vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nparity_nc lsb low_n parity_right vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Nparity_nd parity_right high_n vss vss nmos_lvt l=20n nfin=2 ; 2 fins, delay 11 ps at tt with the demux load, backend bench
Cw_mid_n mid_n vss {0.15f*wire_scale}
Cw_msb msb vss {0.15f*wire_scale}
Cw_low_n low_n vss {0.15f*wire_scale}
Cw_high_n high_n vss {0.15f*wire_scale}
Cw_lsb lsb vss {0.15f*wire_scale}
Cw_parity_upper parity_upper vss {0.15f*wire_scale}
Cw_parity_left parity_left vss {0.15f*wire_scale}
Cw_parity_right parity_right vss {0.15f*wire_scale}
.ends thermometer_decoder
