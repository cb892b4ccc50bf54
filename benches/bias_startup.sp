bias power-up from zero, time for each line to settle within 2% of its settled value
.param wire_scale=1
.param code=8 rate=0
.param ramp=100p

* supply, reference current and code bits rise together from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iref vdd iref pwl(0 0 {ramp} 20u)
Vcode3 code3_source 0 pwl(0 0 {ramp} {vdd*floor(code/8)})
Vcode2 code2_source 0 pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
Vcode1 code1_source 0 pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vcode0 code0_source 0 pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})
Vrate rate_source 0 pwl(0 0 {ramp} {vdd*rate})
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrate rate_source rate 1k

Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias

* consumer mirrors, drains held at 0.3 v
Nload_ctle drain_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=10
Vdrain_ctle drain_ctle 0 0.3
Nload_int drain_int ibias_int 0 0 nmos_lvt l=20n nfin=10
Vdrain_int drain_int 0 0.3
Nload_dac drain_dac ibias_dac 0 0 nmos_lvt l=20n nfin=10
Vdrain_dac drain_dac 0 0.3

* a powered copy holds the settled lines. Under uic ngspice takes nodesets as initial conditions, and
* without uic they sent the zero-supply operating point into a singular matrix at ff, so the nodesets
* sit on this copy alone and the transient starts from the zero-supply operating point
vdd_settled vdd_settled 0 {vdd}
Iref_settled vdd_settled iref_settled 20u
Vcode3_settled code3_settled 0 {vdd*floor(code/8)}
Vcode2_settled code2_settled 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1_settled code1_settled 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0_settled code0_settled 0 {vdd*(code-2*floor(code/2))}
Vrate_settled rate_settled 0 {vdd*rate}
Xsettled iref_settled code3_settled code2_settled code1_settled code0_settled rate_settled settled_ctle settled_int settled_dac vref_settled vcm_settled vdd_settled 0 bias
Nload_settled_ctle drain_ctle settled_ctle 0 0 nmos_lvt l=20n nfin=10
Nload_settled_int drain_int settled_int 0 0 nmos_lvt l=20n nfin=10
Nload_settled_dac drain_dac settled_dac 0 0 nmos_lvt l=20n nfin=10

.nodeset v(iref_settled)=0.3 v(settled_ctle)=0.5 v(settled_dac)=0.5 v(settled_int)=0.5
.nodeset v(xsettled.reference_ctle)=0.5 v(xsettled.reference_int)=0.5
.nodeset v(xsettled.gate_ctle)=0.42 v(xsettled.gate_int)=0.42
.nodeset v(xsettled.load_ctle)=0.43 v(xsettled.load_int)=0.43
.nodeset v(xsettled.tail_ctle)=0.24 v(xsettled.tail_int)=0.24

.options gminsteps=0
.control
save v(ibias_ctle) v(ibias_int) v(ibias_dac) v(settled_ctle) v(settled_int) v(settled_dac)
save @n.xbias.nctle_start[ideff] @n.xbias.nint_start[ideff]
save @n.xbias.nctle_kick[ideff] @n.xbias.nint_kick[ideff]

* the corner's own temperature, then both ends of the range
foreach temperature -1 0 105
  set suffix = ""
  if $temperature ge 0
    option temp=$temperature
    set suffix = _{$temperature}c
  end
  tran 1p 50n 0 20p
  let last = length(time)-1
  foreach line ctle int dac
    let settled = v(settled_$line)[last]
    let outside = abs(v(ibias_$line)-settled) gt 0.02*settled
    let {$line}_settle{$suffix}_ns = vecmax(time*outside)*1e9
    let {$line}_settled{$suffix}_v = settled
    let {$line}_end_error{$suffix}_mv = (v(ibias_$line)[last]-settled)*1e3
    let {$line}_overshoot{$suffix}_mv = (vecmax(v(ibias_$line))-settled)*1e3
    print {$line}_settle{$suffix}_ns {$line}_settled{$suffix}_v {$line}_end_error{$suffix}_mv {$line}_overshoot{$suffix}_mv
  end
* the dac line has no loop and so no start-up devices
  foreach line ctle int
    let {$line}_start{$suffix}_na = @n.xbias.n{$line}_start[ideff][last]*1e9
    let {$line}_kick{$suffix}_na = @n.xbias.n{$line}_kick[ideff][last]*1e9
    print {$line}_start{$suffix}_na {$line}_kick{$suffix}_na
  end
end
.endc
.end
