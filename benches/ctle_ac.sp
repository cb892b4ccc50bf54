ctle ac response from the pads at every peaking code, behind rx_term and loaded by eight sample-holds, then by one half tracking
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

* far end, 50 ohm per side
Vfar_p far_p 0 dc {far_cm} ac 0.5
Vfar_n far_n 0 dc {far_cm} ac -0.5
Rfar_p far_p padp 50
Rfar_n far_n padn 50

* static controls
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Rtrim low_source trim 1k
Rtrack high_source track 1k
Rtrackb low_source trackb 1k
Vtrack_second track_second_source 0 {vdd}
Vtrackb_second trackb_second_source 0 0
Rtrack_second track_second_source track_second 1k
Rtrackb_second trackb_second_source trackb_second 1k
Vpeak0 peak0_source 0 0
Vpeak1 peak1_source 0 0
Vpeak2 peak2_source 0 0
Rpeak0 peak0_source peak0 1k
Rpeak1 peak1_source peak1 1k
Rpeak2 peak2_source peak2 1k

Xterm padp padn inp inn trim vcm vdd 0 rx_term
Xctle inp inn outp outn peak2 peak1 peak0 ibias_ctle vdd 0 ctle

* eight sample-holds, all tracking until the second half is switched to hold
Xhold1 outp outn hold1p hold1n track trackb vdd 0 sample_hold
Xhold2 outp outn hold2p hold2n track trackb vdd 0 sample_hold
Xhold3 outp outn hold3p hold3n track trackb vdd 0 sample_hold
Xhold4 outp outn hold4p hold4n track trackb vdd 0 sample_hold
Xhold5 outp outn hold5p hold5n track_second trackb_second vdd 0 sample_hold
Xhold6 outp outn hold6p hold6n track_second trackb_second vdd 0 sample_hold
Xhold7 outp outn hold7p hold7n track_second trackb_second vdd 0 sample_hold
Xhold8 outp outn hold8p hold8n track_second trackb_second vdd 0 sample_hold

.nodeset v(ibias_ctle)=0.49

.control
op
let supply = v(vdd)
set supply_value = "$&supply"
let output_cm_v = (v(outp)+v(outn))/2
let input_cm_v = (v(inp)+v(inn))/2
let power_mw = -i(vdd)*supply*1e3
let load = @r.xctle.rload_n[resistance]
let gm_rl_db = db(@n.xctle.npair_p[gm]*load)
set gm_rl_value = "$&gm_rl_db"
print output_cm_v input_cm_v power_mw gm_rl_db

* a failed meas keeps the value it had, so each one starts from -999 and is checked
ac dec 20 1e9 1e12
let input_transfer = db((v(inp)-v(inn))/(v(padp)-v(padn)))
let input_pole = -999
meas ac input_pole when input_transfer=-3 fall=1
if input_pole = -999
  echo error: the input pole of rx_term and the ctle gates was not found below 1 THz
end
let input_pole_ghz = input_pole/1e9
print input_pole_ghz

set gain_high = -1000
set gain_low = 1000
set step_min = 1000
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code % 2)*$supply_value
  let level1 = (floor($code/2) % 2)*$supply_value
  let level2 = (floor($code/4) % 2)*$supply_value
  alter vpeak0 dc = level0
  alter vpeak1 dc = level1
  alter vpeak2 dc = level2
  ac dec 20 1e7 40e9
  let transfer = (v(outp)-v(outn))/(v(padp)-v(padn))
  let transfer_db = db(transfer)
  wrdata ctle_ac_{$code}.txt transfer
  let dc_gain_db_{$code} = -999
  let gain_8g_db_{$code} = -999
  meas ac dc_gain_db_{$code} find transfer_db at=1e7
  meas ac gain_8g_db_{$code} find transfer_db at=8e9
  let gain_dc = dc_gain_db_{$code}
  let gain_now = gain_8g_db_{$code}
  if gain_dc = -999
    echo error: no dc gain at code $code
  end
  if gain_now = -999
    echo error: no 8 GHz gain at code $code
  end
  let peaking_db_{$code} = gain_now - gain_dc
  print peaking_db_{$code}
  let peaking_now = gain_now - gain_dc
  if $code > 0
    let step = peaking_now - $peaking_before
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set peaking_before = "$&peaking_now"
  if gain_now > $gain_high
    set gain_high = "$&gain_now"
  end
  if gain_now < $gain_low
    set gain_low = "$&gain_now"
  end

  * bandwidth with the eight sample-holds, code 0 only
  if $code = 0
    ac dec 20 1e7 200e9
    let transfer_db = db((v(outp)-v(outn))/(v(padp)-v(padn)))
    let corner = transfer_db[0] - 3
    let bw_0 = -999
    meas ac bw_0 when transfer_db=corner fall=1
    if bw_0 = -999
      echo error: no 3 dB bandwidth below 200 GHz at code 0
    end
    let bw_ghz_0 = bw_0/1e9
    print bw_ghz_0
  end
end

* smallest step between adjacent codes, negative where the peaking is not monotonic
let peaking_step_min_db = $step_min
let gain_8g_spread_db = $gain_high - $gain_low
let gain_8g_below_gm_rl_db = $gm_rl_value - $gain_low
print peaking_step_min_db gain_8g_spread_db gain_8g_below_gm_rl_db

* one half tracking
* the model takes these transfers, because the two halves' track windows never overlap in the
* lane, so at each sampling instant the ctle drives four tracking sample-holds and four holding
alter vtrack_second dc = 0
alter vtrackb_second dc = $supply_value
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code % 2)*$supply_value
  let level1 = (floor($code/2) % 2)*$supply_value
  let level2 = (floor($code/4) % 2)*$supply_value
  alter vpeak0 dc = level0
  alter vpeak1 dc = level1
  alter vpeak2 dc = level2
  ac dec 20 1e7 40e9
  let transfer = (v(outp)-v(outn))/(v(padp)-v(padn))
  wrdata ctle_half_{$code}.txt transfer
end
.endc
.end
