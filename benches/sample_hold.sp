sample_hold settling, pedestal, droop and bandwidth behind the ctle output impedance, and kickback into the real ctle
.param wire_scale=1
.param far_cm=0.45
.param cm={vdd-0.15}
.param step=0.4
.param held=0.2
vdd vdd 0 {vdd}

* bias contract references, 20 ua a fin
iref_int vdd ibias_int 20u
Ndiode_int ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cdecouple_int ibias_int 0 200f
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45

* half A clocks for settling and droop, 7 ps edges through 50 ohm
* track window 90 to 125 ps mid-edge and reset window 100 to 125 ps, the sample at 125k ps,
* integration to 125k+62.5 ps
vinteg integ_source 0 pulse(0 {vdd} 121.5p 7p 7p 55.5p 125p)
vrstb rstb_source 0 pulse({vdd} 0 96.5p 7p 7p 18p 125p)
vtrack track_source 0 pulse(0 {vdd} 86.5p 7p 7p 28p 125p)
vtrackb trackb_source 0 pulse({vdd} 0 86.5p 7p 7p 28p 125p)
vlow low_source 0 0
vhigh high_source 0 {vdd}

.subckt clocks integ rstb track trackb integ_source rstb_source track_source trackb_source
Rinteg integ_source integ 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
.ends clocks

* sample-hold with its integrator
.subckt stage inp inn held_p held_n integ rstb track trackb ibias_int vdd
Xsample inp inn held_p held_n track trackb vdd 0 sample_hold
Xintegrator held_p held_n sum_p sum_n integ rstb 0 ibias_int vdd 0 integrator
.ends stage

* settling from 160 ohm a side, a full step before the sample at 375 ps and back before 500 ps
* the next symbol arrives at 406 ps, while the 375 ps sample is integrated
vstep_p step_source_p 0 pwl(0 {cm-step/4} 273.5p {cm-step/4} 288.5p {cm+step/4} 398.5p {cm+step/4} 413.5p {cm-step/4})
vstep_n step_source_n 0 pwl(0 {cm+step/4} 273.5p {cm+step/4} 288.5p {cm-step/4} 398.5p {cm-step/4} 413.5p {cm+step/4})
Rstep_p step_source_p step_p 160
Rstep_n step_source_n step_n 160
Xclocks_step integ_step rstb_step track_step trackb_step integ_source rstb_source track_source trackb_source clocks
Xstep step_p step_n step_held_p step_held_n integ_step rstb_step track_step trackb_step ibias_int vdd stage

* the same final level held since the start, so the difference at the 375 ps sample is the part
* of the settling error that remembers the previous sample
vsteady_p steady_source_p 0 {cm+step/4}
vsteady_n steady_source_n 0 {cm-step/4}
Rsteady_p steady_source_p steady_p 160
Rsteady_n steady_source_n steady_n 160
Xclocks_steady integ_steady rstb_steady track_steady trackb_steady integ_source rstb_source track_source trackb_source clocks
Xsteady steady_p steady_n steady_held_p steady_held_n integ_steady rstb_steady track_steady trackb_steady ibias_int vdd stage

* tracking bandwidth, static track
vac_p ac_source_p 0 dc {cm} ac 0.5
vac_n ac_source_n 0 dc {cm} ac -0.5
Rac_p ac_source_p ac_p 160
Rac_n ac_source_n ac_n 160
Xclocks_ac integ_ac rstb_ac track_ac trackb_ac low_source high_source high_source low_source clocks
Xac ac_p ac_n ac_held_p ac_held_n integ_ac rstb_ac track_ac trackb_ac ibias_int vdd stage

* hold node capacitance, static hold
vcap_p cap_source_p 0 {cm}
vcap_n cap_source_n 0 {cm}
Rcap_p cap_source_p cap_p 160
Rcap_n cap_source_n cap_n 160
Icap 0 cap_held_p dc 0 ac 1
Xclocks_cap integ_cap rstb_cap track_cap trackb_cap low_source high_source low_source high_source clocks
Xcap cap_p cap_n cap_held_p cap_held_n integ_cap rstb_cap track_cap trackb_cap ibias_int vdd stage

