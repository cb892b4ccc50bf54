integrator bias calibration on the replica with l1 mismatch, cal_integrator's search in both chop polarities
.include $ROOT/spice/replica.sp
.param wire_scale=1
.param rate=0
.param stretch={1+rate}
.param device_sigma=7.07m
.csparam device_sigma={device_sigma}
vdd vdd 0 {vdd}

* gmin stepping fails on the bias loops and once stopped on a singular matrix, so source stepping
* goes alone
.option gminsteps=0

* ctle and its bias, for the output common mode and vref of the corner
Iref vdd iref 20u
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias
Vfar far 0 0.45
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

* offset cases in device sigmas, one entry a case
* the first two are l1 offsets of +30 and -30 mv, 3/sqrt(2) sigmas on each input device. A positive
* delvtrand on nin_p moves l1's trip point as far toward a negative input, so the plus case, which
* needs inp 30 mv above inn, takes nin_p down and nin_n up.
* l1's latch pair is taken as both cross-coupled pairs, the nmos and the pmos loads, since either
* one's mismatch moves the point where the latch tips
compose input_p values (-2.12132) 2.12132
compose input_n values 2.12132 (-2.12132)
compose latch_p values 0 0
compose latch_n values 0 0
compose load_p values 0 0
compose load_n values 0 0
compose integrator_p values 0 0
compose integrator_n values 0 0

let ctle_cm = 0
let target = 0
let stretch = 1
let edge = 0
let read_time = 0
let stop = 0
let step = 0
let value = 0
let level = 0
let code = 0
let above = 0
let low_code = 0
let high_code = 0
let bias_code = 0
let unresolved = 0
op
let ctle_cm = (v(ctle_p)+v(ctle_n))/2
let target = v(vref)
let stretch = 1+@vrate[dc]/@vdd[dc]

* l1's decision on the second integration is read 90 ps after the integ edge, once it has resolved
* and before its clock falls at 8 gbd
let edge = 312.5e-12*stretch
let read_time = edge+90e-12
let stop = read_time+5e-12
let step = 0.5e-12*stretch

foreach case 0 1

* mismatch of the case
  let value = device_sigma*input_p[$case]
  alter @n.xreplica.xlatch.nin_p[delvtrand] = $&value
  let value = device_sigma*input_n[$case]
  alter @n.xreplica.xlatch.nin_n[delvtrand] = $&value
  let value = device_sigma*latch_p[$case]
  alter @n.xreplica.xlatch.nlatch_p[delvtrand] = $&value
  let value = device_sigma*latch_n[$case]
  alter @n.xreplica.xlatch.nlatch_n[delvtrand] = $&value
  let value = device_sigma*load_p[$case]
  alter @n.xreplica.xlatch.nload_p[delvtrand] = $&value
  let value = device_sigma*load_n[$case]
  alter @n.xreplica.xlatch.nload_n[delvtrand] = $&value
  let value = device_sigma*integrator_p[$case]
  alter @n.xreplica.xintegrator.nin_p[delvtrand] = $&value
  let value = device_sigma*integrator_n[$case]
  alter @n.xreplica.xintegrator.nin_n[delvtrand] = $&value

* four-step search from code 8 in each chop polarity
* cal_integrator clears the tested bit unless more than 8 of 16 decisions read above vref. In a
* noiseless transient all 16 agree, so each step here takes the one decision of the second
* integration under the same rule.
  foreach polarity 0 1
    let level = @vdd[dc]*$polarity
    alter vchop dc = $&level
    let code = 8
    foreach weight 8 4 2 1
      let level = @vdd[dc]*floor(code/8)
      alter vcode3 dc = $&level
      let level = @vdd[dc]*(floor(code/4)-2*floor(code/8))
      alter vcode2 dc = $&level
      let level = @vdd[dc]*(floor(code/2)-2*floor(code/4))
      alter vcode1 dc = $&level
      let level = @vdd[dc]*(code-2*floor(code/2))
      alter vcode0 dc = $&level
      tran $&step $&stop
      let half = @vdd[dc]/2
      meas tran decision_level find v(decision) at=$&read_time
      meas tran arm_p_level find v(xreplica.arm_p) at=$&read_time
      meas tran arm_n_level find v(xreplica.arm_n) at=$&read_time
      if abs(arm_p_level-arm_n_level) lt half
        let unresolved = unresolved+1
      end

* chop swaps l1's inputs, so its reading inverts
      let above = (decision_level gt half) ne $polarity
      if above eq 0
        let code = code-$weight
      end
      if $weight gt 1
        let code = code+$weight/2
      end
    end
    if $polarity eq 0
      let low_code = code
    else
      let high_code = code
    end
  end

* mean of the two codes, rounded half up as the rtl rounds it
  let bias_code = floor((low_code+high_code+1)/2)
  echo "chop_low_code_$case = $&low_code"
  echo "chop_high_code_$case = $&high_code"
  echo "bias_code_$case = $&bias_code"
end
echo "unresolved_decisions = $&unresolved"
let ctle_cm_v = ctle_cm
let vref_v = target
echo "ctle_cm_v = $&ctle_cm_v"
echo "vref_v = $&vref_v"
.endc
.end
