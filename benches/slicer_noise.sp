slicer input-referred noise, sampled kT/C of the sample-hold and the summer over one integration
.param wire_scale=1
.param bias_code=8
.param rate=0
.param unit={62.5e-12*(1+rate)}
.param cm={vdd-0.15}
.param drop=0.075
.option rshunt=1e12 noopiter
* at ff and bias code 2 gmin stepping met a singular matrix on the summers' tail gates, so they start
* near the 0.28 v that the operating point gives there
.nodeset v(xp0.xintegrator.local)=0.28 v(xp41.xintegrator.local)=0.28 v(xm41.xintegrator.local)=0.28
vdd vdd 0 {vdd}

* ctle output common mode, code 0 behind rx_term with the far end idle at 0.45 v
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p
Vfar_p far_p 0 0.45
Vfar_n far_n 0 0.45
Rfar_p far_p padp 50
Rfar_n far_n padn 50
Xterm padp padn ctle_inp ctle_inn 0 vcm vdd 0 rx_term
Xctle ctle_inp ctle_inn ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle

* integrator bias line, a fin of the bias block's line at bias_code, decoupled so the bench's own diode adds no noise above 1 mhz
Iint vdd ibias_int {20u*(6+bias_code)/18}
Nint_diode ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cint ibias_int 0 1n
Vrate rate 0 {rate*vdd}

* sample-hold tracking through the ctle's load resistance, into the integrator in reset
Vhold_n hold_source_n 0 {cm}
Vhold hold_source_p hold_source_n dc 0 ac 1
Rhold_p hold_source_p hold_inp {160*res_scale}
Rhold_n hold_source_n hold_inn {160*res_scale}
Xhold hold_inp hold_inn held_p held_n vdd 0 vdd 0 sample_hold
Xhold_integrator held_p held_n hold_sum_p hold_sum_n 0 0 rate ibias_int vdd 0 integrator

* summer integrating, with the latch in reset as its load. Inductors hold the outputs at the middle of
* the integration drop at dc and leave them to the integration capacitors above a few khz.
.subckt summer inp inn code=0
Vsupply vdd 0 {vdd}
Vmag5 mag5 0 {vdd*(floor(abs(code)/32) - 2*floor(abs(code)/64))}
Vmag4 mag4 0 {vdd*(floor(abs(code)/16) - 2*floor(abs(code)/32))}
Vmag3 mag3 0 {vdd*(floor(abs(code)/8) - 2*floor(abs(code)/16))}
Vmag2 mag2 0 {vdd*(floor(abs(code)/4) - 2*floor(abs(code)/8))}
Vmag1 mag1 0 {vdd*(floor(abs(code)/2) - 2*floor(abs(code)/4))}
Vmag0 mag0 0 {vdd*(abs(code) - 2*floor(abs(code)/2))}
Vsign sign 0 {code >= 0 ? vdd : 0}
Vrate rate 0 {rate*vdd}
Iint vdd ibias_int {20u*(6+bias_code)/18}
Nint_diode ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cint ibias_int 0 1n
Idac vdd ibias_dac {20u*(6+bias_code)/18}
Ndac_diode ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdac ibias_dac 0 1n
Xintegrator inp inn outp outn vdd vdd rate ibias_int vdd 0 integrator
Xthreshold outp outn mag5 mag4 mag3 mag2 mag1 mag0 sign vdd ibias_dac vdd 0 threshold_dac
Xlatch outp outn arm_p arm_n 0 vdd 0 strongarm
Vmiddle middle 0 {vdd-drop}
Lhold_p middle outp 1
Lhold_n middle outn 1
.ends summer

Vsum_n sum_inn 0 {cm}
Vsum_p0 sum_inp_p0 sum_inn dc 0 ac 1
Vsum_p41 sum_inp_p41 sum_inn dc 0 ac 1
Vsum_m41 sum_inp_m41 sum_inn dc 0 ac 1
Xp0 sum_inp_p0 sum_inn summer code=0
Xp41 sum_inp_p41 sum_inn summer code=41
Xm41 sum_inp_m41 sum_inn summer code=-41

* The summer integrates its input-referred noise over one unit interval T and is reset before the next,
* so its input-referred variance is the integral of the noise density weighted by sinc(pi f T)^2, from
* 1 MHz (flicker below is left out) to 1 THz. The sample-hold freezes the whole noise of its hold node
* when it opens, so its variance is the unweighted integral of the noise at the held outputs. The two are
* added in power. The StrongARM's noise is not in the figure, because a regenerating latch has no
* operating point for .noise. The DAC's share is the outer code's variance less that of code 0.
.control
let supply = @vdd[dc]
let rate_mode = @vrate[dc]/supply
let window = 62.5e-12*(1 + rate_mode)
set window_value = "$&window"

op
let common = (v(ctle_p) + v(ctle_n))/2
let common_mv = 1e3*common
echo "input_cm_mv = $&common_mv"
alter vhold_n dc = $&common
alter vsum_n dc = $&common

* each noise run leaves its spectrum in the plot before the one it makes current
noise v(held_p, held_n) vhold dec 50 1e6 1e12
setplot noise1
let n = length(frequency)
let density = onoise_spectrum^2
let area = mean((frequency[1,n-1] - frequency[0,n-2])*(density[1,n-1] + density[0,n-2])/2)*(n - 1)
let sample_hold = 1e3*sqrt(area)
set sample_hold_value = "$&sample_hold"
echo "sample_hold_noise_mv_rms = $&sample_hold"

setplot const
let run = 3
foreach point p0 p41 m41
  noise v(x{$point}.outp, x{$point}.outn) vsum_{$point} dec 50 1e6 1e12
  set spectrum = "$&run"
  setplot noise$spectrum
  let n = length(frequency)
  let shape = pi*frequency*$window_value
  let density = inoise_spectrum^2*(sin(shape)/shape)^2
  let area = mean((frequency[1,n-1] - frequency[0,n-2])*(density[1,n-1] + density[0,n-2])/2)*(n - 1)
  let summer = 1e3*sqrt(area)
  let slicer = sqrt(summer^2 + $sample_hold_value^2)
  set summer_$point = "$&summer"
  echo "summer_noise_mv_rms_$point = $&summer"
  echo "slicer_noise_mv_rms_$point = $&slicer"
  setplot const
  let run = run + 2
end
let dac_p41 = sqrt($summer_p41^2 - $summer_p0^2)
let dac_m41 = sqrt($summer_m41^2 - $summer_p0^2)
echo "dac_noise_mv_rms_p41 = $&dac_p41"
echo "dac_noise_mv_rms_m41 = $&dac_m41"
.endc
.end
