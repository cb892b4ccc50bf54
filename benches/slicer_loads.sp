slicer input and clock loads from the charge drawn through each source resistor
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
Rlow low 0 1k

* mid-edge times: track falls and integ rises at 125k, latch rises at 125k+62.5, reset window 125k+94 to 125k+125
vinteg integ_source 0 pulse(0 {vdd} 120p 10p 10p 52.5p 125p)
vlatch latch_source 0 pulse(0 {vdd} 57.5p 10p 10p 52.5p 125p)
vrstb rstb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
vtrack track_source 0 pulse({vdd} 0 120p 10p 10p 84p 125p)
vtrackb trackb_source 0 pulse(0 {vdd} 120p 10p 10p 84p 125p)
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50

* a 10 mv step on inp at 95 ps while the sample-and-hold tracks
vinput_p input_source_p 0 pwl(0 {cm} 95p {cm} 100p {cm+0.01})
vinput_n input_source_n 0 {cm}
Rinput_p input_source_p inp 50
Rinput_n input_source_n inn 50

Xslicer inp inn q qb low low low low low low low integ latch rstb track trackb low ibias_int ibias_dac vdd 0 slicer
Nq_n qload q 0 0 nmos_lvt l=20n nfin=3
Nq_p qload q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qbload qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qbload qb vdd vdd pmos_lvt l=20n nfin=3

.tran 0.5p 260p
.control
run
let supply = @vdd[dc]
let input_current = (v(input_source_p) - v(inp))/50
let integ_current = (v(integ_source) - v(integ))/50
let latch_current = (v(latch_source) - v(latch))/50
let rstb_current = (v(rstb_source) - v(rstb))/50
let track_current = (v(track_source) - v(track))/50
let trackb_current = (v(trackb_source) - v(trackb))/50
meas tran input_charge integ input_current from=95p to=120p
meas tran integ_charge integ integ_current from=120p to=160p
meas tran latch_charge integ latch_current from=182.5p to=222.5p
meas tran rstb_charge integ rstb_current from=245p to=285p
meas tran track_charge integ track_current from=214p to=244p
meas tran trackb_charge integ trackb_current from=120p to=160p
let input_cap_ff = 1e15*input_charge/0.01
let integ_cap_ff = 1e15*integ_charge/supply
let latch_cap_ff = 1e15*latch_charge/supply
let rstb_cap_ff = 1e15*rstb_charge/supply
let track_cap_ff = 1e15*track_charge/supply
let trackb_cap_ff = 1e15*trackb_charge/supply
echo "input_cap_ff = $&input_cap_ff"
echo "integ_cap_ff = $&integ_cap_ff"
echo "latch_cap_ff = $&latch_cap_ff"
echo "rstb_cap_ff = $&rstb_cap_ff"
echo "track_cap_ff = $&track_cap_ff"
echo "trackb_cap_ff = $&trackb_cap_ff"
.endc
.end
