.subckt slicer inp inn q qb mag5 mag4 mag3 mag2 mag1 mag0 sign integ latch rstb track trackb rate ibias_int ibias_dac vdd vss
* loads at tt from the loads bench: 8.7 ff on each input while tracking, and on the clocks
* integ 1.0 ff, latch 0.8 ff, rstb 1.4 ff, track 0.6 ff, trackb 1.7 ff
Xsample inp inn held_p held_n track trackb vdd vss sample_hold
Xintegrator held_p held_n sum_p sum_n integ rstb rate ibias_int vdd vss integrator
Xthreshold sum_p sum_n mag5 mag4 mag3 mag2 mag1 mag0 sign integ ibias_dac vdd vss threshold_dac
Xlatch sum_p sum_n arm_p arm_n latch vdd vss strongarm
Xhold arm_p arm_n q qb vdd vss sr_latch
.ends slicer
