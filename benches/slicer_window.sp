slicer window timing, 1 mv decisions and next-symbol disturbance
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param cm={vdd-0.15}
.param step=0.2
vdd vdd 0 {vdd}

iref_int vdd ibias_int 20u
Ndiode_int ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cdecouple_int ibias_int 0 200f
iref_dac vdd ibias_dac 20u
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdecouple_dac ibias_dac 0 200f

* mid-edge times: track falls and integ rises at 125k, latch rises at 125k+62.5, reset window 125k+94 to 125k+125
vinteg integ_source 0 pulse(0 {vdd} 120p 10p 10p 52.5p 125p)
vlatch latch_source 0 pulse(0 {vdd} 57.5p 10p 10p 52.5p 125p)
vrstb rstb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
vtrack track_source 0 pulse({vdd} 0 120p 10p 10p 84p 125p)
vtrackb trackb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
vlow low 0 0

.subckt drive outp outn held=0 next=0
* differential source standing in for the ctle, 50 ohm a side, the other half's symbol steps in the measured period only
vp sourcep 0 pwl(0 {cm+held/2} 648.5p {cm+held/2} 663.5p {cm+(held+next)/2} 711.5p {cm+(held+next)/2} 726.5p {cm+held/2})
vn sourcen 0 pwl(0 {cm-held/2} 648.5p {cm-held/2} 663.5p {cm-(held+next)/2} 711.5p {cm-(held+next)/2} 726.5p {cm-held/2})
Rp sourcep outp 50
Rn sourcen outn 50
.ends drive

.subckt drive_alternate outp outn held=0
* the held symbol changes sign every period, transitions centred 94 ps after each track fall
vp sourcep 0 pwl(0 {cm+held/2} 86.5p {cm+held/2} 101.5p {cm-held/2} 211.5p {cm-held/2} 226.5p {cm+held/2} 250p {cm+held/2}) r=0
vn sourcen 0 pwl(0 {cm-held/2} 86.5p {cm-held/2} 101.5p {cm+held/2} 211.5p {cm+held/2} 226.5p {cm-held/2} 250p {cm-held/2}) r=0
Rp sourcep outp 50
Rn sourcen outn 50
.ends drive_alternate

* each slicer gets its own 50 ohm clock drivers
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

Xdrive_up inp_up inn_up drive held=1m next={step}
Xdrive_down inp_down inn_down drive held=1m next={-step}
Xdrive_flat inp_flat inn_flat drive held=1m next=0
Xdrive_neg_up inn_neg_up inp_neg_up drive held=1m next={-step}
Xdrive_neg_down inn_neg_down inp_neg_down drive held=1m next={step}
Xdrive_gain_p inp_gain_p inn_gain_p drive held=20m next=0
Xdrive_gain_n inn_gain_n inp_gain_n drive held=20m next=0
Xdrive_small inp_small inn_small drive_alternate held=1m
Xdrive_large inp_large inn_large drive_alternate held=200m

Xup inp_up inn_up q_up qb_up low low low low low low low integ_up latch_up rstb_up track_up trackb_up low ibias_int ibias_dac vdd 0 slicer
Xclocks_up integ_up latch_up rstb_up track_up trackb_up integ_source latch_source rstb_source track_source trackb_source clocks
Xdown inp_down inn_down q_down qb_down low low low low low low low integ_down latch_down rstb_down track_down trackb_down low ibias_int ibias_dac vdd 0 slicer
Xclocks_down integ_down latch_down rstb_down track_down trackb_down integ_source latch_source rstb_source track_source trackb_source clocks
Xflat inp_flat inn_flat q_flat qb_flat low low low low low low low integ_flat latch_flat rstb_flat track_flat trackb_flat low ibias_int ibias_dac vdd 0 slicer
Xclocks_flat integ_flat latch_flat rstb_flat track_flat trackb_flat integ_source latch_source rstb_source track_source trackb_source clocks
Xneg_up inp_neg_up inn_neg_up q_neg_up qb_neg_up low low low low low low low integ_neg_up latch_neg_up rstb_neg_up track_neg_up trackb_neg_up low ibias_int ibias_dac vdd 0 slicer
Xclocks_neg_up integ_neg_up latch_neg_up rstb_neg_up track_neg_up trackb_neg_up integ_source latch_source rstb_source track_source trackb_source clocks
Xneg_down inp_neg_down inn_neg_down q_neg_down qb_neg_down low low low low low low low integ_neg_down latch_neg_down rstb_neg_down track_neg_down trackb_neg_down low ibias_int ibias_dac vdd 0 slicer
Xclocks_neg_down integ_neg_down latch_neg_down rstb_neg_down track_neg_down trackb_neg_down integ_source latch_source rstb_source track_source trackb_source clocks
Xgain_p inp_gain_p inn_gain_p q_gain_p qb_gain_p low low low low low low low integ_gain_p latch_gain_p rstb_gain_p track_gain_p trackb_gain_p low ibias_int ibias_dac vdd 0 slicer
Xclocks_gain_p integ_gain_p latch_gain_p rstb_gain_p track_gain_p trackb_gain_p integ_source latch_source rstb_source track_source trackb_source clocks
Xgain_n inp_gain_n inn_gain_n q_gain_n qb_gain_n low low low low low low low integ_gain_n latch_gain_n rstb_gain_n track_gain_n trackb_gain_n low ibias_int ibias_dac vdd 0 slicer
Xclocks_gain_n integ_gain_n latch_gain_n rstb_gain_n track_gain_n trackb_gain_n integ_source latch_source rstb_source track_source trackb_source clocks
Xsmall inp_small inn_small q_small qb_small low low low low low low low integ_small latch_small rstb_small track_small trackb_small low ibias_int ibias_dac vdd 0 slicer
Xclocks_small integ_small latch_small rstb_small track_small trackb_small integ_source latch_source rstb_source track_source trackb_source clocks
Xlarge inp_large inn_large q_large qb_large low low low low low low low integ_large latch_large rstb_large track_large trackb_large low ibias_int ibias_dac vdd 0 slicer
Xclocks_large integ_large latch_large rstb_large track_large trackb_large integ_source latch_source rstb_source track_source trackb_source clocks
Xload_up q_up qb_up vdd load
Xload_down q_down qb_down vdd load
Xload_flat q_flat qb_flat vdd load
Xload_neg_up q_neg_up qb_neg_up vdd load
Xload_neg_down q_neg_down qb_neg_down vdd load
Xload_gain_p q_gain_p qb_gain_p vdd load
Xload_gain_n q_gain_n qb_gain_n vdd load
Xload_small q_small qb_small vdd load
Xload_large q_large qb_large vdd load

