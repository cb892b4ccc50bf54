slicer window timing, 1 mv decisions and next-symbol disturbance
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param bias_code=8
.param cm={vdd-0.15}
.param step=0.2
.param sample_a=988p
.param sample_b=1050.5p
vdd vdd 0 {vdd}

* the held nodes of the integrating half float at dc, and at ss 0 c the operating
* point fails without a path to ground. 10 gohm moves a 10 ff hold node by under 1 uv in a period.
.option rshunt=1e10

iref_int vdd ibias_int {20u*(6+bias_code)/18}
Ndiode_int ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cdecouple_int ibias_int 0 200f
iref_dac vdd ibias_dac {20u*(6+bias_code)/18}
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdecouple_dac ibias_dac 0 200f
vlow low 0 0

* bench clock as in the clock buffer bench, ckp falls at 80 ps + k*125 ps
vckp ckp_source 0 pulse(0 {vdd} 10p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 10p 15p 15p 47.5p 125p)
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50
xbuffer ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b trackb_b vdd 0 clock_buffer

* the divider and demux clock pins are left off, since only the ck8 inverters see them
.subckt clock_wires integ latch rstb track trackb
Cwire_integ integ 0 {2f*wire_scale}
Cwire_latch latch 0 {2f*wire_scale}
Cwire_rstb rstb 0 {2f*wire_scale}
Cwire_track track 0 {2f*wire_scale}
Cwire_trackb trackb 0 {2f*wire_scale}
.ends clock_wires
Xwires_a integ_a latch_a rstb_a track_a trackb_a clock_wires
Xwires_b integ_b latch_b rstb_b track_b trackb_b clock_wires
Cwire_ck8 ck8 0 {2f*wire_scale}
Cwire_ck8b ck8b 0 {2f*wire_scale}

* sample_a and sample_b are the sampling instants of the measured periods for a 33 ps clock delay
.subckt drive outp outn held=0 next=0 at=0
* differential source standing in for the ctle, 50 ohm a side. the next symbol steps in the measured
* period and stays for the one after it, which this half tracks while its strongarm decides
vp sourcep 0 pwl(0 {cm+held/2} {at+23.5p} {cm+held/2} {at+38.5p} {cm+(held+next)/2})
vn sourcen 0 pwl(0 {cm-held/2} {at+23.5p} {cm-held/2} {at+38.5p} {cm-(held+next)/2})
Rp sourcep outp 50
Rn sourcen outn 50
.ends drive

.subckt drive_alternate outp outn held=0 edge=0
* the held symbol changes sign every period, transitions centred at edge + k*125 ps
vp sourcep 0 pwl(0 {cm+held/2} {edge-7.5p} {cm+held/2} {edge+7.5p} {cm-held/2} {edge+117.5p} {cm-held/2} {edge+132.5p} {cm+held/2} {edge+242.5p} {cm+held/2}) r={edge-7.5p}
vn sourcen 0 pwl(0 {cm-held/2} {edge-7.5p} {cm-held/2} {edge+7.5p} {cm+held/2} {edge+117.5p} {cm+held/2} {edge+132.5p} {cm-held/2} {edge+242.5p} {cm-held/2}) r={edge-7.5p}
Rp sourcep outp 50
Rn sourcen outn 50
.ends drive_alternate

.subckt load q qb vdd
Nq_n qload q 0 0 nmos_lvt l=20n nfin=3
Nq_p qload q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qbload qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qbload qb vdd vdd pmos_lvt l=20n nfin=3
.ends load

