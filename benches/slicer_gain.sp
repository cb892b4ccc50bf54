slicer gain from the input to the strongarm's input at threshold codes 0, +34, -34 and +50
.include $ROOT/spice/slicer.sp
.param wire_scale=1
.param rate=0
.param unit={62.5e-12*(1+rate)}
.param first=40e-12
.param edge=10e-12
.param cm={vdd-0.15}

* trained integrator bias codes of the model bench at 16 gbd, from its ci run on commit ea8908e
.param bias_code_tt=4
.param bias_code_ss=6
.param bias_code_ff=2
* and the codes that the summer bench takes at 8 gbd
.param bias_code_tt_8=6
.param bias_code_ss_8=8
.param bias_code_ff_8=3
.param bias_code=4

* input steps around each slicer's threshold, about 3.4 mv a code
.param mv_per_code=3.4e-3
.param span=40e-3
vdd vdd 0 {vdd}

* gmin stepping fails on the bias loops before source stepping succeeds, so source stepping goes
* alone
.option gminsteps=0

* bias block at bias_code, its lines wired to the four slicers as in rx_top
Iref vdd iref 20u
Vcode3 code3 0 {vdd*floor(bias_code/8)}
Vcode2 code2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
Vcode1 code1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
Vcode0 code0 0 {vdd*(bias_code-2*floor(bias_code/2))}
Vrate rate 0 {rate*vdd}
Xbias iref code3 code2 code1 code0 rate ibias_ctle ibias_int ibias_dac vref vcm vdd 0 bias

* track falls and integ rises at first, latch rises one unit later, period two units
Vinteg integ_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vlatch latch_source 0 pulse(0 {vdd} {first+unit-edge/2} {edge} {edge} {unit-edge} {2*unit})
Vrstb rstb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrack track_source 0 pulse({vdd} 0 {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})
Vtrackb trackb_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {1.5*unit-edge} {2*unit})

* one slicer at one code with swap low, driven through the ctle's load resistance, clocked through
* 50 ohm and loaded by the decoder's inverters. The input holds its lowest level over three periods
* from the operating point, then steps up span/2 at a time, each level held two periods. A step
* starts edge/2 after the latch's mid-rise, so the read of the level before is done and the next
* track window sees the new level settled.
.subckt gain_slicer mag5 mag4 mag3 mag2 mag1 mag0 sign rate ibias_int ibias_dac integ_source latch_source
+ rstb_source track_source trackb_source vdd params: centre=0
Vsource_p source_p 0 pwl(0 {cm+(centre-span)/2}
+ {first+9*unit+edge/2} {cm+(centre-span)/2} {first+9*unit+1.5*edge} {cm+(centre-span/2)/2}
+ {first+13*unit+edge/2} {cm+(centre-span/2)/2} {first+13*unit+1.5*edge} {cm+centre/2}
+ {first+17*unit+edge/2} {cm+centre/2} {first+17*unit+1.5*edge} {cm+(centre+span/2)/2}
+ {first+21*unit+edge/2} {cm+(centre+span/2)/2} {first+21*unit+1.5*edge} {cm+(centre+span)/2})
Vsource_n source_n 0 pwl(0 {cm-(centre-span)/2}
+ {first+9*unit+edge/2} {cm-(centre-span)/2} {first+9*unit+1.5*edge} {cm-(centre-span/2)/2}
+ {first+13*unit+edge/2} {cm-(centre-span/2)/2} {first+13*unit+1.5*edge} {cm-centre/2}
+ {first+17*unit+edge/2} {cm-centre/2} {first+17*unit+1.5*edge} {cm-(centre+span/2)/2}
+ {first+21*unit+edge/2} {cm-(centre+span/2)/2} {first+21*unit+1.5*edge} {cm-(centre+span)/2})
Rsource_p source_p inp {160*res_scale}
Rsource_n source_n inn {160*res_scale}
Xslicer inp inn q qb mag5 mag4 mag3 mag2 mag1 mag0 sign integ latch rstb track trackb 0 rate ibias_int ibias_dac
+ vdd 0 slicer
Rinteg integ_source integ 50
Rlatch latch_source latch 50
Rrstb rstb_source rstb 50
Rtrack track_source track 50
Rtrackb trackb_source trackb 50
Nq_n q_load q 0 0 nmos_lvt l=20n nfin=3
Nq_p q_load q vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qb_load qb 0 0 nmos_lvt l=20n nfin=3
Nqb_p qb_load qb vdd vdd pmos_lvt l=20n nfin=3
.ends gain_slicer

Xzero 0 0 0 0 0 0 vdd rate ibias_int ibias_dac integ_source latch_source rstb_source track_source trackb_source
+ vdd gain_slicer centre=0
Xplus34 vdd 0 0 0 vdd 0 vdd rate ibias_int ibias_dac integ_source latch_source rstb_source track_source
+ trackb_source vdd gain_slicer centre={34*mv_per_code}
Xminus34 vdd 0 0 0 vdd 0 0 rate ibias_int ibias_dac integ_source latch_source rstb_source track_source
+ trackb_source vdd gain_slicer centre={-34*mv_per_code}
Xplus50 vdd vdd 0 0 vdd 0 vdd rate ibias_int ibias_dac integ_source latch_source rstb_source track_source
+ trackb_source vdd gain_slicer centre={50*mv_per_code}

.control
let supply = @vdd[dc]
let unit_interval = 62.5e-12*(1 + @vrate[dc]/supply)
let stop_time = 40e-12 + 25*unit_interval + 10e-12
let step = 0.5e-12
tran $&step $&stop_time
let half = supply/2

* each level is read in its second period, at the latch's rises 5, 7, 9, 11 and 13. Every result has
* a name of its own, since a failed meas keeps the value of the one before
foreach slicer zero plus34 minus34 plus50
  let sensed = v(x{$slicer}.xslicer.sense_p) - v(x{$slicer}.xslicer.sense_n)
  let applied = v(x{$slicer}.source_p) - v(x{$slicer}.source_n)
  let level = 0
  foreach rise 5 7 9 11 13
    meas tran edge_{$slicer}_$rise when v(x{$slicer}.latch)=$&half rise=$rise
    let edge = edge_{$slicer}_$rise
    meas tran sensed_{$slicer}_$rise find sensed at=$&edge
    meas tran applied_{$slicer}_$rise find applied at=$&edge
    let value = 1000*applied_{$slicer}_$rise
    echo "input_mv_{$slicer}_$&level = $&value"
    let value = 1000*sensed_{$slicer}_$rise
    echo "sense_mv_{$slicer}_$&level = $&value"
    let level = level + 1
  end
end
.endc
.end
