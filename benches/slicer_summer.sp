slicer summer end-of-integration common mode at code 0 and both full-scale codes
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param cm={vdd-0.15}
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
vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Rlow low 0 1k

* inputs at the common mode, 50 ohm a side, the full-scale slicers with their own differential sources
vinput input_source 0 {cm}
Rinputp input_source inp 50
Rinputn input_source inn 50
vplus_p plus_source_p 0 {cm}
vplus_n plus_source_n 0 {cm}
Rplus_p plus_source_p inp_plus 50
Rplus_n plus_source_n inn_plus 50
vminus_p minus_source_p 0 {cm}
vminus_n minus_source_n 0 {cm}
Rminus_p minus_source_p inp_minus 50
Rminus_n minus_source_n inn_minus 50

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

Xzero inp inn q_zero qb_zero low low low low low low low integ_zero latch_zero rstb_zero track_zero trackb_zero low ibias_int ibias_dac vdd 0 slicer
Xplus inp_plus inn_plus q_plus qb_plus high high high high high high high integ_plus latch_plus rstb_plus track_plus trackb_plus low ibias_int ibias_dac vdd 0 slicer
Xminus inp_minus inn_minus q_minus qb_minus high high high high high high low integ_minus latch_minus rstb_minus track_minus trackb_minus low ibias_int ibias_dac vdd 0 slicer
Xclocks_zero integ_zero latch_zero rstb_zero track_zero trackb_zero integ_source latch_source rstb_source track_source trackb_source clocks
Xclocks_plus integ_plus latch_plus rstb_plus track_plus trackb_plus integ_source latch_source rstb_source track_source trackb_source clocks
Xclocks_minus integ_minus latch_minus rstb_minus track_minus trackb_minus integ_source latch_source rstb_source track_source trackb_source clocks
Xload_zero q_zero qb_zero vdd load
Xload_plus q_plus qb_plus vdd load
Xload_minus q_minus qb_minus vdd load

* end of integration is the mid-point of the third integ fall, 312.5 ps
.control
setplot const
let vref = 0.786*@vdd[dc]
let common_level = @vdd[dc] - 0.15
let current = 20e-6
let nominal_error_mv = 0
let low_current = 14e-6
let high_current = 28e-6
let iteration = 0
let x0_plus = 0
let x1_plus = 0.25
let x0_minus = 0
let x1_minus = -0.25
let f0_plus = 0
let f0_minus = 0
let level = 0
let cm_zero_mv = 0
let cm_p63_mv = 0
let cm_m63_mv = 0
let cm_error_mv = 0
let calibrated_current_ua = 0
let x2_plus = 0
let x2_minus = 0
let cm_balanced_p63_mv = 0
let cm_balanced_m63_mv = 0
let balanced_input_p63_mv = 0
let balanced_input_m63_mv = 0
tran 0.5p 315p
let common_zero = (v(xzero.sum_p)+v(xzero.sum_n))/2
meas tran end_zero find common_zero at=312.5p
let nominal_error_mv = 1000*(end_zero - vref)
* the replica loop trims the tail current at code 0, done here by bisection on the bench reference
while iteration lt 9
  let current = (low_current + high_current)/2
  alter iref_int dc = $&current
  tran 0.5p 315p
  let common_zero = (v(xzero.sum_p)+v(xzero.sum_n))/2
  meas tran end_zero find common_zero at=312.5p
  if end_zero gt vref
    let low_current = current
  else
    let high_current = current
  end
  let iteration = iteration + 1
end
let common_zero = (v(xzero.sum_p)+v(xzero.sum_n))/2
let common_plus = (v(xplus.sum_p)+v(xplus.sum_n))/2
let common_minus = (v(xminus.sum_p)+v(xminus.sum_n))/2
meas tran end_zero find common_zero at=312.5p
meas tran end_plus find common_plus at=312.5p
meas tran end_minus find common_minus at=312.5p
let cm_zero_mv = 1000*(end_zero - vref)
let cm_p63_mv = 1000*(end_plus - vref)
let cm_m63_mv = 1000*(end_minus - vref)
let cm_error_mv = max(abs(cm_zero_mv), max(abs(cm_p63_mv), abs(cm_m63_mv)))
* the full-scale slicers again with the input at their threshold, found by a secant on the output difference
let difference_plus = v(xplus.sum_p)-v(xplus.sum_n)
let difference_minus = v(xminus.sum_p)-v(xminus.sum_n)
meas tran f0_plus find difference_plus at=312.5p
meas tran f0_minus find difference_minus at=312.5p
let iteration = 0
while iteration lt 3
  let level = common_level + x1_plus/2
  alter vplus_p dc = $&level
  let level = common_level - x1_plus/2
  alter vplus_n dc = $&level
  let level = common_level + x1_minus/2
  alter vminus_p dc = $&level
  let level = common_level - x1_minus/2
  alter vminus_n dc = $&level
  tran 0.5p 315p
  let difference_plus = v(xplus.sum_p)-v(xplus.sum_n)
  let difference_minus = v(xminus.sum_p)-v(xminus.sum_n)
  meas tran f1_plus find difference_plus at=312.5p
  meas tran f1_minus find difference_minus at=312.5p
  let x2_plus = x1_plus - f1_plus*(x1_plus - x0_plus)/(f1_plus - f0_plus)
  let x2_minus = x1_minus - f1_minus*(x1_minus - x0_minus)/(f1_minus - f0_minus)
  let x0_plus = x1_plus
  let x0_minus = x1_minus
  let f0_plus = f1_plus
  let f0_minus = f1_minus
  let x1_plus = x2_plus
  let x1_minus = x2_minus
  let iteration = iteration + 1
end
let common_plus = (v(xplus.sum_p)+v(xplus.sum_n))/2
let common_minus = (v(xminus.sum_p)+v(xminus.sum_n))/2
meas tran balanced_plus find common_plus at=312.5p
meas tran balanced_minus find common_minus at=312.5p
let cm_balanced_p63_mv = 1000*(balanced_plus - vref)
let cm_balanced_m63_mv = 1000*(balanced_minus - vref)
let balanced_input_p63_mv = 1000*x0_plus
let balanced_input_m63_mv = 1000*x0_minus
let calibrated_current_ua = current*1e6
echo "cm_nominal_error_mv = $&nominal_error_mv"
echo "calibrated_current_ua = $&calibrated_current_ua"
echo "cm_zero_mv = $&cm_zero_mv"
echo "cm_p63_mv = $&cm_p63_mv"
echo "cm_m63_mv = $&cm_m63_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "balanced_input_p63_mv = $&balanced_input_p63_mv"
echo "balanced_input_m63_mv = $&balanced_input_m63_mv"
echo "cm_balanced_p63_mv = $&cm_balanced_p63_mv"
echo "cm_balanced_m63_mv = $&cm_balanced_m63_mv"
.endc
.end