* half a, four slicers
Xdrive_up inp_up inn_up drive held=1m next={step} at={sample_a}
Xdrive_down inp_down inn_down drive held=1m next={-step} at={sample_a}
Xdrive_flat inp_flat inn_flat drive held=1m next=0 at={sample_a}
Xdrive_neg_up inn_neg_up inp_neg_up drive held=1m next={-step} at={sample_a}
Xup inp_up inn_up q_up qb_up low low low low low low low integ_a latch_a rstb_a track_a trackb_a low ibias_int ibias_dac vdd 0 slicer
Xdown inp_down inn_down q_down qb_down low low low low low low low integ_a latch_a rstb_a track_a trackb_a low ibias_int ibias_dac vdd 0 slicer
Xflat inp_flat inn_flat q_flat qb_flat low low low low low low low integ_a latch_a rstb_a track_a trackb_a low ibias_int ibias_dac vdd 0 slicer
Xneg_up inp_neg_up inn_neg_up q_neg_up qb_neg_up low low low low low low low integ_a latch_a rstb_a track_a trackb_a low ibias_int ibias_dac vdd 0 slicer

* half b, four slicers, the alternating symbols change 1.5 ui after each nominal sampling instant
Xdrive_neg_down inn_neg_down inp_neg_down drive held=1m next={step} at={sample_b}
Xdrive_gain inp_gain inn_gain drive held=20m next=0 at={sample_b}
Xdrive_small inp_small inn_small drive_alternate held=1m edge=19.25p
Xdrive_large inp_large inn_large drive_alternate held=200m edge=19.25p
Xneg_down inp_neg_down inn_neg_down q_neg_down qb_neg_down low low low low low low low integ_b latch_b rstb_b track_b trackb_b low ibias_int ibias_dac vdd 0 slicer
Xgain inp_gain inn_gain q_gain qb_gain low low low low low low low integ_b latch_b rstb_b track_b trackb_b low ibias_int ibias_dac vdd 0 slicer
Xsmall inp_small inn_small q_small qb_small low low low low low low low integ_b latch_b rstb_b track_b trackb_b low ibias_int ibias_dac vdd 0 slicer
Xlarge inp_large inn_large q_large qb_large low low low low low low low integ_b latch_b rstb_b track_b trackb_b low ibias_int ibias_dac vdd 0 slicer

Xload_up q_up qb_up vdd load
Xload_down q_down qb_down vdd load
Xload_flat q_flat qb_flat vdd load
Xload_neg_up q_neg_up qb_neg_up vdd load
Xload_neg_down q_neg_down qb_neg_down vdd load
Xload_gain q_gain qb_gain vdd load
Xload_small q_small qb_small vdd load
Xload_large q_large qb_large vdd load

.tran 0.5p 1320p
.control
run
meas tran supply find v(vdd) at=10p
let half = supply/2
let ninetenth = supply*0.9
let differential = v(ckp)-v(ckn)

* clock buffer edges of the measured periods
meas tran crossing when differential=0 fall=1 td=940p
meas tran track_a_fall when v(track_a)=$&half fall=1 td=$&crossing
meas tran latch_a_rise when v(latch_a)=$&half rise=1 td=$&track_a_fall
meas tran rstb_a_fall when v(rstb_a)=$&half fall=1 td=$&latch_a_rise
meas tran rstb_a_rise when v(rstb_a)=$&half rise=1 td=$&rstb_a_fall
meas tran track_a_rise when v(track_a)=$&half rise=1 td=$&latch_a_rise
meas tran trackb_a_fall when v(trackb_a)=$&half fall=1 td=$&latch_a_rise
meas tran track_a_next when v(track_a)=$&half fall=1 td=$&track_a_rise
meas tran track_b_fall when v(track_b)=$&half fall=1 td=$&track_a_fall
meas tran latch_b_rise when v(latch_b)=$&half rise=1 td=$&track_b_fall
meas tran latch_b_next when v(latch_b)=$&half rise=2 td=$&track_b_fall
meas tran rstb_b_fall when v(rstb_b)=$&half fall=1 td=$&latch_b_rise
let reset_after_latch_ps = (rstb_a_fall - latch_a_rise)*1e12
let track_after_latch_ps = (track_a_rise - latch_a_rise)*1e12
let trackb_after_latch_ps = (trackb_a_fall - latch_a_rise)*1e12
let track_window_ps = (track_a_next - track_a_rise)*1e12
let reset_window_ps = (rstb_a_rise - rstb_a_fall)*1e12

