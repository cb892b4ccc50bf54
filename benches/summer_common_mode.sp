data slicer end-of-integration common mode against vref at threshold codes 0 and +-63, at each calibrated bias code
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param rate=0
.param stretch={1+rate}
vdd vdd 0 {vdd}

* gmin stepping fails on the bias loops before source stepping succeeds, so source stepping goes
* alone
.option gminsteps=0

* ctle and its bias, for the input common mode of the corner
Iref vdd iref 20u
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias
Vfar far 0 0.45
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

.control
setplot const
let ctle_cm = 0
let target = 0
let stretch = 1
let edge = 0
let stop = 0
let step = 0
let level = 0
let trial = 0
let error = 0
let drift = 0
op
let ctle_cm = (v(ctle_p)+v(ctle_n))/2
let target = v(vref)
let stretch = 1+@vrate[dc]/@vdd[dc]
alter vinput_zero_p dc = $&ctle_cm
alter vinput_zero_n dc = $&ctle_cm
alter vinput_plus_p dc = $&ctle_cm
alter vinput_plus_n dc = $&ctle_cm
alter vinput_minus_p dc = $&ctle_cm
alter vinput_minus_n dc = $&ctle_cm

* the pair's current reaches the outputs until the dumps take it, and the reset follows. The end
* common mode is read midway between the zero slicer's dumps turning on and its local reset falling,
* each at 90% of the supply, and again 3 ps later to show that it has settled.
let edge = 312.5e-12*stretch
let stop = edge+45e-12*stretch
let step = 0.5e-12*stretch

foreach code 4
  let trial = $code
  let level = @vdd[dc]*floor(trial/8)
  alter vcode3 dc = $&level
  let level = @vdd[dc]*(floor(trial/4)-2*floor(trial/8))
  alter vcode2 dc = $&level
  let level = @vdd[dc]*(floor(trial/2)-2*floor(trial/4))
  alter vcode1 dc = $&level
  let level = @vdd[dc]*(trial-2*floor(trial/2))
  alter vcode0 dc = $&level
  tran $&step $&stop
  let upper = 0.9*@vdd[dc]
  meas tran dump_edge when v(xzero.xintegrator.integb_late)=$&upper rise=1 td=$&edge
  meas tran reset_edge when v(xzero.xintegrator.rstb_local)=$&upper fall=1 td=$&edge
  let read_time = (dump_edge+reset_edge)/2
  let settled_time = read_time+3e-12
  let common = (v(xzero.sum_p)+v(xzero.sum_n))/2
  meas tran end_zero find common at=$&read_time
  meas tran settled_zero find common at=$&settled_time
  let error = 1000*(end_zero-target)
  let drift = 1000*(settled_zero-end_zero)
  echo "cm_zero_mv_$code = $&error"
  echo "drift_zero_mv_$code = $&drift"
  let common = (v(xplus.sum_p)+v(xplus.sum_n))/2
  meas tran end_plus find common at=$&read_time
  meas tran settled_plus find common at=$&settled_time
  let error = 1000*(end_plus-target)
  let drift = 1000*(settled_plus-end_plus)
  echo "cm_plus_mv_$code = $&error"
  echo "drift_plus_mv_$code = $&drift"
  let common = (v(xminus.sum_p)+v(xminus.sum_n))/2
  meas tran end_minus find common at=$&read_time
  meas tran settled_minus find common at=$&settled_time
  let error = 1000*(end_minus-target)
  let drift = 1000*(settled_minus-end_minus)
  echo "cm_minus_mv_$code = $&error"
  echo "drift_minus_mv_$code = $&drift"
end
let ctle_cm_v = ctle_cm
let vref_v = target
echo "ctle_cm_v = $&ctle_cm_v"
echo "vref_v = $&vref_v"
.endc
.end
