rx_term trim isolation with the far end sending, and differential termination
.param wire_scale=1

vdd vdd 0 {vdd}
* bias contract reference, 20 ua a fin on its own supply, and the 0.45 v input cm reference
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p

* far end, pam4 pattern at 16 gbd, 0.4 vppd open circuit, 15 ps edges
Vfar_p far_p 0 dc 0.45 ac 0.5 pwl
+ 0p 0.5500 55p 0.5500 70p 0.3500 117.5p 0.3500 132.5p 0.4833 180p 0.4833
+ 195p 0.4167 242.5p 0.4167 257.5p 0.5500 305p 0.5500 320p 0.5500 367.5p 0.5500
+ 382.5p 0.3500 430p 0.3500 445p 0.4167 492.5p 0.4167 507.5p 0.4833 555p 0.4833
+ 570p 0.3500 617.5p 0.3500 632.5p 0.5500 680p 0.5500 695p 0.4167 742.5p 0.4167
+ 757.5p 0.3500 805p 0.3500 820p 0.4833 867.5p 0.4833 882.5p 0.5500 930p 0.5500
+ 945p 0.3500
Vfar_n far_n 0 dc 0.45 ac -0.5 pwl
+ 0p 0.3500 55p 0.3500 70p 0.5500 117.5p 0.5500 132.5p 0.4167 180p 0.4167
+ 195p 0.4833 242.5p 0.4833 257.5p 0.3500 305p 0.3500 320p 0.3500 367.5p 0.3500
+ 382.5p 0.5500 430p 0.5500 445p 0.4833 492.5p 0.4833 507.5p 0.4167 555p 0.4167
+ 570p 0.5500 617.5p 0.5500 632.5p 0.3500 680p 0.3500 695p 0.4833 742.5p 0.4833
+ 757.5p 0.5500 805p 0.5500 820p 0.4167 867.5p 0.4167 882.5p 0.3500 930p 0.3500
+ 945p 0.5500
Rfar_p far_p padp 50
Rfar_n far_n padn 50

* static controls
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Vtrim trim_source 0 {vdd}
Rtrim trim_source trim 1k
Rtrack high_source track 1k
Rtrackb low_source trackb 1k
Rpeak low_source peak_low 1k

Xterm padp padn inp inn trim vcm vdd 0 rx_term
Xctle inp inn outp outn peak_low peak_low peak_low ibias_ctle vdd 0 ctle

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
tran 0.5p 1n
let pad = v(padp)-v(padn)
let input = v(inp)-v(inn)
meas tran pad_high max pad from=0.1n to=1n
meas tran pad_low min pad from=0.1n to=1n
let input_magnitude = abs(input)
let side_magnitude = abs(v(inp)-v(vcm))
meas tran input_peak max input_magnitude from=0.1n to=1n
meas tran side_peak max side_magnitude from=0.1n to=1n
let pad_swing_mv = (pad_high-pad_low)*1e3
let trim_residual_mv = input_peak*1e3
let trim_side_residual_mv = side_peak*1e3
print pad_swing_mv trim_residual_mv trim_side_residual_mv

alter vtrim dc = 0
ac dec 20 1e7 10e9
let termination = (v(padp)-v(padn))/((v(far_p)-v(padp))/50)
let termination_ohm = mag(termination)
meas ac term_ohm_dc find termination_ohm at=1e7
meas ac term_ohm_8g find termination_ohm at=8e9
.endc
.end