* integrator drain switches open and dumps close behind its local integ chain
meas tran switch_a_open when v(xflat.xintegrator.integ_local)=$&half fall=1 td=$&latch_a_rise
meas tran dump_a_close when v(xflat.xintegrator.integb_late)=$&half rise=1 td=$&latch_a_rise
let switch_open_ps = (switch_a_open - latch_a_rise)*1e12
let dump_close_ps = (dump_a_close - latch_a_rise)*1e12
let track_after_switch_ps = track_after_latch_ps - switch_open_ps

* strongarm, 1 mv of either sign to 90% of the supply
meas tran arm_half when v(xflat.arm_p)=$&half rise=1 td=$&latch_a_rise
meas tran arm_full when v(xflat.arm_p)=$&ninetenth rise=1 td=$&latch_a_rise
meas tran arm_neg when v(xneg_up.arm_n)=$&ninetenth rise=1 td=$&latch_a_rise
let resolve_ps = (arm_half - latch_a_rise)*1e12
let resolve_full_ps = (arm_full - latch_a_rise)*1e12
let resolve_neg_ps = (arm_neg - latch_a_rise)*1e12
if resolve_neg_ps > resolve_full_ps
  let resolve_full_ps = resolve_neg_ps
end
let window_margin_ps = reset_after_latch_ps - resolve_full_ps

* sr latch output, both directions, settling on 1 mv and changing on 200 mv
meas tran q_small_1 when v(q_small)=$&half cross=1 td=$&latch_b_rise
meas tran q_small_2 when v(q_small)=$&half cross=1 td=$&latch_b_next
meas tran q_large_1 when v(q_large)=$&half cross=1 td=$&latch_b_rise
meas tran q_large_2 when v(q_large)=$&half cross=1 td=$&latch_b_next
let q_settle_ps = (q_small_1 - latch_b_rise)*1e12
if (q_small_2 - latch_b_next)*1e12 > q_settle_ps
  let q_settle_ps = (q_small_2 - latch_b_next)*1e12
end
let q_change_ps = (q_large_1 - latch_b_rise)*1e12
if (q_large_2 - latch_b_next)*1e12 < q_change_ps
  let q_change_ps = (q_large_2 - latch_b_next)*1e12
end
let q_valid_ps = 125 + q_change_ps - q_settle_ps

* integrator gain between 1 mv and 20 mv held
meas tran gain_high find v(xgain.sum_p) at=$&latch_b_rise
meas tran gain_high_n find v(xgain.sum_n) at=$&latch_b_rise
meas tran gain_low find v(xflat.sum_p) at=$&latch_a_rise
meas tran gain_low_n find v(xflat.sum_n) at=$&latch_a_rise
let gain = ((gain_high - gain_high_n) - (gain_low - gain_low_n))/0.019

* next-symbol disturbance at the strongarm's decision
meas tran flat_p find v(xflat.sum_p) at=$&arm_half
meas tran flat_n find v(xflat.sum_n) at=$&arm_half
meas tran up_p find v(xup.sum_p) at=$&arm_half
meas tran up_n find v(xup.sum_n) at=$&arm_half
meas tran down_p find v(xdown.sum_p) at=$&arm_half
meas tran down_n find v(xdown.sum_n) at=$&arm_half
let disturb_up = abs((up_p - up_n) - (flat_p - flat_n))
let disturb_down = abs((down_p - down_n) - (flat_p - flat_n))
let disturbance_mv = 1000*max(disturb_up, disturb_down)/gain

