rx_term trim isolation with the far end sending, and differential termination
.param wire_scale=1
.param far_cm=0.45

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
Vfar_p far_p 0 dc {far_cm} ac 0.5 pwl
+ 0p {far_cm+0.1} 55p {far_cm+0.1} 70p {far_cm-0.1} 117.5p {far_cm-0.1} 132.5p {far_cm+0.0333} 180p {far_cm+0.0333}
+ 195p {far_cm-0.0333} 242.5p {far_cm-0.0333} 257.5p {far_cm+0.1} 305p {far_cm+0.1} 320p {far_cm+0.1} 367.5p {far_cm+0.1}
+ 382.5p {far_cm-0.1} 430p {far_cm-0.1} 445p {far_cm-0.0333} 492.5p {far_cm-0.0333} 507.5p {far_cm+0.0333} 555p {far_cm+0.0333}
+ 570p {far_cm-0.1} 617.5p {far_cm-0.1} 632.5p {far_cm+0.1} 680p {far_cm+0.1} 695p {far_cm-0.0333} 742.5p {far_cm-0.0333}
+ 757.5p {far_cm-0.1} 805p {far_cm-0.1} 820p {far_cm+0.0333} 867.5p {far_cm+0.0333} 882.5p {far_cm+0.1} 930p {far_cm+0.1}
+ 945p {far_cm-0.1}
Vfar_n far_n 0 dc {far_cm} ac -0.5 pwl
+ 0p {far_cm-0.1} 55p {far_cm-0.1} 70p {far_cm+0.1} 117.5p {far_cm+0.1} 132.5p {far_cm-0.0333} 180p {far_cm-0.0333}
+ 195p {far_cm+0.0333} 242.5p {far_cm+0.0333} 257.5p {far_cm-0.1} 305p {far_cm-0.1} 320p {far_cm-0.1} 367.5p {far_cm-0.1}
+ 382.5p {far_cm+0.1} 430p {far_cm+0.1} 445p {far_cm+0.0333} 492.5p {far_cm+0.0333} 507.5p {far_cm-0.0333} 555p {far_cm-0.0333}
+ 570p {far_cm+0.1} 617.5p {far_cm+0.1} 632.5p {far_cm-0.1} 680p {far_cm-0.1} 695p {far_cm+0.0333} 742.5p {far_cm+0.0333}
+ 757.5p {far_cm+0.1} 805p {far_cm+0.1} 820p {far_cm-0.0333} 867.5p {far_cm-0.0333} 882.5p {far_cm-0.1} 930p {far_cm-0.1}
+ 945p {far_cm+0.1}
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
