clock_buffer timing and power at 8 GHz
.include $ROOT/spice/slicer.sp
.param wire_scale=1
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}

* the held nodes of the integrating half float at dc, and at ss 0 c the operating
* point fails without a path to ground. 10 gohm moves a 10 ff hold node by under 1 uv in a period.
.option rshunt=1e10

* bench clock, 0 to vdd per side through 50 ohm with 15 ps edges
* ckp falls (half A samples) at 80 ps + k*125 ps, crossings at 50%
vckp ckp_source 0 pulse(0 {vdd} 10p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 10p 15p 15p 47.5p 125p)
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50

xbuffer ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b trackb_b vdd_clock 0 clock_buffer

* next stages
* four real slicers a half on the ctle, whose inputs sit at 0.45 V as during
* trim, plus 2 fF of wire an output. ck8 clocks the divider and the half A
* demux, ck8b the half B demux. the bias lines are bench diodes at 20 uA a fin,
* as the bias contract defines them, to keep the operating point within gmin
* stepping.
Rlevel_low low_source low 1k
vlow low_source 0 0
vreset reset_source 0 pulse(0 {vdd} 300p 15p 15p 10n 20n)
Rreset reset_source rst_n 1k
iref_ctle vdd ibias_ctle 20u
Ndiode_ctle ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=1
Cdecouple_ctle ibias_ctle 0 200f
iref_int vdd ibias_int 20u
Ndiode_int ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cdecouple_int ibias_int 0 200f
iref_dac vdd ibias_dac 20u
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdecouple_dac ibias_dac 0 200f
vcm vcm_source 0 0.45
Rcm vcm_source vcm 1k
xctle vcm vcm ctle_p ctle_n low low low ibias_ctle vdd 0 ctle
.subckt half_load inp inn integ latch rstb track trackb ibias_int ibias_dac low vdd
xslicer1 inp inn q1 qb1 low low low low low low low integ latch rstb track trackb low ibias_int ibias_dac vdd 0 slicer
xslicer2 inp inn q2 qb2 low low low low low low low integ latch rstb track trackb low ibias_int ibias_dac vdd 0 slicer
xslicer3 inp inn q3 qb3 low low low low low low low integ latch rstb track trackb low ibias_int ibias_dac vdd 0 slicer
xslicer4 inp inn q4 qb4 low low low low low low low integ latch rstb track trackb low ibias_int ibias_dac vdd 0 slicer
Cwire_integ integ 0 {2f*wire_scale}
Cwire_latch latch 0 {2f*wire_scale}
Cwire_rstb rstb 0 {2f*wire_scale}
Cwire_track track 0 {2f*wire_scale}
Cwire_trackb trackb 0 {2f*wire_scale}
.ends half_load
xload_a ctle_p ctle_n integ_a latch_a rstb_a track_a trackb_a ibias_int ibias_dac low vdd half_load
xload_b ctle_p ctle_n integ_b latch_b rstb_b track_b trackb_b ibias_int ibias_dac low vdd half_load
xdivider ck8 rst_n ck4 ck2 ck1 vdd 0 clock_divider
xdemux_a low low low ck8 ck4 ck2 qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 vdd 0 demux_1to4
xdemux_b low low low ck8b ck4 ck2 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd 0 demux_1to4
Cwire_ck8 ck8 0 {2f*wire_scale}
Cwire_ck8b ck8b 0 {2f*wire_scale}

.tran 0.5p 1.7n

.control
run
meas tran supply_voltage avg v(vdd_clock) from=0 to=100p
let half = supply_voltage/2
let low = 0.2*supply_voltage
let high = 0.8*supply_voltage
let differential = v(ckp)-v(ckn)

* half A sampling instant after 1.2 ns, where the bias has settled
meas tran crossing_a when differential=0 fall=1 td=1.2n
meas tran track_a_fall when v(track_a)=half fall=1 td=crossing_a
meas tran track_b_fall when v(track_b)=half fall=1 td=track_a_fall
meas tran track_a_rise when v(track_a)=half rise=1 td=crossing_a
meas tran track_a_next when v(track_a)=half fall=1 td=track_a_rise
meas tran track_b_rise when v(track_b)=half rise=1 td=crossing_a
meas tran track_b_next when v(track_b)=half fall=1 td=track_b_rise
meas tran rstb_a_fall when v(rstb_a)=half fall=1 td=crossing_a
meas tran rstb_a_next when v(rstb_a)=half rise=1 td=rstb_a_fall
meas tran latch_a_rise when v(latch_a)=half rise=1 td=crossing_a
meas tran latch_a_fall when v(latch_a)=half fall=1 td=latch_a_rise
meas tran track_a_open when v(track_a)=half rise=1 td=latch_a_rise
meas tran rstb_a_open when v(rstb_a)=half fall=1 td=latch_a_rise
meas tran integ_a_rise when v(integ_a)=half rise=1 td=crossing_a
meas tran integ_b_rise when v(integ_b)=half rise=1 td=integ_a_rise
meas tran trackb_a_rise when v(trackb_a)=half rise=1 td=crossing_a
meas tran rstb_a_rise when v(rstb_a)=high rise=1 td=crossing_a
meas tran track_a_high when v(track_a)=high fall=1 td=crossing_a
meas tran track_a_low when v(track_a)=low fall=1 td=crossing_a
meas tran trackb_a_low when v(trackb_a)=low rise=1 td=crossing_a
meas tran trackb_a_high when v(trackb_a)=high rise=1 td=crossing_a
meas tran ck8_fall when v(ck8)=half fall=1 td=crossing_a
meas tran supply_current avg i(vdd_clock) from=1.2n to=1.7n

let delay_ckp_to_track_ps = (track_a_fall-crossing_a)*1e12
let delay_ckp_to_ck8_ps = (ck8_fall-crossing_a)*1e12
let latch_duty_error_ps = (latch_a_fall-latch_a_rise)*1e12-62.5
let half_skew_ps = (track_b_fall-track_a_fall)*1e12-62.5
let window_a_ps = (track_a_next-track_a_rise)*1e12
let track_open_ps = (track_a_open-latch_a_rise)*1e12
let reset_open_ps = (rstb_a_open-latch_a_rise)*1e12
let window_b_ps = (track_b_next-track_b_rise)*1e12
let reset_window_a_ps = (rstb_a_next-rstb_a_fall)*1e12
let track_fall_ps = (track_a_low-track_a_high)*1e12
let trackb_rise_ps = (trackb_a_high-trackb_a_low)*1e12
let trackb_to_track_ps = (trackb_a_rise-track_a_fall)*1e12
let integ_after_track_ps = (integ_a_rise-track_a_fall)*1e12
let integ_after_reset_ps = (integ_a_rise-rstb_a_rise)*1e12
let integ_b_after_a_ps = (integ_b_rise-integ_a_rise)*1e12-62.5
let supply_power_mw = -supply_current*supply_voltage*1e3
print delay_ckp_to_track_ps delay_ckp_to_ck8_ps latch_duty_error_ps half_skew_ps
print window_a_ps window_b_ps reset_window_a_ps track_open_ps reset_open_ps
print track_fall_ps trackb_rise_ps trackb_to_track_ps integ_after_track_ps integ_after_reset_ps integ_b_after_a_ps
print supply_power_mw
.endc
.end
