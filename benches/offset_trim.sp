slicer offset after trim, seeded slicers behind rx_term and the ctle in trim with the far end sending
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param rate=0
.param unit=62.5e-12
.param first=40e-12
.param edge=10e-12

* trained level and integrator bias codes of the model bench at 16 gbd, from its ci run on commit 36dc2a6
.param level_code_tt=50
.param level_code_ss=45
.param level_code_ff=42
.param bias_code_tt=5
.param bias_code_ss=6
.param bias_code_ff=4
.param level_code=50
.param bias_code=5
.csparam level_code={level_code}

* delvtrand on each device of the integrator's input pair and of the strongarm's input, latch and load
* pairs, the pairs whose imbalance is the decision's offset. The tails and the dac cells stay nominal, so
* their share of the offset is not drawn.
.param mismatch_sigma=7.07e-3
vdd vdd 0 {vdd}

* far end, 50 ohm a side at each half's pads
Vfar_p far_p 0 0.45
Vfar_n far_n 0 0.45

* ctle bias and the 0.45 v input cm reference as in the trim bench
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45

* clocks as in the table bench, track falls and integ rises at first, latch one unit later
Vinteg integ_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vlatch latch_source 0 pulse(0 {vdd} {first+unit-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vrstb rstb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrack track_source 0 pulse({vdd} 0 {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrackb trackb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrack_other track_other_source 0 pulse({vdd} 0 {first+unit-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrackb_other trackb_other_source 0 pulse(0 {vdd} {first+unit-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})

* bias block at bias_code, its dac line read by a fin as in the table bench
Iref vdd iref 20u
Vrate rate_port 0 {rate*vdd}
Vcode3 bias_code3 0 {vdd*floor(bias_code/8)}
Vcode2 bias_code2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
Vcode1 bias_code1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
Vcode0 bias_code0 0 {vdd*(bias_code-2*floor(bias_code/2))}
Xbias iref bias_code3 bias_code2 bias_code1 bias_code0 rate_port bias_ctle bias_int dac_line bias_vref bias_vcm vdd 0 bias
Esense sense_drive 0 dac_line 0 1
Vsense sense_drive sense 0
Nsense sense dac_line 0 0 nmos_lvt l=20n nfin=1
Hline line_sense 0 Vsense 1e4

* one slicer of a half, with its code bits on the rails, its own bias lines as in the table bench and the
* decoder's inverters as its load. The search input is a dc source in series with each input, so each
* slicer of a half takes its own input while all four share the ctle's output, its kickback and the far
* end's leakage. Both sources stay at 0 v through the trim.
.subckt trim_slicer ctle_p ctle_n q integ_source latch_source rstb_source track_source trackb_source rate line vdd
Vinput_p ctle_p inp 0
Vinput_n ctle_n inn 0
Xslicer inp inn q qb mag5 mag4 mag3 mag2 mag1 mag0 sign integ latch rstb track trackb rate ibias_int ibias_dac vdd 0 slicer
Vmag_32 mag5 0 0
Vmag_16 mag4 0 0
Vmag_8 mag3 0 0
Vmag_4 mag2 0 0
Vmag_2 mag1 0 0
Vmag_1 mag0 0 0
Vsign sign 0 {vdd}
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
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
.ends trim_slicer

* a half in trim, rx_term's trim pin high through 1 kohm and the ctle at peaking code 0. The other half's
* four sample-holds load the ctle on the opposite phase, without their slicers, since they hold while
* this half tracks.
.subckt trim_half far_p far_n vcm_source ibias_ctle integ_source latch_source rstb_source track_source trackb_source
+ track_other trackb_other rate line vdd
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p
Rfar_p far_p padp 50
Rfar_n far_n padn 50
Vtrim trim_source 0 {vdd}
Rtrim trim_source trim 1k
Xterm padp padn ctle_inp ctle_inn trim vcm vdd 0 rx_term
Xctle ctle_inp ctle_inn ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle
Xlow ctle_p ctle_n q_low integ_source latch_source rstb_source track_source trackb_source rate line vdd trim_slicer
Xmid ctle_p ctle_n q_mid integ_source latch_source rstb_source track_source trackb_source rate line vdd trim_slicer
Xhigh ctle_p ctle_n q_high integ_source latch_source rstb_source track_source trackb_source rate line vdd trim_slicer
Xerror ctle_p ctle_n q_error integ_source latch_source rstb_source track_source trackb_source rate line vdd trim_slicer
Rtrack_other track_other track_other_local 50
Rtrackb_other trackb_other trackb_other_local 50
Xother1 ctle_p ctle_n other1_p other1_n track_other_local trackb_other_local vdd 0 sample_hold
Xother2 ctle_p ctle_n other2_p other2_n track_other_local trackb_other_local vdd 0 sample_hold
Xother3 ctle_p ctle_n other3_p other3_n track_other_local trackb_other_local vdd 0 sample_hold
Xother4 ctle_p ctle_n other4_p other4_n track_other_local trackb_other_local vdd 0 sample_hold
.ends trim_half

Xa far_p far_n vcm_source ibias_ctle integ_source latch_source rstb_source track_source trackb_source
+ track_other_source trackb_other_source rate_port line_sense vdd trim_half
Xb far_p far_n vcm_source ibias_ctle integ_source latch_source rstb_source track_source trackb_source
+ track_other_source trackb_other_source rate_port line_sense vdd trim_half
Xc far_p far_n vcm_source ibias_ctle integ_source latch_source rstb_source track_source trackb_source
+ track_other_source trackb_other_source rate_port line_sense vdd trim_half

* the held nodes of the other half float at dc, so a 1 gohm shunt holds every node, and source stepping
* runs alone as in the table bench
.option rshunt=1e9 gminsteps=0 noopiter

.control
set halves = ( a b c )
let trimming = 1

* mismatch draws

let supply = @vdd[dc]
let unit_interval = 62.5e-12
let first_hold = 40e-12
let period = 2*unit_interval
* outer thresholds at 43/64 of the level, rounded as cal_level rounds them
let offset_code = floor((level_code*43 + 32)/64)
let operating_low = -offset_code
let operating_mid = 0
let operating_high = offset_code
let operating_error = level_code
let trim_pass_low = 0
let trim_pass_mid = 1
let trim_pass_high = 2
let trim_pass_error = 0
let keeps_trim_low = 0
let keeps_trim_mid = 0
let keeps_trim_high = 0
let keeps_trim_error = 1

* search start, moved onto the reference thresholds when the command knows them
foreach slicer low mid high error
  let estimate_{$slicer} = 3.6e-3*operating_{$slicer}
  let reach_{$slicer} = 16e-3 + 0.5e-3*abs(operating_{$slicer})
end

* The trim reads each decision 15 ps before the next hold edge, once the sr latch has settled, and sets
* the next code there, so the integration that follows runs on it and a step takes one period. In a
* noiseless transient every decision of a step is the same, so a step takes one decision against the
* logic's 64, under the same rule that clears the tested bit unless more than half are ones. The logic
* counts from 8 ns after a code change, so in the chip the dac's unit gate has settled further than here.
let trim_read = -15e-12
let decisions_per_step = 1
let trim_warm_up = 3
let search_read = 10e-12
let search_warm_up = 2
* With the far end sending, the seeded slicers' decisions at ss reversed 24 times on brackets of 0.2 mV
* in 48 periods and 11 times on brackets of 0.4 mV in 32, leaving thresholds unconfirmed or unbracketed.
* The same thresholds agreed within 0.2 mV between the two runs.
let bracket_limit = 0.8e-3
let golden = 0.618
let reopen = 0.5e-3
let search_limit = 32

foreach half $halves
  foreach slicer low mid high error
    let trial_{$half}_{$slicer} = 64
    let trim_{$half}_{$slicer} = 0
    let ones_{$half}_{$slicer} = 0
    let code_{$half}_{$slicer} = 0
    let limit_{$half}_{$slicer} = 0
  end
end
let pass = 3*(1 - trimming)
let bit = 6
let steps_done = 0
let counted = 0
let codes_changed = 1
let trim_unresolved = 0
let unresolved = 0
let reversals = 0
let search_cycle = 0
let finished = 0
let cycle = 0
foreach half $halves
  foreach slicer low mid high error
    save x{$half}.q_{$slicer} x{$half}.x{$slicer}.qb
  end
end
let searching = 1 - trimming
let starting = 1 - trimming

while finished eq 0
  * codes of the pass, the others pinned at full scale as cal_offset pins them
  if codes_changed gt 0
    foreach half $halves
      foreach slicer low mid high error
        let own_pass = trim_pass_{$slicer}
        if pass eq 3
          let code = trim_{$half}_{$slicer} + operating_{$slicer}
          let code = (code gt 63)*63 - (code lt -63)*63 + (abs(code) le 63)*code
        else
          if own_pass eq pass
            let trial = trial_{$half}_{$slicer}
            let code = -63*(trial eq 0) + (trial - 64)*(trial ne 0)
          else
            if own_pass gt pass
              let code = 63
            else
              let keeps = keeps_trim_{$slicer}
              let code = keeps*trim_{$half}_{$slicer} - 63*(1 - keeps)
            end
          end
        end
        let code_{$half}_{$slicer} = code
        let magnitude = abs(code)
        let level = supply*(code ge 0)
        alter v.x{$half}.x{$slicer}.vsign dc = $&level
        foreach weight 1 2 4 8 16 32
          let level = supply*(floor(magnitude/$weight) - 2*floor(magnitude/(2*$weight)))
          alter v.x{$half}.x{$slicer}.vmag_$weight dc = $&level
        end
      end
    end
    let codes_changed = 0
  end

  * The search runs in a transient of its own from the operating point at the trimmed codes. The dac's
  * unit gate filter takes about 5 ns to settle from a code change, and in the chip the level search runs
  * for microseconds before these thresholds are used.
  if starting gt 0
    * search state in the const plot, since vectors made in a transient's plot vanish with the next one
    setplot const
    foreach half $halves
      foreach slicer low mid high error
        let estimate = estimate_{$slicer}
        let reach = reach_{$slicer}
        let search_reach_{$half}_{$slicer} = reach
        let search_low_{$half}_{$slicer} = estimate - reach/2
        let search_high_{$half}_{$slicer} = estimate + reach/2
        let search_low_seen_{$half}_{$slicer} = 0
        let search_high_seen_{$half}_{$slicer} = 0
        let search_done_{$half}_{$slicer} = 0
        let search_confirmed_{$half}_{$slicer} = 0
        let search_previous_{$half}_{$slicer} = estimate
        let search_current_{$half}_{$slicer} = estimate
        let level = -estimate/2
        alter v.x{$half}.x{$slicer}.vinput_p dc = $&level
        let level = estimate/2
        alter v.x{$half}.x{$slicer}.vinput_n dc = $&level
      end
    end
    let starting = 0
  end

  * next read
  if searching gt 0
    let instant = first_hold + period*cycle + search_read
  else
    let instant = first_hold + period*cycle + trim_read
  end
  delete all
  stop when time > $&instant
  if cycle eq 0
    tran 1e-12 10e-9 0 1e-12
  else
    resume
  end
  let last = length(time) - 1
  let cycle = cycle + 1

  * trim step
  if (searching eq 0)*(cycle gt trim_warm_up) gt 0
    let counted = counted + 1
    foreach half $halves
      foreach slicer low mid high error
        let own_pass = trim_pass_{$slicer}
        if own_pass eq pass
          let decision = v(x{$half}.q_{$slicer})[last] - v(x{$half}.x{$slicer}.qb)[last]
          if abs(decision) lt supply/2
            let trim_unresolved = trim_unresolved + 1
          end
          let ones_{$half}_{$slicer} = ones_{$half}_{$slicer} + (decision gt 0)
        end
      end
    end
    if counted ge decisions_per_step
      let tested = 2^bit
      foreach half $halves
        foreach slicer low mid high error
          let own_pass = trim_pass_{$slicer}
          if own_pass eq pass
            let ones = ones_{$half}_{$slicer}
            let trial = trial_{$half}_{$slicer} - tested*(ones le decisions_per_step/2)
            if bit gt 0
              let trial = trial + tested/2
            else
              let trim_{$half}_{$slicer} = -63*(trial eq 0) + (trial - 64)*(trial ne 0)
              let limit_{$half}_{$slicer} = (trial le 1) + (trial eq 127)
              let trial = 64
            end
            let trial_{$half}_{$slicer} = trial
            let ones_{$half}_{$slicer} = 0
          end
        end
      end
      let counted = 0
      let codes_changed = 1
      let steps_done = steps_done + 1
      if bit gt 0
        let bit = bit - 1
      else
        let bit = 6
        let pass = pass + 1
      end
      if steps_done ge 21
        let searching = 1
        let starting = 1
        let cycle = 0
      end
    end
  end

  * search step as in the table bench, each input chosen two cycles after the one it follows
  if searching*(starting eq 0) gt 0
    let all_confirmed = 1
    foreach half $halves
      foreach slicer low mid high error
        let reach = search_reach_{$half}_{$slicer}
        let low = search_low_{$half}_{$slicer}
        let high = search_high_{$half}_{$slicer}
        let low_seen = search_low_seen_{$half}_{$slicer}
        let high_seen = search_high_seen_{$half}_{$slicer}
        let done = search_done_{$half}_{$slicer}
        let confirmed = search_confirmed_{$half}_{$slicer}
        let held = search_current_{$half}_{$slicer}

        if search_cycle ge search_warm_up
          let input = search_previous_{$half}_{$slicer}
          let decision = v(x{$half}.q_{$slicer})[last] - v(x{$half}.x{$slicer}.qb)[last]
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
        let level = -upcoming/2
        alter v.x{$half}.x{$slicer}.vinput_p dc = $&level
        let level = upcoming/2
        alter v.x{$half}.x{$slicer}.vinput_n dc = $&level

        let search_reach_{$half}_{$slicer} = reach
        let search_low_{$half}_{$slicer} = low
        let search_high_{$half}_{$slicer} = high
        let search_low_seen_{$half}_{$slicer} = low_seen
        let search_high_seen_{$half}_{$slicer} = high_seen
        let search_done_{$half}_{$slicer} = done
        let search_confirmed_{$half}_{$slicer} = confirmed
        let search_previous_{$half}_{$slicer} = held
        let search_current_{$half}_{$slicer} = upcoming
        if confirmed lt 2
          let all_confirmed = 0
        end
      end
    end
    let search_cycle = search_cycle + 1
    if all_confirmed + (search_cycle ge search_limit) gt 0
      let finished = 1
    end
  end
end

* thresholds, brackets and trims, after a line break that the progress report leaves out
echo
let unbracketed = 0
let unfinished = 0
let limit_hits = 0
foreach half $halves
  foreach slicer low mid high error
    let value = 1e3*(search_low_{$half}_{$slicer} + search_high_{$half}_{$slicer})/2
    echo "threshold_mv_{$half}_{$slicer} = $&value"
    let value = 1e3*(search_high_{$half}_{$slicer} - search_low_{$half}_{$slicer})
    echo "bracket_mv_{$half}_{$slicer} = $&value"
    let unbracketed = unbracketed + 1 - search_low_seen_{$half}_{$slicer}*search_high_seen_{$half}_{$slicer}
    let unfinished = unfinished + (search_confirmed_{$half}_{$slicer} lt 2)
    let value = trim_{$half}_{$slicer}
    echo "trim_{$half}_{$slicer} = $&value"
    let value = code_{$half}_{$slicer}
    echo "code_{$half}_{$slicer} = $&value"
    let limit_hits = limit_hits + limit_{$half}_{$slicer}*trimming
  end
end
echo "points_unbracketed = $&unbracketed"
echo "points_unfinished = $&unfinished"
echo "limit_hits = $&limit_hits"
echo "trim_unresolved = $&trim_unresolved"
echo "unresolved_decisions = $&unresolved"
echo "reversed_decisions = $&reversals"
echo "search_cycles = $&search_cycle"
echo "cycles = $&cycle"
rusage totaltime
.endc
.end
