slicer threshold history, the threshold at codes 0 and +-41 after a full-scale symbol of either sign
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param bias_code=8
.param rate=0
.param unit={62.5e-12*(1+rate)}
.param first=40e-12
.param edge=10e-12
.param cm={vdd-0.15}
vdd vdd 0 {vdd}

* ctle output common mode, code 0 behind rx_term with the far end idle at 0.45 v
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p
Vfar_p far_p 0 0.45
Vfar_n far_n 0 0.45
Rfar_p far_p padp 50
Rfar_n far_n padn 50
Xterm padp padn ctle_inp ctle_inn 0 vcm vdd 0 rx_term
Xctle ctle_inp ctle_inn ctle_p ctle_n 0 0 0 ibias_ctle vdd 0 ctle

* clocks as in the table bench
Vinteg integ_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vlatch latch_source 0 pulse(0 {vdd} {first+unit-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vrstb rstb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrack track_source 0 pulse({vdd} 0 {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrackb trackb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vrate rate_port 0 {rate*vdd}

* one slicer as in the table bench, with its own stiff bias lines at bias_code and the code bits on the rails
.subckt point q qb mag5 mag4 mag3 mag2 mag1 mag0 sign rate integ_source latch_source rstb_source track_source trackb_source vdd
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
Iint vdd ibias_int {20u*(6+bias_code)/18}
Nint_diode ibias_int ibias_int 0 0 nmos_lvt l=20n nfin=1
Cint ibias_int 0 1n
Idac vdd ibias_dac {20u*(6+bias_code)/18}
Ndac_diode ibias_dac ibias_dac 0 0 nmos_lvt l=20n nfin=1
Cdac ibias_dac 0 1n
Nq_n q_load q 0 0 nmos_lvt l=20n nfin=3
Nq_p q_load q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qb_load qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qb_load qb vdd vdd pmos_lvt l=20n nfin=3
.ends point

* codes 0 and +-41, each with the symbol before at the test input itself, at +max and at -max
Xc0_same q_c0_same qb_c0_same 0 0 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xc0_plus q_c0_plus qb_c0_plus 0 0 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xc0_minus q_c0_minus qb_c0_minus 0 0 0 0 0 0 vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xc41_same q_c41_same qb_c41_same vdd 0 vdd 0 0 vdd vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xc41_plus q_c41_plus qb_c41_plus vdd 0 vdd 0 0 vdd vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xc41_minus q_c41_minus qb_c41_minus vdd 0 vdd 0 0 vdd vdd rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xm41_same q_m41_same qb_m41_same vdd 0 vdd 0 0 vdd 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xm41_plus q_m41_plus qb_m41_plus vdd 0 vdd 0 0 vdd 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd point
Xm41_minus q_m41_minus qb_m41_minus vdd 0 vdd 0 0 vdd 0 rate_port integ_source latch_source rstb_source track_source trackb_source vdd point

* Odd cycles hold the test input and even cycles the symbol before it, so one step of each search takes
* two cycles. The run stops 10 ps after each track edge, while every sample-hold holds. At the stop in an
* even cycle the decision of the test cycle before is read and the next test input is set, and at the
* stop in an odd cycle the symbol before is set. Each search is a successive approximation from an
* estimate, and the threshold is the middle of the narrowest pair of opposite decisions. The threshold is
* also referred to the held input, from the difference between the held and the driven input of the last
* test cycle, so the sample-hold's own settling after the full-scale symbol is taken out.
.option rshunt=1e9 gminsteps=0 noopiter

.control
set points = ( c0_same c0_plus c0_minus c41_same c41_plus c41_minus m41_same m41_plus m41_minus )
let supply = @vdd[dc]
let rate_mode = @vrate[dc]/supply
let unit_interval = 62.5e-12*(1 + rate_mode)
let first_hold = 40e-12
let read_delay = 10e-12
let full_scale = 0.22
let lsb_estimate = 3.4e-3
let first_step = 32e-3
let steps = 14
let warm_up = 4
let cycle_limit = warm_up + 2*steps + 1
let stop_time = first_hold + 2*unit_interval*(cycle_limit + 1)

save ctle_p ctle_n
foreach point $points
  save q_{$point} qb_{$point} x{$point}.inp x{$point}.inn x{$point}.xslicer.held_p x{$point}.xslicer.held_n
end

stop when time > 1e-12
tran 1e-12 $&stop_time 0 1e-12
let last = length(time) - 1
let common = (ctle_p[last] + ctle_n[last])/2
foreach point $points
  let search_test_{$point} = 0
  let search_step_{$point} = first_step
  let search_low_{$point} = -1
  let search_high_{$point} = 1
  let search_error_{$point} = 0
  let search_reversed_{$point} = 0
  let search_before_{$point} = 0
end
let search_before_c0_plus = 1
let search_before_c0_minus = -1
let search_before_c41_plus = 1
let search_before_c41_minus = -1
let search_before_m41_plus = 1
let search_before_m41_minus = -1
let search_test_c41_same = 41*lsb_estimate
let search_test_c41_plus = 41*lsb_estimate
let search_test_c41_minus = 41*lsb_estimate
let search_test_m41_same = -41*lsb_estimate
let search_test_m41_plus = -41*lsb_estimate
let search_test_m41_minus = -41*lsb_estimate
foreach point $points
  let level = common + search_test_{$point}/2
  alter v.x{$point}.vsource_p dc = $&level
  let level = common - search_test_{$point}/2
  alter v.x{$point}.vsource_n dc = $&level
end

let cycle = 0
while cycle lt cycle_limit
  let instant = first_hold + 2*unit_interval*cycle + read_delay
  delete all
  stop when time > $&instant
  resume
  let last = length(time) - 1
  let odd = cycle - 2*floor(cycle/2)
  foreach point $points
    let test = search_test_{$point}
    if odd gt 0
      * the test input is held, record its sample-hold error and set the symbol before the next test
      let held = v(x{$point}.xslicer.held_p) - v(x{$point}.xslicer.held_n)
      let search_error_{$point} = held[last] - test
      let kind = search_before_{$point}
      let before = (1 - abs(kind))*test + kind*full_scale
      let level = common + before/2
      alter v.x{$point}.vsource_p dc = $&level
      let level = common - before/2
      alter v.x{$point}.vsource_n dc = $&level
    else
      if cycle gt warm_up
        let decision = q_{$point}[last] - qb_{$point}[last]
        let step = search_step_{$point}
        let low = search_low_{$point}
        let high = search_high_{$point}
        let reversed = search_reversed_{$point}
        if decision gt 0
          if test le low
            let reversed = reversed + 1
          end
          if test lt high
            let high = test
          end
          let test = test - step
        else
          if test ge high
            let reversed = reversed + 1
          end
          if test gt low
            let low = test
          end
          let test = test + step
        end
        let search_low_{$point} = low
        let search_high_{$point} = high
        let search_reversed_{$point} = reversed
        let search_step_{$point} = step/2
        let search_test_{$point} = test
      end
      let level = common + test/2
      alter v.x{$point}.vsource_p dc = $&level
      let level = common - test/2
      alter v.x{$point}.vsource_n dc = $&level
    end
  end
  let cycle = cycle + 1
end

foreach point $points
  let threshold = 1e3*(search_low_{$point} + search_high_{$point})/2
  let bracket = 1e3*(search_high_{$point} - search_low_{$point})
  let held = threshold + 1e3*search_error_{$point}
  let reversed = search_reversed_{$point}
  let threshold_{$point} = threshold
  let held_{$point} = held
  echo "threshold_mv_$point = $&threshold"
  echo "held_threshold_mv_$point = $&held"
  echo "bracket_mv_$point = $&bracket"
  echo "reversed_$point = $&reversed"
end
let shift_c0 = threshold_c0_plus - threshold_c0_minus
let shift_c41 = threshold_c41_plus - threshold_c41_minus
let shift_m41 = threshold_m41_plus - threshold_m41_minus
let held_shift_c0 = held_c0_plus - held_c0_minus
let held_shift_c41 = held_c41_plus - held_c41_minus
let held_shift_m41 = held_m41_plus - held_m41_minus
let common_mv = 1e3*common
echo "input_cm_mv = $&common_mv"
echo "history_shift_mv_c0 = $&shift_c0"
echo "history_shift_mv_c41 = $&shift_c41"
echo "history_shift_mv_m41 = $&shift_m41"
echo "held_history_shift_mv_c0 = $&held_shift_c0"
echo "held_history_shift_mv_c41 = $&held_shift_c41"
echo "held_history_shift_mv_m41 = $&held_shift_m41"
rusage totaltime
.endc
.end
