replica summer end common mode against vref at each bias code, and the chopped l1 decision
.include $ROOT/spice/replica.sp
.param wire_scale=1
.param far_cm=0.45
.param rate=0
.param stretch={1+rate}
vdd vdd 0 {vdd}

* gmin stepping fails on the bias loops and once stopped on a singular matrix, so source stepping
* goes alone
.option gminsteps=0

* ctle and its bias, for the output common mode and vref of the corner
Iref vdd iref 20u
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias
Vfar far 0 {far_cm}
Rfar_p far padp 50
Rfar_n far padn 50
Xterm padp padn line_p line_n 0 vcm vdd 0 rx_term
Xctle line_p line_n ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle

* bias code, rate and chop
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
Vchop chop_source 0 0
Rchop chop_source chop 1k

* clocks, every interval stretched at 8 gbd with 10 ps edges kept
vinteg integ_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(62.5*stretch-10)*1e-12} {125e-12*stretch})
vlatch latch_source 0 pulse(0 {vdd} {(62.5*stretch-5)*1e-12} 10p 10p {(62.5*stretch-10)*1e-12} {125e-12*stretch})
vrstb rstb_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
vtrack track_source 0 pulse({vdd} 0 {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
vtrackb trackb_source 0 pulse(0 {vdd} {(125*stretch-5)*1e-12} 10p 10p {(94*stretch-10)*1e-12} {125e-12*stretch})
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50

* replica on the ctle outputs, its decision into a logic input
Xreplica ctle_p ctle_n vref decision chop integ latch rstb track trackb rate ibias_int ibias_dac vdd 0 replica
Ndecision_n decision_load decision 0 0 nmos_lvt l=20n nfin=3
Ndecision_p decision_load decision vdd vdd pmos_lvt l=20n nfin=3

.control
setplot const
let ctle_cm = 0
let target = 0
let stretch = 1
let trial = 0
let level = 0
let error = 0
let decisions = vector(16)
let tap_errors = vector(16)
let lags = vector(16)
let delays = vector(16)
let crossing = -1
let decided = -1
let flips = 0
let chop = 0
let answer = 0
let edge = 0
let read_time = 0
let stop = 0
let step = 0
op
let ctle_cm = (v(ctle_p)+v(ctle_n))/2
let target = v(vref)
let stretch = 1+@vrate[dc]/@vdd[dc]

* the second integration's end common mode is read midway between the dumps turning on and the
* local reset falling, each at 90% of the supply, and l1's decision 90 ps after the latch clock, once
* it has resolved and before its clock falls at 8 gbd
let edge = 312.5e-12*stretch
let read_time = edge+90e-12
let stop = read_time+5e-12
let step = 0.5e-12*stretch

* every code with chop low
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  let half = @vdd[dc]/2
  let upper = 0.9*@vdd[dc]
  meas tran dump_edge when v(xreplica.xintegrator.integb_late)=$&upper rise=1 td=$&edge
  meas tran reset_edge when v(xreplica.xintegrator.rstb_local)=$&upper fall=1 td=$&edge
  let end_time = (dump_edge+reset_edge)/2
  meas tran l1_edge when v(xreplica.latch_late)=$&half rise=1 td=$&edge
  meas tran end_cm find v(xreplica.sum) at=$&end_time
  meas tran tap find v(xreplica.common) at=$&end_time
  let lag_node = v(xreplica.chopped_p)-v(xreplica.sum)
  meas tran lag find lag_node at=$&l1_edge
  meas tran decision_level find v(decision) at=$&read_time
  let decisions[trial] = decision_level gt half
  let tap_errors[trial] = 1000*(tap-ctle_cm)
  let lags[trial] = 1000*lag
  let delays[trial] = 1e12*(l1_edge-dump_edge)
  if end_cm gt target
    let crossing = trial
  end
  if decisions[trial] gt 0
    let decided = trial
  end
  if trial gt 0
    if decisions[trial] ne decisions[trial-1]
      let flips = flips+1
    end
  end
  let error = 1000*(end_cm-target)
  echo "replica_cm_mv_$code = $&error"
end

* the sign change is the last code whose end common mode lies above vref. The decision code is the
* last code that l1 decides above vref, the code that the four-step search takes. Low is the
* decision code and high the code above, each read in both chop polarities.
let answer = crossing
echo "sign_change_code = $&answer"
let answer = decided
echo "decision_code = $&answer"
echo "decision_flips = $&flips"
let chop = @vdd[dc]
alter vchop dc = $&chop
if decided ge 0
  if decided lt 15
    let answer = tap_errors[decided]
    echo "tap_error_mv = $&answer"
    let answer = lags[decided]
    echo "chopper_lag_mv = $&answer"
    let answer = delays[decided]
    echo "l1_delay_ps = $&answer"
    let answer = decisions[decided]
    echo "decision_chop0_low = $&answer"
    let answer = decisions[decided+1]
    echo "decision_chop0_high = $&answer"
    foreach offset 0 1
      let trial = decided+$offset
      let level = @vdd[dc]*floor(trial/8)
      alter vcode3 dc = $&level
      let level = @vdd[dc]*(floor(trial/4)-2*floor(trial/8))
      alter vcode2 dc = $&level
      let level = @vdd[dc]*(floor(trial/2)-2*floor(trial/4))
      alter vcode1 dc = $&level
      let level = @vdd[dc]*(trial-2*floor(trial/2))
      alter vcode0 dc = $&level
      tran $&step $&stop
      let half = @vdd[dc]/2
      meas tran decision_level find v(decision) at=$&read_time
      let answer = decision_level gt half
      if $offset eq 0
        echo "decision_chop1_low = $&answer"
      else
        echo "decision_chop1_high = $&answer"
      end
    end
  end
end
let vref_v = target
let ctle_cm_v = ctle_cm
echo "vref_v = $&vref_v"
echo "ctle_cm_v = $&ctle_cm_v"
.endc
.end
