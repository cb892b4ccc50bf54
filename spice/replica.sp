.subckt replica inp inn vref decision chop integ latch rstb track trackb rate ibias_int ibias_dac vdd vss

* common-mode tap on the ctle outputs
* the tap loads the ctle's 160 ohm differential load by 0.2% and settles in 10 ns at tt. The
* capacitor holds it against the switch charge of the sample-and-hold.
Rtap_p inp common {40k*res_scale}
Rtap_n inn common {40k*res_scale}
Ctap common vss {0.5p*cap_scale} $ tap within 1.6 mv of the ctle output cm at the local integ edge, replica bench

* summer at threshold code +32
* the dac's return copies deliver less than its sinks as the code grows, so the data slicers' end
* common mode falls with the code. At half scale the replica sits between code 0 and +-63, and the
* low and high slicers near it. Its outputs are tied, so the node is the summer's common mode itself
* and a pair offset cancels in it. The tie is a resistor, because the equalizing device with its
* drain and source on one node made the operating point's matrix singular.
Xsample common common held_p held_n track trackb vdd vss sample_hold
Xintegrator held_p held_n sum sum_n integ rstb rate ibias_int vdd vss integrator
Xthreshold sum sum_n vdd vss vss vss vss vss vss integ ibias_dac vdd vss threshold_dac
Rtie sum sum_n {10*res_scale}

* a data slicer's strongarm and sr latch as the summer's load, so its kickback at the latch clock
* reaches the replica's end common mode as it reaches a data slicer's
Xload sum sum_n load_p load_n latch vdd vss strongarm
Xload_hold load_p load_n load_q load_qb vdd vss sr_latch

* l1 against vref through the chopper
* the pair's current reaches the outputs until the dumps take it, about 25 ps after the latch clock
* at ss, and the reset follows about 12 ps later. Two delay cells after the latch clock the chopper
* opens and holds the end common mode on l1's gates, and l1 fires through its own second cell, so it
* resolves on the held value while the summer resets. Fired by two cells on the live summer, l1
* decided above vref with the end common mode 7.3 mv under it at ss.
Xhold_first latch hold_early vdd vss latch_delay
Xhold_second hold_early hold vdd vss latch_delay
Xdelay hold_early latch_late vdd vss latch_delay
Xchopper sum vref chopped_p chopped_n chop hold vdd vss cal_chopper
Xlatch chopped_p chopped_n arm_p arm_n latch_late vdd vss strongarm
Xhold arm_p arm_n decision decisionb vdd vss sr_latch

Cw_common common vss {0.15f*wire_scale}
.ends replica