.tran 0.5p 835p
.control
run
meas tran supply find v(vdd) at=10p
let half = supply/2
let ninetenth = supply*0.9
meas tran latch_rise when v(latch_flat)=$&half rise=6
meas tran reset_start when v(rstb_flat)=$&half fall=5
meas tran track_start when v(track_flat)=$&half rise=5
meas tran track_end when v(track_flat)=$&half fall=6
let reset_after_latch_ps = (reset_start - latch_rise)*1e12
let track_window_ps = (track_end - track_start)*1e12
meas tran arm_half when v(xflat.arm_p)=$&half rise=1 td=688p
meas tran arm_full when v(xflat.arm_p)=$&ninetenth rise=1 td=688p
meas tran arm_neg when v(xneg_up.arm_n)=$&half rise=1 td=688p
meas tran q_settle when v(q_small)=$&half cross=1 td=688p
meas tran q_fast when v(q_large)=$&half cross=1 td=688p
let resolve_ps = (arm_half - latch_rise)*1e12
let resolve_full_ps = (arm_full - latch_rise)*1e12
let q_settle_ps = (q_settle - latch_rise)*1e12
let hold_end_ps = (q_fast - latch_rise)*1e12 + 125
meas tran gain_high find v(xgain_p.sum_p) at=$&latch_rise
meas tran gain_high_n find v(xgain_p.sum_n) at=$&latch_rise
meas tran gain_low find v(xgain_n.sum_p) at=$&latch_rise
meas tran gain_low_n find v(xgain_n.sum_n) at=$&latch_rise
let gain = ((gain_high - gain_high_n) - (gain_low - gain_low_n))/0.04
meas tran flat_p find v(xflat.sum_p) at=$&arm_half
meas tran flat_n find v(xflat.sum_n) at=$&arm_half
meas tran up_p find v(xup.sum_p) at=$&arm_half
meas tran up_n find v(xup.sum_n) at=$&arm_half
meas tran down_p find v(xdown.sum_p) at=$&arm_half
meas tran down_n find v(xdown.sum_n) at=$&arm_half
let disturb_up = abs((up_p - up_n) - (flat_p - flat_n))
let disturb_down = abs((down_p - down_n) - (flat_p - flat_n))
let disturbance_mv = 1000*max(disturb_up, disturb_down)/gain
let held_large = v(xlarge.held_p)-v(xlarge.held_n)
let input_large = v(inp_large)-v(inn_large)
meas tran held_sampled find held_large at=755p
meas tran input_sampled find input_large at=755p
meas tran held_late find held_large at=812.5p
let track_error_mv = 1000*abs(held_sampled - input_sampled)
let droop_mv = 1000*abs(held_late - held_sampled)
meas tran q_up_end find v(q_up) at=800p
meas tran q_down_end find v(q_down) at=800p
meas tran q_flat_end find v(q_flat) at=800p
meas tran q_neg_up_end find v(q_neg_up) at=800p
meas tran q_neg_down_end find v(q_neg_down) at=800p
let decision_p1mv = (q_up_end gt half) and (q_down_end gt half) and (q_flat_end gt half)
let decision_m1mv = (q_neg_up_end lt half) and (q_neg_down_end lt half)
echo "reset_after_latch_ps = $&reset_after_latch_ps"
echo "track_window_ps = $&track_window_ps"
echo "resolve_ps = $&resolve_ps"
echo "resolve_full_ps = $&resolve_full_ps"
echo "q_settle_ps = $&q_settle_ps"
echo "hold_end_ps = $&hold_end_ps"
echo "integrator_gain = $&gain"
echo "track_error_mv = $&track_error_mv"
echo "droop_mv = $&droop_mv"
echo "disturbance_mv = $&disturbance_mv"
echo "decision_p1mv = $&decision_p1mv"
echo "decision_m1mv = $&decision_m1mv"
.endc
.end
