.subckt rx_top padp padn ckp ckn iref rst_n trim rate peak2 peak1 peak0 code3 code2 code1 code0 chop
+ a_low_mag5 a_low_mag4 a_low_mag3 a_low_mag2 a_low_mag1 a_low_mag0 a_low_sign a_mid_mag5 a_mid_mag4
+ a_mid_mag3 a_mid_mag2 a_mid_mag1 a_mid_mag0 a_mid_sign a_high_mag5 a_high_mag4 a_high_mag3
+ a_high_mag2 a_high_mag1 a_high_mag0 a_high_sign a_error_mag5 a_error_mag4 a_error_mag3
+ a_error_mag2 a_error_mag1 a_error_mag0 a_error_sign b_low_mag5 b_low_mag4 b_low_mag3 b_low_mag2
+ b_low_mag1 b_low_mag0 b_low_sign b_mid_mag5 b_mid_mag4 b_mid_mag3 b_mid_mag2 b_mid_mag1 b_mid_mag0
+ b_mid_sign b_high_mag5 b_high_mag4 b_high_mag3 b_high_mag2 b_high_mag1 b_high_mag0 b_high_sign
+ b_error_mag5 b_error_mag4 b_error_mag3 b_error_mag2 b_error_mag1 b_error_mag0 b_error_sign a_q11
+ a_q10 a_q9 a_q8 a_q7 a_q6 a_q5 a_q4 a_q3 a_q2 a_q1 a_q0 b_q11 b_q10 b_q9 b_q8 b_q7 b_q6 b_q5 b_q4
+ b_q3 b_q2 b_q1 b_q0 ck1 replica_decision vdd vss

Xterm padp padn in_p in_n trim vcm vdd vss rx_term
Xctle in_p in_n ctle_p ctle_n peak2 peak1 peak0 ibias_ctle vdd vss ctle
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd vss bias

* half a samples at the falling edge of ckp, half b at the falling edge of ckn
Xclock ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b
+ trackb_b vdd vss clock_buffer
Xdivider ck8 rst_n ck4 ck2 ck1 vdd vss clock_divider

Xhalf_a ctle_p ctle_n integ_a latch_a rstb_a track_a trackb_a rate ck8 ck4 ck2 ibias_int ibias_dac
+ a_low_mag5 a_low_mag4 a_low_mag3 a_low_mag2 a_low_mag1 a_low_mag0 a_low_sign a_mid_mag5 a_mid_mag4
+ a_mid_mag3 a_mid_mag2 a_mid_mag1 a_mid_mag0 a_mid_sign a_high_mag5 a_high_mag4 a_high_mag3
+ a_high_mag2 a_high_mag1 a_high_mag0 a_high_sign a_error_mag5 a_error_mag4 a_error_mag3
+ a_error_mag2 a_error_mag1 a_error_mag0 a_error_sign a_q11 a_q10 a_q9 a_q8 a_q7 a_q6 a_q5 a_q4 a_q3
+ a_q2 a_q1 a_q0 vdd vss half_path
Xhalf_b ctle_p ctle_n integ_b latch_b rstb_b track_b trackb_b rate ck8b ck4 ck2 ibias_int ibias_dac
+ b_low_mag5 b_low_mag4 b_low_mag3 b_low_mag2 b_low_mag1 b_low_mag0 b_low_sign b_mid_mag5 b_mid_mag4
+ b_mid_mag3 b_mid_mag2 b_mid_mag1 b_mid_mag0 b_mid_sign b_high_mag5 b_high_mag4 b_high_mag3
+ b_high_mag2 b_high_mag1 b_high_mag0 b_high_sign b_error_mag5 b_error_mag4 b_error_mag3
+ b_error_mag2 b_error_mag1 b_error_mag0 b_error_sign b_q11 b_q10 b_q9 b_q8 b_q7 b_q6 b_q5 b_q4 b_q3
+ b_q2 b_q1 b_q0 vdd vss half_path

* replica summer for the bias calibration, on half a's clocks
Xreplica ctle_p ctle_n vref replica_decision chop integ_a latch_a rstb_a track_a trackb_a rate ibias_int
+ ibias_dac vdd vss replica
.ends rx_top
