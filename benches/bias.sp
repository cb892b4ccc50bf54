bias bench, mirrored currents, code step, references and power
.param wire_scale=1
.param code=12 rate=0

vdd vdd 0 {vdd}
Iref vdd iref 20u

Vcode3 code3_source 0 {vdd*floor(code/8)}
Vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
Vrate rate_source 0 {vdd*rate}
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

* contract reference, a diode at 20 ua a fin on its own supply
Vbench bench 0 {vdd}
Ireference bench reference 20u
Nreference reference reference 0 0 nmos_lvt l=20n nfin=1
Rreference reference 0 1g $ keeps source stepping off a floating node, 0.5 na
Nload_reference drain_reference reference 0 0 nmos_lvt l=20n nfin=10
Vdrain_reference drain_reference 0 0.3

* vcm output resistance probe
Iprobe 0 vcm dc 0 ac 1

.nodeset v(iref)=0.3 v(reference)=0.5 v(ibias_ctle)=0.5 v(ibias_dac)=0.5 v(ibias_int)=0.5
.nodeset v(xbias.reference_ctle)=0.5 v(xbias.reference_int)=0.5
.nodeset v(xbias.gate_ctle)=0.42 v(xbias.gate_int)=0.42
.nodeset v(xbias.load_ctle)=0.43 v(xbias.load_int)=0.43
.nodeset v(xbias.tail_ctle)=0.24 v(xbias.tail_int)=0.24

* source stepping only, because a gmin stepping warning fails the runner
.options gminsteps=0
.control
op
let reference_ua_per_fin = -i(vdrain_reference)/10*1e6
let reference_gate_v = v(reference)
print reference_ua_per_fin reference_gate_v
let ctle_ua_per_fin = -i(vdrain_ctle)/10*1e6
let ctle_offset_mv = (v(ibias_ctle)-v(reference))*1e3
let int_offset_mv = (v(ibias_int)-v(reference))*1e3
let dac_offset_mv = (v(ibias_dac)-v(reference))*1e3
let power_uw = -v(vdd)*i(vdd)*1e6
let vref_v = v(vref)
let vref_ratio = v(vref)/v(vdd)
let vcm_v = v(vcm)
print ctle_ua_per_fin ctle_offset_mv int_offset_mv dac_offset_mv power_uw vref_v vref_ratio vcm_v

ac lin 1 1k 1k
let vcm_rout_kohm = mag(v(vcm))/1e3
print vcm_rout_kohm

* the rate must leave the integrator line alone, and the dac line follows the code only through the replica pair's gm
setplot const
let int_rate0 = 0
let int_rate1 = 0
let dac_low = 0
let dac_high = 0
foreach rate_value 0 1
  alterparam rate=$rate_value
  foreach code_value 0 8 15
    alterparam code=$code_value
    reset
    op
    let int_code{$code_value}_rate{$rate_value}_ua = -i(vdrain_int)/10*1e6
    let dac_code{$code_value}_rate{$rate_value}_ua = -i(vdrain_dac)/10*1e6
    let ctle_code{$code_value}_rate{$rate_value}_ua = -i(vdrain_ctle)/10*1e6
    print int_code{$code_value}_rate{$rate_value}_ua dac_code{$code_value}_rate{$rate_value}_ua ctle_code{$code_value}_rate{$rate_value}_ua
    if $code_value eq 8
      let int_rate{$rate_value} = -i(vdrain_int)/10*1e6
    end
    if $rate_value eq 0
      if $code_value eq 0
        let dac_low = -i(vdrain_dac)/10*1e6
      end
      if $code_value eq 15
        let dac_high = -i(vdrain_dac)/10*1e6
      end
    end
  end
end

let int_rate_ratio = int_rate1/int_rate0
let dac_code_ratio = dac_high/dac_low
print int_rate_ratio dac_code_ratio

foreach rate_value 0 1
  alterparam rate=$rate_value
  alterparam code=12
  reset
  op
  let nominal = -i(vdrain_int)
  set nominal_value = "$&nominal"
  set step_max_value = 0
  set step_min_value = 1
  foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code=$code_value
    reset
    op
    let present = -i(vdrain_int)
    if $code_value > 0
      let step = (present-$previous_value)/$nominal_value
      if step > $step_max_value
        set step_max_value = "$&step"
      end
      if step < $step_min_value
        set step_min_value = "$&step"
      end
    end
    set previous_value = "$&present"
  end
  let step_max_rate{$rate_value}_pct = $step_max_value*100
  let step_min_rate{$rate_value}_pct = $step_min_value*100
  print step_max_rate{$rate_value}_pct step_min_rate{$rate_value}_pct
end
.endc
.end
