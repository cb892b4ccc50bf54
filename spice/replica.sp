.subckt replica inp inn vref decision chop integ latch rstb track trackb rate ibias_int ibias_dac vdd vss

* common-mode tap on the ctle outputs
* the tap loads the ctle's 160 ohm differential load by 0.2% and settles in 10 ns at tt. The
* capacitor holds it against the switch charge of the sample-and-hold.
Rtap_p inp common {40k*res_scale}
Rtap_n inn common {40k*res_scale}
Ctap common vss {0.5p*cap_scale} $ tap within 1.6 mv of the ctle output cm at the local integ edge, replica bench

* summer at threshold code zero
* its outputs are tied, so the node is the summer's common mode itself and a pair offset cancels
* in it. The tie is a resistor, because the equalizing device with its drain and source on one node
* made the operating point's matrix singular.
Xsample common common held_p held_n track trackb vdd vss sample_hold
Xintegrator held_p held_n sum sum_n integ rstb rate ibias_int vdd vss integrator
Xthreshold sum sum_n vss vss vss vss vss vss vss integ ibias_dac vdd vss threshold_dac
Rtie sum sum_n {10*res_scale}

* l1 against vref through the chopper
* l1 fires two gate stages after the latch clock, once the summer's drain switches have opened. On
* the latch clock itself it caught the common mode still falling, and at tt it still decided above
* vref with the end common mode 33 mv under it. Delayed, it changes its decision at bias codes 4, 6
* and 2 at tt, ss and ff, the codes at which a data slicer's end common mode crosses vref.
Xdelay latch latch_late vdd vss latch_delay
Xchopper sum vref chopped_p chopped_n chop vdd vss cal_chopper
Xlatch chopped_p chopped_n arm_p arm_n latch_late vdd vss strongarm
Xhold arm_p arm_n decision decisionb vdd vss sr_latch

Cw_common common vss {0.15f*wire_scale}
.ends replica