* tracking disturbance at the latch input, not referred to the slicer input. after the latch
* clock only the tracking of the next symbol moves the difference between the slicers
let arm_done = latch_a_rise + resolve_full_ps*1e-12
let shift_up = (v(xup.sum_p) - v(xup.sum_n)) - (v(xflat.sum_p) - v(xflat.sum_n))
let shift_down = (v(xdown.sum_p) - v(xdown.sum_n)) - (v(xflat.sum_p) - v(xflat.sum_n))
meas tran shift_up_start find shift_up at=$&latch_a_rise
meas tran shift_up_max max shift_up from=$&latch_a_rise to=$&arm_done
meas tran shift_up_min min shift_up from=$&latch_a_rise to=$&arm_done
meas tran shift_down_start find shift_down at=$&latch_a_rise
meas tran shift_down_max max shift_down from=$&latch_a_rise to=$&arm_done
meas tran shift_down_min min shift_down from=$&latch_a_rise to=$&arm_done
let track_disturbance_mv = 1000*max(abs(shift_up_max - shift_up_start), abs(shift_up_min - shift_up_start))
let track_disturbance_mv = max(track_disturbance_mv, 1000*abs(shift_down_max - shift_down_start))
let track_disturbance_mv = max(track_disturbance_mv, 1000*abs(shift_down_min - shift_down_start))

* sample-and-hold and integrator reset on the 200 mv symbols
let held_large = v(xlarge.held_p)-v(xlarge.held_n)
let input_large = v(inp_large)-v(inn_large)
let sample_time = track_b_fall + 5e-12
let reset_time = rstb_b_fall + 25e-12
meas tran held_sampled find held_large at=$&sample_time
meas tran input_sampled find input_large at=$&sample_time
meas tran held_late find held_large at=$&latch_b_rise
meas tran reset_p find v(xlarge.sum_p) at=$&reset_time
meas tran reset_n find v(xlarge.sum_n) at=$&reset_time
let track_error_mv = 1000*abs(held_sampled - input_sampled)
let droop_mv = 1000*abs(held_late - held_sampled)
let reset_error_mv = 1000*abs(supply - reset_p)
if 1000*abs(supply - reset_n) > reset_error_mv
  let reset_error_mv = 1000*abs(supply - reset_n)
end

* decisions of the measured periods
let decided_a = latch_a_rise + 100e-12
let decided_b = latch_b_rise + 100e-12
meas tran q_up_end find v(q_up) at=$&decided_a
meas tran q_down_end find v(q_down) at=$&decided_a
meas tran q_flat_end find v(q_flat) at=$&decided_a
meas tran q_neg_up_end find v(q_neg_up) at=$&decided_a
meas tran q_neg_down_end find v(q_neg_down) at=$&decided_b
let decision_p1mv = (q_up_end gt half) and (q_down_end gt half) and (q_flat_end gt half)
let decision_m1mv = (q_neg_up_end lt half) and (q_neg_down_end lt half)

echo "reset_after_latch_ps = $&reset_after_latch_ps"
echo "track_after_latch_ps = $&track_after_latch_ps"
echo "trackb_after_latch_ps = $&trackb_after_latch_ps"
echo "switch_open_ps = $&switch_open_ps"
echo "dump_close_ps = $&dump_close_ps"
echo "track_after_switch_ps = $&track_after_switch_ps"
echo "track_window_ps = $&track_window_ps"
echo "reset_window_ps = $&reset_window_ps"
echo "resolve_ps = $&resolve_ps"
echo "resolve_full_ps = $&resolve_full_ps"
echo "window_margin_ps = $&window_margin_ps"
echo "q_settle_ps = $&q_settle_ps"
echo "q_change_ps = $&q_change_ps"
echo "q_valid_ps = $&q_valid_ps"
echo "integrator_gain = $&gain"
echo "track_error_mv = $&track_error_mv"
echo "droop_mv = $&droop_mv"
echo "reset_error_mv = $&reset_error_mv"
echo "disturbance_mv = $&disturbance_mv"
echo "track_disturbance_mv = $&track_disturbance_mv"
echo "decision_p1mv = $&decision_p1mv"
echo "decision_m1mv = $&decision_m1mv"
.endc
.end
