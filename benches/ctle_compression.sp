ctle large-signal output against input at 8 ghz, one peaking code, behind rx_term and loaded by eight sample-holds
.param wire_scale=1
.param peak_code=0

vdd vdd 0 {vdd}
* bias contract reference, 20 ua a fin on its own supply, and the 0.45 v input cm reference
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p

* far end, an 8 ghz sine whose amplitude steps up every three cycles at a zero crossing. at ff and
* code 1 a 4 ghz sine reads 162.6 mv at a linear 171.2 mv, where this curve reads 162.3 mv
Venvelope envelope 0 pwl(0 0.005 375p 0.005 376p 0.025 750p 0.025 751p 0.05 1125p 0.05 1126p 0.075
+ 1500p 0.075 1501p 0.1 1875p 0.1 1876p 0.125 2250p 0.125 2251p 0.15 2625p 0.15 2626p 0.175
+ 3000p 0.175 3001p 0.2 3375p 0.2 3376p 0.225 3750p 0.225 3751p 0.25)
Bfar_p far_p 0 v = 0.45 + v(envelope)*sin(2*pi*8e9*time)
Bfar_n far_n 0 v = 0.45 - v(envelope)*sin(2*pi*8e9*time)
Rfar_p far_p padp 50
Rfar_n far_n padn 50

* static controls
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Rtrim low_source trim 1k
Rtrack high_source track 1k
Rtrackb low_source trackb 1k
Vpeak0 peak0_source 0 {vdd*(peak_code-2*floor(peak_code/2))}
Vpeak1 peak1_source 0 {vdd*(floor(peak_code/2)-2*floor(peak_code/4))}
Vpeak2 peak2_source 0 {vdd*floor(peak_code/4)}
Rpeak0 peak0_source peak0 1k
Rpeak1 peak1_source peak1 1k
Rpeak2 peak2_source peak2 1k

Xterm padp padn inp inn trim vcm vdd 0 rx_term
Xctle inp inn outp outn peak2 peak1 peak0 ibias_ctle vdd 0 ctle

* eight sample-holds, all tracking
Xhold1 outp outn hold1p hold1n track trackb vdd 0 sample_hold
Xhold2 outp outn hold2p hold2n track trackb vdd 0 sample_hold
Xhold3 outp outn hold3p hold3n track trackb vdd 0 sample_hold
Xhold4 outp outn hold4p hold4n track trackb vdd 0 sample_hold
Xhold5 outp outn hold5p hold5n track trackb vdd 0 sample_hold
Xhold6 outp outn hold6p hold6n track trackb vdd 0 sample_hold
Xhold7 outp outn hold7p hold7n track trackb vdd 0 sample_hold
Xhold8 outp outn hold8p hold8n track trackb vdd 0 sample_hold

.nodeset v(ibias_ctle)=0.49

.control
tran 1p 4125p 0 1p
let output = v(outp)-v(outn)
let input = v(padp)-v(padn)
* each step is read over its last two cycles. at ff and code 1 the last cycle alone reads within
* 0.04 mv of them, so one cycle settles a step
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let start = $step*375e-12 + 125e-12
  let stop = $step*375e-12 + 375e-12
  set start_value = "$&start"
  set stop_value = "$&stop"
  * a failed meas keeps the value it had, so each one starts from -999 and is checked
  let output_high = -999
  let output_low = -999
  let input_high = -999
  let input_low = -999
  meas tran output_high max output from=$start_value to=$stop_value
  meas tran output_low min output from=$start_value to=$stop_value
  meas tran input_high max input from=$start_value to=$stop_value
  meas tran input_low min input from=$start_value to=$stop_value
  let unmeasured = (output_high = -999) + (output_low = -999) + (input_high = -999) + (input_low = -999)
  if unmeasured > 0
    echo error: no output or input swing at step $step
  end
  let pad_mv_{$step} = (input_high-input_low)/2*1e3
  let output_mv_{$step} = (output_high-output_low)/2*1e3
  print pad_mv_{$step} output_mv_{$step}
end
.endc
.end
