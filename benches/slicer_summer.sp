slicer summer end-of-integration common mode, threshold slopes and gain at both rates
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param far_cm=0.45
.param rate=0
.param stretch={1+rate}
vdd vdd 0 {vdd}

* ctle and its bias, for the input common mode of the corner
Iref vdd iref 20u
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias
Vfar far 0 {far_cm}
Rfar_p far padp 50
Rfar_n far padn 50
Xterm padp padn line_p line_n low vcm vdd 0 rx_term
Xctle line_p line_n ctle_p ctle_n low low low ibias_ctle vdd 0 ctle

* bias code and rate
Vcode3 code3_source 0 0
Rcode3 code3_source code3 1k
Vcode2 code2_source 0 0
Rcode2 code2_source code2 1k
Vcode1 code1_source 0 0
Rcode1 code1_source code1 1k
Vcode0 code0_source 0 0
Rcode0 code0_source code0 1k
Vrate rate_source 0 {vdd*rate}
Rrate rate_source rate 1k

* clocks, every interval stretched at 8 gbd with 10 ps edges kept
vinteg integ_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(62.5*stretch-10)*1e-12} {125e-12*stretch})
vlatch latch_source 0 pulse(0 {vdd} {(62.5*stretch-5)*1e-12} 10p 10p {(62.5*stretch-10)*1e-12} {125e-12*stretch})
vrstb rstb_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
vtrack track_source 0 pulse({vdd} 0 {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
vtrackb trackb_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Rlow low 0 1k

.subckt clocks integ latch rstb track trackb integ_source latch_source rstb_source track_source trackb_source
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
.ends clocks

.subckt load q qb vdd
Nq_n qload q 0 0 nmos_lvt l=20n nfin=3
Nq_p qload q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qbload qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qbload qb vdd vdd pmos_lvt l=20n nfin=3
.ends load

* each slicer has its own 50 ohm input source, set to the ctle output cm after the operating point
Vinput_zero_p source_zero_p 0 {vdd-0.15}
Vinput_zero_n source_zero_n 0 {vdd-0.15}
Rinput_zero_p source_zero_p inp_zero 50
Rinput_zero_n source_zero_n inn_zero 50
Xzero inp_zero inn_zero q_zero qb_zero low low low low low low low integ_zero latch_zero rstb_zero track_zero trackb_zero rate ibias_int ibias_dac vdd 0 slicer
Xclocks_zero integ_zero latch_zero rstb_zero track_zero trackb_zero integ_source latch_source rstb_source track_source trackb_source clocks
Xload_zero q_zero qb_zero vdd load
Vinput_plus_p source_plus_p 0 {vdd-0.15}
Vinput_plus_n source_plus_n 0 {vdd-0.15}
Rinput_plus_p source_plus_p inp_plus 50
Rinput_plus_n source_plus_n inn_plus 50
Xplus inp_plus inn_plus q_plus qb_plus high high high high high high high integ_plus latch_plus rstb_plus track_plus trackb_plus rate ibias_int ibias_dac vdd 0 slicer
Xclocks_plus integ_plus latch_plus rstb_plus track_plus trackb_plus integ_source latch_source rstb_source track_source trackb_source clocks
Xload_plus q_plus qb_plus vdd load
Vinput_minus_p source_minus_p 0 {vdd-0.15}
Vinput_minus_n source_minus_n 0 {vdd-0.15}
Rinput_minus_p source_minus_p inp_minus 50
Rinput_minus_n source_minus_n inn_minus 50
Xminus inp_minus inn_minus q_minus qb_minus high high high high high high low integ_minus latch_minus rstb_minus track_minus trackb_minus rate ibias_int ibias_dac vdd 0 slicer
Xclocks_minus integ_minus latch_minus rstb_minus track_minus trackb_minus integ_source latch_source rstb_source track_source trackb_source clocks
Xload_minus q_minus qb_minus vdd load
Vinput_gain_p source_gain_p 0 {vdd-0.15}
Vinput_gain_n source_gain_n 0 {vdd-0.15}
Rinput_gain_p source_gain_p inp_gain 50
Rinput_gain_n source_gain_n inn_gain 50
Xgain inp_gain inn_gain q_gain qb_gain low low low low low low low integ_gain latch_gain rstb_gain track_gain trackb_gain rate ibias_int ibias_dac vdd 0 slicer
Xclocks_gain integ_gain latch_gain rstb_gain track_gain trackb_gain integ_source latch_source rstb_source track_source trackb_source clocks
Xload_gain q_gain qb_gain vdd load
Vinput_up4_p source_up4_p 0 {vdd-0.15}
Vinput_up4_n source_up4_n 0 {vdd-0.15}
Rinput_up4_p source_up4_p inp_up4 50
Rinput_up4_n source_up4_n inn_up4 50
Xup4 inp_up4 inn_up4 q_up4 qb_up4 low low low high low low high integ_up4 latch_up4 rstb_up4 track_up4 trackb_up4 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_up4 integ_up4 latch_up4 rstb_up4 track_up4 trackb_up4 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_up4 q_up4 qb_up4 vdd load
Vinput_down4_p source_down4_p 0 {vdd-0.15}
Vinput_down4_n source_down4_n 0 {vdd-0.15}
Rinput_down4_p source_down4_p inp_down4 50
Rinput_down4_n source_down4_n inn_down4 50
Xdown4 inp_down4 inn_down4 q_down4 qb_down4 low low low high low low low integ_down4 latch_down4 rstb_down4 track_down4 trackb_down4 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_down4 integ_down4 latch_down4 rstb_down4 track_down4 trackb_down4 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_down4 q_down4 qb_down4 vdd load
Vinput_up37_p source_up37_p 0 {vdd-0.15}
Vinput_up37_n source_up37_n 0 {vdd-0.15}
Rinput_up37_p source_up37_p inp_up37 50
Rinput_up37_n source_up37_n inn_up37 50
Xup37 inp_up37 inn_up37 q_up37 qb_up37 high low low high low high high integ_up37 latch_up37 rstb_up37 track_up37 trackb_up37 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_up37 integ_up37 latch_up37 rstb_up37 track_up37 trackb_up37 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_up37 q_up37 qb_up37 vdd load
Vinput_down37_p source_down37_p 0 {vdd-0.15}
Vinput_down37_n source_down37_n 0 {vdd-0.15}
Rinput_down37_p source_down37_p inp_down37 50
Rinput_down37_n source_down37_n inn_down37 50
Xdown37 inp_down37 inn_down37 q_down37 qb_down37 high low low high low high low integ_down37 latch_down37 rstb_down37 track_down37 trackb_down37 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_down37 integ_down37 latch_down37 rstb_down37 track_down37 trackb_down37 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_down37 q_down37 qb_down37 vdd load
Vinput_up45_p source_up45_p 0 {vdd-0.15}
Vinput_up45_n source_up45_n 0 {vdd-0.15}
Rinput_up45_p source_up45_p inp_up45 50
Rinput_up45_n source_up45_n inn_up45 50
Xup45 inp_up45 inn_up45 q_up45 qb_up45 high low high high low high high integ_up45 latch_up45 rstb_up45 track_up45 trackb_up45 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_up45 integ_up45 latch_up45 rstb_up45 track_up45 trackb_up45 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_up45 q_up45 qb_up45 vdd load
Vinput_down45_p source_down45_p 0 {vdd-0.15}
Vinput_down45_n source_down45_n 0 {vdd-0.15}
Rinput_down45_p source_down45_p inp_down45 50
Rinput_down45_n source_down45_n inn_down45 50
Xdown45 inp_down45 inn_down45 q_down45 qb_down45 high low high high low high low integ_down45 latch_down45 rstb_down45 track_down45 trackb_down45 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_down45 integ_down45 latch_down45 rstb_down45 track_down45 trackb_down45 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_down45 q_down45 qb_down45 vdd load
* the tail check slicer sits 30 mv below the ctle's output common mode
Vinput_low_p source_low_p 0 {vdd-0.18}
Vinput_low_n source_low_n 0 {vdd-0.18}
Rinput_low_p source_low_p inp_low 50
Rinput_low_n source_low_n inn_low 50
Xlow inp_low inn_low q_low qb_low low low low low low low low integ_low latch_low rstb_low track_low trackb_low rate ibias_int ibias_dac vdd 0 slicer
Xclocks_low integ_low latch_low rstb_low track_low trackb_low integ_source latch_source rstb_source track_source trackb_source clocks
Xload_low q_low qb_low vdd load
Vinput_up63_p source_up63_p 0 {vdd-0.15}
Vinput_up63_n source_up63_n 0 {vdd-0.15}
Rinput_up63_p source_up63_p inp_up63 50
Rinput_up63_n source_up63_n inn_up63 50
Xup63 inp_up63 inn_up63 q_up63 qb_up63 high high high high high high high integ_up63 latch_up63 rstb_up63 track_up63 trackb_up63 rate ibias_int ibias_dac vdd 0 slicer
Xclocks_up63 integ_up63 latch_up63 rstb_up63 track_up63 trackb_up63 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_up63 q_up63 qb_up63 vdd load

.control
setplot const
let cm_error_mv = 0
let ctle_cm = 0
let target = 0
let code = 0
let trial = 0
let iteration = 0
let level = 0
let x0_up4 = 0
let x1_up4 = 0
let f0_up4 = 0
let slope_up4 = 0
let x0_down4 = 0
let x1_down4 = 0
let f0_down4 = 0
let slope_down4 = 0
let x0_up37 = 0
let x1_up37 = 0
let f0_up37 = 0
let slope_up37 = 0
let x0_down37 = 0
let x1_down37 = 0
let f0_down37 = 0
let slope_down37 = 0
let x0_up45 = 0
let x1_up45 = 0
let f0_up45 = 0
let slope_up45 = 0
let x0_down45 = 0
let x1_down45 = 0
let f0_down45 = 0
let slope_down45 = 0
let x0_up63 = 0
let x1_up63 = 0
let f0_up63 = 0
let slope_up63 = 0
foreach baud 16 8
  if $baud eq 16
    alterparam rate=0
  else
    alterparam rate=1
  end
  reset
  setplot const
  let x0_up4 = 0.014
  let x1_up4 = 0.0154
  let f0_up4 = 0
  let x0_down4 = -0.014
  let x1_down4 = -0.0154
  let f0_down4 = 0
  let x0_up37 = 0.1295
  let x1_up37 = 0.14245
  let f0_up37 = 0
  let x0_down37 = -0.1295
  let x1_down37 = -0.14245
  let f0_down37 = 0
  let x0_up45 = 0.1575
  let x1_up45 = 0.17325
  let f0_up45 = 0
  let x0_down45 = -0.1575
  let x1_down45 = -0.17325
  let f0_down45 = 0
  let x0_up63 = 0.2205
  let x1_up63 = 0.24255
  let f0_up63 = 0
  let code = 0
  let iteration = 0
  op
  let ctle_cm = (v(ctle_p)+v(ctle_n))/2
  let target = v(vref)
* the summer's switches open two gate stages after integ falls, so every figure is read when the
* zero slicer's local integ crosses half the supply, found in each run
  if $baud eq 16
    set edge_time = 312.5p
    set window_time = 200p
    set stop_time = 335p
    set step_time = 0.5p
  else
    set edge_time = 625p
    set window_time = 400p
    set stop_time = 650p
    set step_time = 1p
  end
* four-step search of the bias code at code 0, then a run at the code found; each threshold input takes a newton step on the gain of that run
  foreach weight 8 4 2 1 0
    let trial = code + $weight
    let level = @vdd[dc]*floor(trial/8)
    alter vcode3 dc = $&level
    let level = @vdd[dc]*(floor(trial/4)-2*floor(trial/8))
    alter vcode2 dc = $&level
    let level = @vdd[dc]*(floor(trial/2)-2*floor(trial/4))
    alter vcode1 dc = $&level
    let level = @vdd[dc]*(trial-2*floor(trial/2))
    alter vcode0 dc = $&level
    alter vinput_zero_p dc = $&ctle_cm
    alter vinput_zero_n dc = $&ctle_cm
    alter vinput_plus_p dc = $&ctle_cm
    alter vinput_plus_n dc = $&ctle_cm
    alter vinput_minus_p dc = $&ctle_cm
    alter vinput_minus_n dc = $&ctle_cm
    let level = ctle_cm - 0.03
    alter vinput_low_p dc = $&level
    alter vinput_low_n dc = $&level
    let level = ctle_cm + 0.01
    alter vinput_gain_p dc = $&level
    let level = ctle_cm - 0.01
    alter vinput_gain_n dc = $&level
    let level = ctle_cm + x1_up4/2
    alter vinput_up4_p dc = $&level
    let level = ctle_cm - x1_up4/2
    alter vinput_up4_n dc = $&level
    let level = ctle_cm + x1_down4/2
    alter vinput_down4_p dc = $&level
    let level = ctle_cm - x1_down4/2
    alter vinput_down4_n dc = $&level
    let level = ctle_cm + x1_up37/2
    alter vinput_up37_p dc = $&level
    let level = ctle_cm - x1_up37/2
    alter vinput_up37_n dc = $&level
    let level = ctle_cm + x1_down37/2
    alter vinput_down37_p dc = $&level
    let level = ctle_cm - x1_down37/2
    alter vinput_down37_n dc = $&level
    let level = ctle_cm + x1_up45/2
    alter vinput_up45_p dc = $&level
    let level = ctle_cm - x1_up45/2
    alter vinput_up45_n dc = $&level
    let level = ctle_cm + x1_down45/2
    alter vinput_down45_p dc = $&level
    let level = ctle_cm - x1_down45/2
    alter vinput_down45_n dc = $&level
    let level = ctle_cm + x1_up63/2
    alter vinput_up63_p dc = $&level
    let level = ctle_cm - x1_up63/2
    alter vinput_up63_n dc = $&level
    tran $step_time $stop_time
    let half = @vdd[dc]/2
    let local_integ = v(xzero.xintegrator.integ_local)
    meas tran local_end when local_integ=$&half fall=1 td=$edge_time
    set end_time = "$&local_end"
    let common_zero = (v(xzero.sum_p)+v(xzero.sum_n))/2
    meas tran end_zero find common_zero at=$end_time
    let common_plus = (v(xplus.sum_p)+v(xplus.sum_n))/2
    meas tran end_plus find common_plus at=$end_time
    let common_minus = (v(xminus.sum_p)+v(xminus.sum_n))/2
    meas tran end_minus find common_minus at=$end_time
    let common_low = (v(xlow.sum_p)+v(xlow.sum_n))/2
    meas tran end_low find common_low at=$end_time
    let difference_zero = v(xzero.sum_p)-v(xzero.sum_n)
    let difference_gain = v(xgain.sum_p)-v(xgain.sum_n)
    meas tran offset_zero find difference_zero at=$end_time
    meas tran offset_gain find difference_gain at=$end_time
    let gain = (offset_gain-offset_zero)/0.02
    let difference_up4 = v(xup4.sum_p)-v(xup4.sum_n)
    meas tran f1_up4 find difference_up4 at=$end_time
    let x0_up4 = x1_up4
    let f0_up4 = f1_up4
    let x1_up4 = x1_up4 - f1_up4/gain
    let difference_down4 = v(xdown4.sum_p)-v(xdown4.sum_n)
    meas tran f1_down4 find difference_down4 at=$end_time
    let x0_down4 = x1_down4
    let f0_down4 = f1_down4
    let x1_down4 = x1_down4 - f1_down4/gain
    let difference_up37 = v(xup37.sum_p)-v(xup37.sum_n)
    meas tran f1_up37 find difference_up37 at=$end_time
    let x0_up37 = x1_up37
    let f0_up37 = f1_up37
    let x1_up37 = x1_up37 - f1_up37/gain
    let difference_down37 = v(xdown37.sum_p)-v(xdown37.sum_n)
    meas tran f1_down37 find difference_down37 at=$end_time
    let x0_down37 = x1_down37
    let f0_down37 = f1_down37
    let x1_down37 = x1_down37 - f1_down37/gain
    let difference_up45 = v(xup45.sum_p)-v(xup45.sum_n)
    meas tran f1_up45 find difference_up45 at=$end_time
    let x0_up45 = x1_up45
    let f0_up45 = f1_up45
    let x1_up45 = x1_up45 - f1_up45/gain
    let difference_down45 = v(xdown45.sum_p)-v(xdown45.sum_n)
    meas tran f1_down45 find difference_down45 at=$end_time
    let x0_down45 = x1_down45
    let f0_down45 = f1_down45
    let x1_down45 = x1_down45 - f1_down45/gain
    let difference_up63 = v(xup63.sum_p)-v(xup63.sum_n)
    meas tran f1_up63 find difference_up63 at=$end_time
    let x0_up63 = x1_up63
    let f0_up63 = f1_up63
    let x1_up63 = x1_up63 - f1_up63/gain
    if $weight gt 0
      if end_zero gt target
        let code = trial
      end
    end
    echo "step $&iteration code $&trial threshold at code 4 $&x0_up4 at code 37 $&x0_up37"
    let iteration = iteration + 1
  end
* the last run is at the code found, and x1 is each threshold input after its last newton step
* reset residual 25 ps after the local reset gate falls, in the window before the measured integration,
* on the slicers that end the cycle before with the largest swings
  let local_reset = v(xplus.xintegrator.rstb_local)
  meas tran reset_fall when local_reset=$&half fall=1 td=$window_time
  let reset_time = reset_fall + 25e-12
  let reset_mv = 0
  let reset_difference_mv = 0
  foreach point zero plus minus
    meas tran reset_p find v(x{$point}.sum_p) at=$&reset_time
    meas tran reset_n find v(x{$point}.sum_n) at=$&reset_time
    let reset_mv = max(reset_mv, 1000*max(abs(@vdd[dc]-reset_p), abs(@vdd[dc]-reset_n)))
    let reset_difference_mv = max(reset_difference_mv, 1000*abs(reset_p-reset_n))
  end
  let tail_drop_change_pct = 100*((@vdd[dc]-end_low)/(@vdd[dc]-end_zero) - 1)
  let lsb_mv = 1000*(x1_up4-x1_down4)/8
  let slope_up41_mv = 1000*(x1_up45-x1_up37)/8
  let slope_down41_mv = 1000*(x1_down37-x1_down45)/8
  let ratio_up41 = slope_up41_mv/lsb_mv
  let ratio_down41 = slope_down41_mv/lsb_mv
  let range_mv = 1000*x1_up63
  let residual_mv = 1000*max(abs(f0_up4), max(abs(f0_up37), abs(f0_up45)))
  let cm_zero_mv = 1000*(end_zero-target)
  let cm_p63_mv = 1000*(end_plus-target)
  let cm_m63_mv = 1000*(end_minus-target)
  let worst = max(abs(cm_zero_mv), max(abs(cm_p63_mv), abs(cm_m63_mv)))
  let cm_error_mv = max(cm_error_mv, worst)
  let ctle_cm_v = ctle_cm
  let target_v = target
  let bias_code = code
  echo "ctle_cm_v_r$baud = $&ctle_cm_v"
  echo "target_v_r$baud = $&target_v"
  echo "bias_code_r$baud = $&bias_code"
  echo "cm_zero_mv_r$baud = $&cm_zero_mv"
  echo "cm_p63_mv_r$baud = $&cm_p63_mv"
  echo "cm_m63_mv_r$baud = $&cm_m63_mv"
  echo "gain_r$baud = $&gain"
  echo "lsb_mv_r$baud = $&lsb_mv"
  echo "slope_up41_mv_r$baud = $&slope_up41_mv"
  echo "slope_down41_mv_r$baud = $&slope_down41_mv"
  echo "ratio_up41_r$baud = $&ratio_up41"
  echo "ratio_down41_r$baud = $&ratio_down41"
  echo "range_mv_r$baud = $&range_mv"
  echo "residual_mv_r$baud = $&residual_mv"
  echo "tail_drop_change_pct_r$baud = $&tail_drop_change_pct"
  echo "reset_mv_r$baud = $&reset_mv"
  echo "reset_difference_mv_r$baud = $&reset_difference_mv"
end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