* front end for the kickback and memory: far end through 50 ohm a side, rx_term, ctle at code 0,
* four sample-holds a half on their own clock buffer, whose bench clock is that of the clock bench
.subckt front far_p far_n ctle_p ctle_n a1p a1n a2p a2n a3p a3n a4p a4n track_a trackb_a latch_a track_b
+ ckp_source ckn_source low_source vcm_source ibias_ctle ibias_int vdd
Rfar_p far_p padp 50
Rfar_n far_n padn 50
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p
Rtrim low_source trim 1k
Rpeak low_source peak 1k
Xterm padp padn inp inn trim vcm vdd 0 rx_term
Xctle inp inn ctle_p ctle_n peak peak peak ibias_ctle vdd 0 ctle
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50
Xbuffer ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b trackb_b
+ vdd 0 clock_buffer
Xwires_a integ_a latch_a rstb_a track_a trackb_a clock_wires
Xwires_b integ_b latch_b rstb_b track_b trackb_b clock_wires
Cwire_ck8 ck8 0 {2f*wire_scale}
Cwire_ck8b ck8b 0 {2f*wire_scale}
Xa1 ctle_p ctle_n a1p a1n integ_a rstb_a track_a trackb_a ibias_int vdd stage
Xa2 ctle_p ctle_n a2p a2n integ_a rstb_a track_a trackb_a ibias_int vdd stage
Xa3 ctle_p ctle_n a3p a3n integ_a rstb_a track_a trackb_a ibias_int vdd stage
Xa4 ctle_p ctle_n a4p a4n integ_a rstb_a track_a trackb_a ibias_int vdd stage
Xb1 ctle_p ctle_n b1p b1n integ_b rstb_b track_b trackb_b ibias_int vdd stage
Xb2 ctle_p ctle_n b2p b2n integ_b rstb_b track_b trackb_b ibias_int vdd stage
Xb3 ctle_p ctle_n b3p b3n integ_b rstb_b track_b trackb_b ibias_int vdd stage
Xb4 ctle_p ctle_n b4p b4n integ_b rstb_b track_b trackb_b ibias_int vdd stage
.ends front

.subckt clock_wires integ latch rstb track trackb
Cwire_integ integ 0 {2f*wire_scale}
Cwire_latch latch 0 {2f*wire_scale}
Cwire_rstb rstb 0 {2f*wire_scale}
Cwire_track track 0 {2f*wire_scale}
Cwire_trackb trackb 0 {2f*wire_scale}
.ends clock_wires

* bench clock, ckp rises first, so half A holds from the start and tracks in its first window
vckp ckp_source 0 pulse(0 {vdd} 10p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 10p 15p 15p 47.5p 125p)

* two fronts, identical but for the voltage that half A holds when its first window opens.
* the held voltages are set with .ic, so the far end can stay still and the difference
* between the fronts is the kickback alone, free of any cursor of the channel or the ctle
vfar far 0 {far_cm}
Xfront_high far far high_p high_n h1p h1n h2p h2n h3p h3n h4p h4n track_high trackb_high latch_high track_b_high
+ ckp_source ckn_source low_source vcm_source ibias_ctle ibias_int vdd front
Xfront_low far far low_p low_n l1p l1n l2p l2n l3p l3n l4p l4n track_low trackb_low latch_low track_b_low
+ ckp_source ckn_source low_source vcm_source ibias_ctle ibias_int vdd front
.ic v(h1p)={cm+held/2} v(h1n)={cm-held/2} v(h2p)={cm+held/2} v(h2n)={cm-held/2}
.ic v(h3p)={cm+held/2} v(h3n)={cm-held/2} v(h4p)={cm+held/2} v(h4n)={cm-held/2}
.ic v(l1p)={cm-held/2} v(l1n)={cm+held/2} v(l2p)={cm-held/2} v(l2n)={cm+held/2}
.ic v(l3p)={cm-held/2} v(l3n)={cm+held/2} v(l4p)={cm-held/2} v(l4n)={cm+held/2}

.nodeset v(ibias_ctle)=0.49

.control
* tracking bandwidth and hold capacitance
ac dec 40 1e9 1e12
let track_gain = db((v(ac_held_p)-v(ac_held_n))/(v(ac_source_p)-v(ac_source_n)))
meas ac bandwidth when track_gain=-3 fall=1
let bandwidth_ghz = bandwidth/1e9
meas ac cap_impedance find vm(cap_held_p) at=1e9
let hold_cap_ff = 1e15/(2*3.14159265*1e9*cap_impedance)
* differential kT/C taken at 105 C, where the noise budget is set
let ktc_noise_mv = 1e3*sqrt(2*1.380649e-23*378.15/(hold_cap_ff*1e-15))
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "hold_cap_ff = $&hold_cap_ff"
echo "ktc_noise_mv = $&ktc_noise_mv"

