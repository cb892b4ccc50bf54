latency of half a from the pads to its demux outputs and ck1
.param wire_scale=1
vdd vdd 0 {vdd}
.include $ROOT/benches/channel.sp
.include $ROOT/spice/slicer.sp
.include $ROOT/spice/half_path.sp

* far end through the channel
rtx_p tx_source_p txp 50
rtx_n tx_source_n txn 50
xchannel txp txn padp padn 0 channel

* bench clock and reset through their source resistors
rck_p ck_source_p ckp 50
rck_n ck_source_n ckn 50
rreset reset_source rst_n 1k

* front end at peaking code 2, bias code from the ties below
Xterm padp padn in_p in_n 0 vcm vdd 0 rx_term
Xctle in_p in_n ctle_p ctle_n 0 vdd 0 ibias_ctle vdd 0 ctle
Xbias iref bias3 bias2 bias1 bias0 0 ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias

* clocks
Xclock ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b
+ trackb_b vdd 0 clock_buffer
Xdivider ck8 rst_n ck4 ck2 ck1 vdd 0 clock_divider

* half a with every slicer at code 0
* each slicer then decides the sign, so the two-level pattern needs no trained threshold and the
* lsb stays low while the msb and the error bit follow the data
Xhalf_a ctle_p ctle_n integ_a latch_a rstb_a track_a trackb_a 0 ck8 ck4 ck2 ibias_int ibias_dac
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 half_path

* half b's sample-holds on the ctle, each held node with its integrator gate
Xhold_b1 ctle_p ctle_n held_b1_p held_b1_n track_b trackb_b vdd 0 sample_hold
Xhold_b2 ctle_p ctle_n held_b2_p held_b2_n track_b trackb_b vdd 0 sample_hold
Xhold_b3 ctle_p ctle_n held_b3_p held_b3_n track_b trackb_b vdd 0 sample_hold
Xhold_b4 ctle_p ctle_n held_b4_p held_b4_n track_b trackb_b vdd 0 sample_hold
Cgate_b1_p held_b1_p 0 1f
Cgate_b1_n held_b1_n 0 1f
Cgate_b2_p held_b2_p 0 1f
Cgate_b2_n held_b2_n 0 1f
Cgate_b3_p held_b3_p 0 1f
Cgate_b3_n held_b3_n 0 1f
Cgate_b4_p held_b4_p 0 1f
Cgate_b4_n held_b4_n 0 1f

* clock pins of half b's four slicers and the replica's on half a, at the slicer loads bench's
* figures for one slicer
Cpins_integ_b integ_b 0 4.0f
Cpins_latch_b latch_b 0 3.2f
Cpins_rstb_b rstb_b 0 5.6f
Cpins_integ_a integ_a 0 1.0f
Cpins_latch_a latch_a 0 0.8f
Cpins_rstb_a rstb_a 0 1.4f
Cpins_track_a track_a 0 0.6f
Cpins_trackb_a trackb_a 0 1.7f

* half b's demux clock inverter, 24 fins at about 0.05 ff of gate each
Cpins_ck8b ck8b 0 1.2f

* rx_word's flip-flop pins and route, and the word clock tree
Cpins_q11 q11 0 1f
Cpins_q10 q10 0 1f
Cpins_q9 q9 0 1f
Cpins_q8 q8 0 1f
Cpins_q7 q7 0 1f
Cpins_q6 q6 0 1f
Cpins_q5 q5 0 1f
Cpins_q4 q4 0 1f
Cpins_q3 q3 0 1f
Cpins_q2 q2 0 1f
Cpins_q1 q1 0 1f
Cpins_q0 q0 0 1f
Cpins_ck1 ck1 0 4f
