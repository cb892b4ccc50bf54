.subckt half_path inp inn integ latch rstb track trackb rate ck8 ck4 ck2 ibias_int ibias_dac low_mag5
+ low_mag4 low_mag3 low_mag2 low_mag1 low_mag0 low_sign mid_mag5 mid_mag4 mid_mag3 mid_mag2 mid_mag1
+ mid_mag0 mid_sign high_mag5 high_mag4 high_mag3 high_mag2 high_mag1 high_mag0 high_sign error_mag5
+ error_mag4 error_mag3 error_mag2 error_mag1 error_mag0 error_sign q11 q10 q9 q8 q7 q6 q5 q4 q3 q2
+ q1 q0 vdd vss

* three data slicers and the error slicer at the outer level
Xslicer_low inp inn t_low t_low_b low_mag5 low_mag4 low_mag3 low_mag2 low_mag1 low_mag0 low_sign
+ integ latch rstb track trackb rate ibias_int ibias_dac vdd vss slicer
Xslicer_mid inp inn t_mid t_mid_b mid_mag5 mid_mag4 mid_mag3 mid_mag2 mid_mag1 mid_mag0 mid_sign
+ integ latch rstb track trackb rate ibias_int ibias_dac vdd vss slicer
Xslicer_high inp inn t_high t_high_b high_mag5 high_mag4 high_mag3 high_mag2 high_mag1 high_mag0
+ high_sign integ latch rstb track trackb rate ibias_int ibias_dac vdd vss slicer
Xslicer_error inp inn error_bit error_bit_b error_mag5 error_mag4 error_mag3 error_mag2 error_mag1
+ error_mag0 error_sign integ latch rstb track trackb rate ibias_int ibias_dac vdd vss slicer

Xdecoder t_low t_mid t_high msb lsb vdd vss thermometer_decoder
Xdemux msb lsb error_bit ck8 ck4 ck2 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss demux_1to4
.ends half_path