* settling, pedestal and droop
tran 0.25p 575p
let source = v(step_source_p)-v(step_source_n)
let step_held = v(step_held_p)-v(step_held_n)
meas tran input_rise find source at=371.5p
meas tran held_rise find step_held at=371.5p
meas tran held_rise_after find step_held at=385p
meas tran held_rise_end find step_held at=437.5p
meas tran input_fall find source at=496.5p
meas tran held_fall find step_held at=496.5p
meas tran held_fall_after find step_held at=510p
meas tran held_fall_end find step_held at=562.5p
let step_cm = (v(step_held_p)+v(step_held_n))/2
meas tran cm_before find step_cm at=371.5p
meas tran cm_after find step_cm at=385p
meas tran cm_end find step_cm at=437.5p
let cm_pedestal_mv = 1e3*(cm_after-cm_before)
let cm_end_mv = 1e3*(cm_end-cm_before)
let steady_held = v(steady_held_p)-v(steady_held_n)
meas tran steady_rise find steady_held at=371.5p
meas tran steady_rise_end find steady_held at=437.5p
let settle_memory_mv = 1e3*abs(held_rise-steady_rise)
let sample_memory_mv = 1e3*abs(held_rise_end-steady_rise_end)
let settle_error_mv = 1e3*max(abs(held_rise-input_rise), abs(held_fall-input_fall))
let pedestal_mv = 1e3*max(abs(held_rise_after-held_rise), abs(held_fall_after-held_fall))
let droop_mv = 1e3*max(abs(held_rise_end-held_rise_after), abs(held_fall_end-held_fall_after))
let sample_error_mv = 1e3*max(abs(held_rise_end-input_rise), abs(held_fall_end-input_fall))

* first window of half A on the real clock buffer
meas tran supply find v(vdd) at=10p
let clock_half = supply/2
meas tran latch_open when v(latch_high)=$&clock_half rise=1
meas tran track_open when v(track_high)=$&clock_half rise=1 td=$&latch_open
meas tran sample_time when v(track_high)=$&clock_half fall=1 td=$&track_open
meas tran sample_b_time when v(track_b_high)=$&clock_half fall=1 td=$&sample_time
let track_open_ps = 1e12*(track_open-latch_open)
let track_window_ps = 1e12*(sample_time-track_open)
let window_start = latch_open
let held_time = sample_time+10e-12
let window_end = sample_time+5e-12

* kickback per volt held, at the ctle output and on the next sample of half A, then at the sample of half B
let ctle_difference = (v(high_p)-v(high_n))-(v(low_p)-v(low_n))
let held_difference = (v(h1p)-v(h1n))-(v(l1p)-v(l1n))
meas tran held_start find held_difference at=$&window_start
meas tran ctle_peak max ctle_difference from=$&window_start to=$&window_end
meas tran ctle_trough min ctle_difference from=$&window_start to=$&window_end
meas tran ctle_sample find ctle_difference at=$&sample_time
meas tran held_sample find held_difference at=$&held_time
meas tran ctle_later find ctle_difference at=$&sample_b_time
let kickback_peak_mv_per_v = 1e3*max(abs(ctle_peak), abs(ctle_trough))/held_start
let kickback_ctle_mv_per_v = 1e3*ctle_sample/held_start
let kickback_cursor_mv_per_v = 1e3*held_sample/held_start
let kickback_half_b_mv_per_v = 1e3*ctle_later/held_start
let kickback_cursor_pct = kickback_cursor_mv_per_v/10

* the held sample's part beyond the ctle output, which the kickback at the ctle already covers
let memory_mv_per_v = 1e3*(held_sample-ctle_sample)/held_start

echo "settle_error_mv = $&settle_error_mv"
echo "settle_memory_mv = $&settle_memory_mv"
echo "sample_memory_mv = $&sample_memory_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "cm_pedestal_mv = $&cm_pedestal_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "droop_mv = $&droop_mv"
echo "sample_error_mv = $&sample_error_mv"
let held_start_mv = 1e3*held_start
echo "held_start_mv = $&held_start_mv"
echo "kickback_peak_mv_per_v = $&kickback_peak_mv_per_v"
echo "kickback_ctle_mv_per_v = $&kickback_ctle_mv_per_v"
echo "kickback_cursor_mv_per_v = $&kickback_cursor_mv_per_v"
echo "kickback_half_b_mv_per_v = $&kickback_half_b_mv_per_v"
echo "kickback_cursor_pct = $&kickback_cursor_pct"
echo "track_open_ps = $&track_open_ps"
echo "track_window_ps = $&track_window_ps"
echo "memory_mv_per_v = $&memory_mv_per_v"
.endc
.end
