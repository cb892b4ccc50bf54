integrator bias code, four-step search of the end common mode against vref at 16 gbd
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param far_cm=0.45
vdd vdd 0 {vdd}

* gmin stepping met a singular matrix on the bias block's start-up device with the far end at
* 0.50 v, so source stepping goes alone
.option gminsteps=0

* ctle and the bias block, for the input common mode and vref of the corner
Iref vdd iref 20u
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias
Vfar far 0 {far_cm}
Rfar_p far padp 50
Rfar_n far padn 50
Xterm padp padn line_p line_n 0 vcm vdd 0 rx_term
Xctle line_p line_n ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle

Vcode3 code3_source 0 0
Rcode3 code3_source code3 1k
Vcode2 code2_source 0 0
Rcode2 code2_source code2 1k
Vcode1 code1_source 0 0
Rcode1 code1_source code1 1k
Vcode0 code0_source 0 0
Rcode0 code0_source code0 1k
Rrate rate 0 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k

* one slicer at threshold code +32, the replica's code, its input held at the ctle output cm found by
* the operating point
vinteg integ_source 0 pulse(0 {vdd} 120p 10p 10p 52.5p 125p)
vlatch latch_source 0 pulse(0 {vdd} 57.5p 10p 10p 52.5p 125p)
vrstb rstb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
vtrack track_source 0 pulse({vdd} 0 120p 10p 10p 84p 125p)
vtrackb trackb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
Vinput_p source_p 0 {vdd-0.15}
Vinput_n source_n 0 {vdd-0.15}
Rinput_p source_p inp 50
Rinput_n source_n inn 50
Xslicer inp inn q qb high 0 0 0 0 0 high integ latch rstb track trackb rate ibias_int ibias_dac vdd 0 slicer
Nq_n q_load q 0 0 nmos_lvt l=20n nfin=3
Nq_p q_load q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qb_load qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qb_load qb vdd vdd pmos_lvt l=20n nfin=3

.control
* vectors made in the const plot outlive each analysis
setplot const
let ctle_cm = 0
let target = 0
let code = 0
let trial = 0
let level = 0
let error = 0
op
let ctle_cm = (v(ctle_p)+v(ctle_n))/2
let target = v(vref)
alter vinput_p dc = $&ctle_cm
alter vinput_n dc = $&ctle_cm
* the code rises while the end common mode stays above vref, and the last run is at the code found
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
  tran 0.5p 360p
* the second integration, read midway between the dumps turning on and the local reset falling
  let upper = 0.9*@vdd[dc]
  meas tran dump_edge when v(xslicer.xintegrator.integb_late)=$&upper rise=1 td=312.5p
  meas tran reset_edge when v(xslicer.xintegrator.rstb_local)=$&upper fall=1 td=312.5p
  let end_time = (dump_edge+reset_edge)/2
  let common = (v(xslicer.sum_p)+v(xslicer.sum_n))/2
  meas tran end_cm find common at=$&end_time
  if $weight gt 0
    if end_cm gt target
      let code = trial
    end
  end
  let error = 1000*(end_cm-target)
end
let bias_code = code
let end_cm_error_mv = error
let vref_v = target
echo "bias_code = $&bias_code"
echo "end_cm_error_mv = $&end_cm_error_mv"
echo "vref_v = $&vref_v"
.endc
.end
