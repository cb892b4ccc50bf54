slicer code-to-threshold table, every point bracketed by two opposite decisions
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param far_cm=0.45
.param rate=0
.param bias_code=8
.param unit={62.5e-12*(1+rate)}
.param first=40e-12
.param edge=10e-12
.param cm={vdd-0.15}
vdd vdd 0 {vdd}

* ctle output common mode, code 0 behind rx_term with the far end idle at far_cm
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p
Vfar_p far_p 0 {far_cm}
Vfar_n far_n 0 {far_cm}
Rfar_p far_p padp 50
Rfar_n far_n padn 50
Xterm padp padn ctle_inp ctle_inn 0 vcm vdd 0 rx_term
Xctle ctle_inp ctle_inn ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle

* track falls and integ rises at first, latch rises one unit later, the reset and track window opens
* 1.5 units after first, period two units
Vinteg integ_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vlatch latch_source 0 pulse(0 {vdd} {first+unit-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vrstb rstb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrack track_source 0 pulse({vdd} 0 {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrackb trackb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vrate rate_port 0 {rate*vdd}

* one slicer at one code, driven differentially through the ctle's load resistance,
* clocked through 50 ohm and loaded by the decoder's inverters
* the code bits sit on the rails as in the lane. Through a shared 1 kohm tie the steering kicks moved the
* code 41 threshold by about 5 mv
.subckt point q qb mag5 mag4 mag3 mag2 mag1 mag0 sign rate integ_source latch_source rstb_source track_source trackb_source vdd line
Vsource_p source_p 0 {cm}
Vsource_n source_n 0 {cm}
Rsource_p source_p inp {160*res_scale}
Rsource_n source_n inn {160*res_scale}
Xslicer inp inn q qb mag5 mag4 mag3 mag2 mag1 mag0 sign integ latch rstb track trackb rate ibias_int ibias_dac vdd 0 slicer
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
* each slicer gets its own bias lines, a fin of the bias block's lines at bias_code. The integrator line
* carries 6/18 of 20 ua at code 0 and 1/18 more a code, and the dac line copies the sense fin's current.
* They are held stiff, because the tail switching pulls a 200 ff line 17 mv down within 3.8 ns at tt,
* which moves the code 41 threshold by millivolts
Iint vdd ibias_int {20u*(6+bias_code)/18}
Nint_diode ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cint ibias_int 0 1n
Gdac vdd ibias_dac line 0 1e-4
Ndac_diode ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdac ibias_dac 0 1n
Nq_n q_load q 0 0 nmos_lvt l=20n nfin=3
Nq_p q_load q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qb_load qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qb_load qb vdd vdd pmos_lvt l=20n nfin=3
.ends point

* bias block at bias_code, its dac line read by a fin whose drain follows its gate, so the fin carries
* what a fin of the line's diode does. line_sense is 10 kohm times its current
Iref vdd iref 20u
Vcode3 bias_code3 0 {vdd*floor(bias_code/8)}
Vcode2 bias_code2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
Vcode1 bias_code1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
Vcode0 bias_code0 0 {vdd*(bias_code-2*floor(bias_code/2))}
Xbias iref bias_code3 bias_code2 bias_code1 bias_code0 rate_port bias_ctle bias_int dac_line bias_vref bias_vcm vdd 0 bias
Esense sense_drive 0 dac_line 0 1
Vsense sense_drive sense 0
Nsense sense dac_line 0 0 nmos_lvt l=20n nfin=1
Hline line_sense 0 Vsense 1e4

Xp0 q_p0 qb_p0 0 0 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp8 q_p8 qb_p8 0 0 vdd 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm8 q_m8 qb_m8 0 0 vdd 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp16 q_p16 qb_p16 0 vdd 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm16 q_m16 qb_m16 0 vdd 0 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp24 q_p24 qb_p24 0 vdd vdd 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm24 q_m24 qb_m24 0 vdd vdd 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp32 q_p32 qb_p32 vdd 0 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm32 q_m32 qb_m32 vdd 0 0 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp40 q_p40 qb_p40 vdd 0 vdd 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm40 q_m40 qb_m40 vdd 0 vdd 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp41 q_p41 qb_p41 vdd 0 vdd 0 0 vdd vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm41 q_m41 qb_m41 vdd 0 vdd 0 0 vdd 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp48 q_p48 qb_p48 vdd vdd 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm48 q_m48 qb_m48 vdd vdd 0 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp56 q_p56 qb_p56 vdd vdd vdd 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm56 q_m56 qb_m56 vdd vdd vdd 0 0 0 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xp63 q_p63 qb_p63 vdd vdd vdd vdd vdd vdd vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point
Xm63 q_m63 qb_m63 vdd vdd vdd vdd vdd vdd 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd line_sense point

* One transient holds every search, so the slicers run clocked throughout and the operating point is
* solved once. The run stops 10 ps after each track edge, while every sample-hold holds, reads the
* decision of the cycle before from q and qb, and sets the input of the next cycle. A decision is not
* settled at ss before the next track window opens, so each input is chosen two cycles after the one it
* follows, and the decisions of the first two cycles are not used because the slicer leaves its
* operating point over them. The search keeps a bracket between the nearest low and high decisions
* and places the next input at the golden section of its larger part. An end not yet decided is a
* guess, moved out by a reach that doubles whenever the bracket closes on it. Once the bracket is
* 0.2 mV or narrower the input alternates between its ends, and the point is finished after two
* decisions there agree with it. A decision against the bracket reopens it 0.5 mV on that side.
* gmin stepping meets a singular matrix on the trackb line of the last slicer at ss, so a 1 gohm shunt
* holds every node and source stepping runs alone. The plain newton start met a singular matrix on a
* point's integrator line at ff and 8 gbd, so it is skipped, which leaves the operating point unchanged
.option rshunt=1e9 gminsteps=0 noopiter

.control
set points = ( p0 p8 m8 p16 m16 p24 m24 p32 m32 p40 m40 p41 m41 p48 m48 p56 m56 p63 m63 )

let search_codes = vector(19)
let index = 0
foreach code 0 8 -8 16 -16 24 -24 32 -32 40 -40 41 -41 48 -48 56 -56 63 -63
  let search_codes[index] = $code
  let index = index + 1
end
let supply = @vdd[dc]
let rate_mode = @vrate[dc]/supply
let unit_interval = 62.5e-12*(1 + rate_mode)
let first_hold = 40e-12
let read_delay = 10e-12
let bracket_limit = 0.2e-3
let golden = 0.618
let reopen = 0.5e-3
let cycle_limit = 48
let warm_up = 2
let stop_time = first_hold + 2*unit_interval*(cycle_limit + 1)

save ctle_p ctle_n line_sense
foreach point $points
  save q_{$point} qb_{$point}
end

* operating point, then every input at the ctle's output common mode before the first hold
stop when time > 1e-12
* a 2 ps step moves the code 41 threshold by 0.2 mv, 1 ps agrees with 0.5 ps within the bracket
tran 1e-12 $&stop_time 0 1e-12
let last = length(time) - 1
let common = (ctle_p[last] + ctle_n[last])/2
let index = 0
foreach point $points
  let code = search_codes[index]
  let estimate = 3.6e-3*code
  let reach = 16e-3 + 0.5e-3*abs(code)
  let search_reach_{$point} = reach
  let search_low_{$point} = estimate - reach/2
  let search_high_{$point} = estimate + reach/2
  let search_low_seen_{$point} = 0
  let search_high_seen_{$point} = 0
  let search_done_{$point} = 0
  let search_confirmed_{$point} = 0
  let search_previous_{$point} = estimate
  let search_current_{$point} = estimate
  let level = common + estimate/2
  alter v.x{$point}.vsource_p dc = $&level
  let level = common - estimate/2
  alter v.x{$point}.vsource_n dc = $&level
  let index = index + 1
end
let unresolved = 0
let reversals = 0

let cycle = 0
while cycle lt cycle_limit
  let instant = first_hold + 2*unit_interval*cycle + read_delay
  delete all
  stop when time > $&instant
  resume
  let last = length(time) - 1
  let finished = 1
  foreach point $points
    let reach = search_reach_{$point}
    let low = search_low_{$point}
    let high = search_high_{$point}
    let low_seen = search_low_seen_{$point}
    let high_seen = search_high_seen_{$point}
    let done = search_done_{$point}
    let confirmed = search_confirmed_{$point}
    let held = search_current_{$point}

    * decision of the cycle before
    if cycle gt warm_up
      let input = search_previous_{$point}
      let decision = q_{$point}[last] - qb_{$point}[last]
      let changed = 0
      if abs(decision) lt supply/2
        let unresolved = unresolved + 1
      else
        if decision gt 0
          if low_seen*(input le low) gt 0
            let reversals = reversals + 1
            let low = input - reopen
            let low_seen = 0
            let reach = reopen
            let changed = 1
          end
          if (1 - high_seen) + (input lt high) gt 0
            let high = input
            let high_seen = 1
            let changed = 1
          end
        else
          if high_seen*(input ge high) gt 0
            let reversals = reversals + 1
            let high = input + reopen
            let high_seen = 0
            let reach = reopen
            let changed = 1
          end
          if (1 - low_seen) + (input gt low) gt 0
            let low = input
            let low_seen = 1
            let changed = 1
          end
        end
        if changed gt 0
          let confirmed = 0
        else
          let confirmed = confirmed + done
        end
      end
      let done = low_seen*high_seen*((high - low) le bracket_limit)
      if (high - low) le reach/4
        if low_seen eq 0
          let low = low - reach
          let reach = 2*reach
        end
        if high_seen eq 0
          let high = high + reach
          let reach = 2*reach
        end
      end
    end

    * input two cycles on
    if done gt 0
      if held eq low
        let upcoming = high
      else
        let upcoming = low
      end
    else
      if (held gt low)*(held lt high) gt 0
        if (held - low) gt (high - held)
          let upcoming = held - (held - low)*golden
        else
          let upcoming = held + (high - held)*golden
        end
      else
        if held ge high
          let upcoming = low + (high - low)*(1 - golden)
        else
          let upcoming = low + (high - low)*golden
        end
      end
    end
    let level = common + upcoming/2
    alter v.x{$point}.vsource_p dc = $&level
    let level = common - upcoming/2
    alter v.x{$point}.vsource_n dc = $&level

    let search_reach_{$point} = reach
    let search_low_{$point} = low
    let search_high_{$point} = high
    let search_low_seen_{$point} = low_seen
    let search_high_seen_{$point} = high_seen
    let search_done_{$point} = done
    let search_confirmed_{$point} = confirmed
    let search_previous_{$point} = held
    let search_current_{$point} = upcoming
    if confirmed lt 2
      let finished = 0
    end
  end
  let cycle = cycle + 1
  if finished gt 0
    break
  end
end

* table, bracket widths and slopes
let worst = 0
let unbracketed = 0
let unfinished = 0
foreach point $points
  let threshold_{$point} = 1e3*(search_low_{$point} + search_high_{$point})/2
  let value = threshold_{$point}
  echo "threshold_mv_$point = $&value"
  let bracketed = search_low_seen_{$point}*search_high_seen_{$point}
  let confirmed = search_confirmed_{$point}
  if bracketed gt 0
    let value = 1e3*(search_high_{$point} - search_low_{$point})
    echo "bracket_mv_$point = $&value"
    if value gt worst
      let worst = value
    end
  else
    let unbracketed = unbracketed + 1
  end
  if confirmed lt 2
    let unfinished = unfinished + 1
  end
end
let slope_zero = (threshold_p8 - threshold_m8)/16
let slope_p41 = (threshold_p48 - threshold_p32)/16
let slope_m41 = (threshold_m32 - threshold_m48)/16
let step_p41 = threshold_p41 - threshold_p40
let step_m41 = threshold_m40 - threshold_m41
let ratio_p41 = slope_p41/slope_zero
let ratio_m41 = slope_m41/slope_zero
let lsb = (threshold_p63 - threshold_m63)/126
let common_mv = 1e3*common
let line_ua = 100*line_sense[length(line_sense) - 1]
echo "bracket_worst_mv = $&worst"
echo "points_unbracketed = $&unbracketed"
echo "points_unfinished = $&unfinished"
echo "search_cycles = $&cycle"
echo "unresolved_decisions = $&unresolved"
echo "reversed_decisions = $&reversals"
echo "input_cm_mv = $&common_mv"
echo "dac_line_ua = $&line_ua"
echo "slope_zero_mv_per_code = $&slope_zero"
echo "slope_p41_mv_per_code = $&slope_p41"
echo "slope_m41_mv_per_code = $&slope_m41"
echo "slope_ratio_p41 = $&ratio_p41"
echo "slope_ratio_m41 = $&ratio_m41"
echo "step_p41_mv = $&step_p41"
echo "step_m41_mv = $&step_m41"
echo "dac_lsb_mv = $&lsb"
rusage totaltime
.endc
.end
