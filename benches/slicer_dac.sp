slicer code-to-threshold table by bisection on a dc differential input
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

* one slicer a code, each driven by its own dc differential source through 50 ohm a side
vdrive_p_p0 drive_p_p0 0 {cm}
vdrive_n_p0 drive_n_p0 0 {cm}
Rdrive_p_p0 drive_p_p0 inp_p0 50
Rdrive_n_p0 drive_n_p0 inn_p0 50
Xp0 inp_p0 inn_p0 q_p0 qb_p0 low low low low low low low integ_p0 latch_p0 rstb_p0 track_p0 trackb_p0 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p0 integ_p0 latch_p0 rstb_p0 track_p0 trackb_p0 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p0 q_p0 qb_p0 vdd load
vdrive_p_p8 drive_p_p8 0 {cm}
vdrive_n_p8 drive_n_p8 0 {cm}
Rdrive_p_p8 drive_p_p8 inp_p8 50
Rdrive_n_p8 drive_n_p8 inn_p8 50
Xp8 inp_p8 inn_p8 q_p8 qb_p8 low low high low low low high integ_p8 latch_p8 rstb_p8 track_p8 trackb_p8 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p8 integ_p8 latch_p8 rstb_p8 track_p8 trackb_p8 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p8 q_p8 qb_p8 vdd load
vdrive_p_m8 drive_p_m8 0 {cm}
vdrive_n_m8 drive_n_m8 0 {cm}
Rdrive_p_m8 drive_p_m8 inp_m8 50
Rdrive_n_m8 drive_n_m8 inn_m8 50
Xm8 inp_m8 inn_m8 q_m8 qb_m8 low low high low low low low integ_m8 latch_m8 rstb_m8 track_m8 trackb_m8 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m8 integ_m8 latch_m8 rstb_m8 track_m8 trackb_m8 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m8 q_m8 qb_m8 vdd load
vdrive_p_p16 drive_p_p16 0 {cm}
vdrive_n_p16 drive_n_p16 0 {cm}
Rdrive_p_p16 drive_p_p16 inp_p16 50
Rdrive_n_p16 drive_n_p16 inn_p16 50
Xp16 inp_p16 inn_p16 q_p16 qb_p16 low high low low low low high integ_p16 latch_p16 rstb_p16 track_p16 trackb_p16 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p16 integ_p16 latch_p16 rstb_p16 track_p16 trackb_p16 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p16 q_p16 qb_p16 vdd load
vdrive_p_m16 drive_p_m16 0 {cm}
vdrive_n_m16 drive_n_m16 0 {cm}
Rdrive_p_m16 drive_p_m16 inp_m16 50
Rdrive_n_m16 drive_n_m16 inn_m16 50
Xm16 inp_m16 inn_m16 q_m16 qb_m16 low high low low low low low integ_m16 latch_m16 rstb_m16 track_m16 trackb_m16 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m16 integ_m16 latch_m16 rstb_m16 track_m16 trackb_m16 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m16 q_m16 qb_m16 vdd load
vdrive_p_p24 drive_p_p24 0 {cm}
vdrive_n_p24 drive_n_p24 0 {cm}
Rdrive_p_p24 drive_p_p24 inp_p24 50
Rdrive_n_p24 drive_n_p24 inn_p24 50
Xp24 inp_p24 inn_p24 q_p24 qb_p24 low high high low low low high integ_p24 latch_p24 rstb_p24 track_p24 trackb_p24 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p24 integ_p24 latch_p24 rstb_p24 track_p24 trackb_p24 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p24 q_p24 qb_p24 vdd load
vdrive_p_m24 drive_p_m24 0 {cm}
vdrive_n_m24 drive_n_m24 0 {cm}
Rdrive_p_m24 drive_p_m24 inp_m24 50
Rdrive_n_m24 drive_n_m24 inn_m24 50
Xm24 inp_m24 inn_m24 q_m24 qb_m24 low high high low low low low integ_m24 latch_m24 rstb_m24 track_m24 trackb_m24 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m24 integ_m24 latch_m24 rstb_m24 track_m24 trackb_m24 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m24 q_m24 qb_m24 vdd load
vdrive_p_p32 drive_p_p32 0 {cm}
vdrive_n_p32 drive_n_p32 0 {cm}
Rdrive_p_p32 drive_p_p32 inp_p32 50
Rdrive_n_p32 drive_n_p32 inn_p32 50
Xp32 inp_p32 inn_p32 q_p32 qb_p32 high low low low low low high integ_p32 latch_p32 rstb_p32 track_p32 trackb_p32 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p32 integ_p32 latch_p32 rstb_p32 track_p32 trackb_p32 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p32 q_p32 qb_p32 vdd load
vdrive_p_m32 drive_p_m32 0 {cm}
vdrive_n_m32 drive_n_m32 0 {cm}
Rdrive_p_m32 drive_p_m32 inp_m32 50
Rdrive_n_m32 drive_n_m32 inn_m32 50
Xm32 inp_m32 inn_m32 q_m32 qb_m32 high low low low low low low integ_m32 latch_m32 rstb_m32 track_m32 trackb_m32 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m32 integ_m32 latch_m32 rstb_m32 track_m32 trackb_m32 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m32 q_m32 qb_m32 vdd load
vdrive_p_p40 drive_p_p40 0 {cm}
vdrive_n_p40 drive_n_p40 0 {cm}
Rdrive_p_p40 drive_p_p40 inp_p40 50
Rdrive_n_p40 drive_n_p40 inn_p40 50
Xp40 inp_p40 inn_p40 q_p40 qb_p40 high low high low low low high integ_p40 latch_p40 rstb_p40 track_p40 trackb_p40 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p40 integ_p40 latch_p40 rstb_p40 track_p40 trackb_p40 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p40 q_p40 qb_p40 vdd load
vdrive_p_m40 drive_p_m40 0 {cm}
vdrive_n_m40 drive_n_m40 0 {cm}
Rdrive_p_m40 drive_p_m40 inp_m40 50
Rdrive_n_m40 drive_n_m40 inn_m40 50
Xm40 inp_m40 inn_m40 q_m40 qb_m40 high low high low low low low integ_m40 latch_m40 rstb_m40 track_m40 trackb_m40 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m40 integ_m40 latch_m40 rstb_m40 track_m40 trackb_m40 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m40 q_m40 qb_m40 vdd load
vdrive_p_p48 drive_p_p48 0 {cm}
vdrive_n_p48 drive_n_p48 0 {cm}
Rdrive_p_p48 drive_p_p48 inp_p48 50
Rdrive_n_p48 drive_n_p48 inn_p48 50
Xp48 inp_p48 inn_p48 q_p48 qb_p48 high high low low low low high integ_p48 latch_p48 rstb_p48 track_p48 trackb_p48 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p48 integ_p48 latch_p48 rstb_p48 track_p48 trackb_p48 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p48 q_p48 qb_p48 vdd load
vdrive_p_m48 drive_p_m48 0 {cm}
vdrive_n_m48 drive_n_m48 0 {cm}
Rdrive_p_m48 drive_p_m48 inp_m48 50
Rdrive_n_m48 drive_n_m48 inn_m48 50
Xm48 inp_m48 inn_m48 q_m48 qb_m48 high high low low low low low integ_m48 latch_m48 rstb_m48 track_m48 trackb_m48 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m48 integ_m48 latch_m48 rstb_m48 track_m48 trackb_m48 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m48 q_m48 qb_m48 vdd load
vdrive_p_p56 drive_p_p56 0 {cm}
vdrive_n_p56 drive_n_p56 0 {cm}
Rdrive_p_p56 drive_p_p56 inp_p56 50
Rdrive_n_p56 drive_n_p56 inn_p56 50
Xp56 inp_p56 inn_p56 q_p56 qb_p56 high high high low low low high integ_p56 latch_p56 rstb_p56 track_p56 trackb_p56 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p56 integ_p56 latch_p56 rstb_p56 track_p56 trackb_p56 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p56 q_p56 qb_p56 vdd load
vdrive_p_m56 drive_p_m56 0 {cm}
vdrive_n_m56 drive_n_m56 0 {cm}
Rdrive_p_m56 drive_p_m56 inp_m56 50
Rdrive_n_m56 drive_n_m56 inn_m56 50
Xm56 inp_m56 inn_m56 q_m56 qb_m56 high high high low low low low integ_m56 latch_m56 rstb_m56 track_m56 trackb_m56 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m56 integ_m56 latch_m56 rstb_m56 track_m56 trackb_m56 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m56 q_m56 qb_m56 vdd load
vdrive_p_p63 drive_p_p63 0 {cm}
vdrive_n_p63 drive_n_p63 0 {cm}
Rdrive_p_p63 drive_p_p63 inp_p63 50
Rdrive_n_p63 drive_n_p63 inn_p63 50
Xp63 inp_p63 inn_p63 q_p63 qb_p63 high high high high high high high integ_p63 latch_p63 rstb_p63 track_p63 trackb_p63 low ibias_int ibias_dac vdd 0 slicer
Xclocks_p63 integ_p63 latch_p63 rstb_p63 track_p63 trackb_p63 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_p63 q_p63 qb_p63 vdd load
vdrive_p_m63 drive_p_m63 0 {cm}
vdrive_n_m63 drive_n_m63 0 {cm}
Rdrive_p_m63 drive_p_m63 inp_m63 50
Rdrive_n_m63 drive_n_m63 inn_m63 50
Xm63 inp_m63 inn_m63 q_m63 qb_m63 high high high high high high low integ_m63 latch_m63 rstb_m63 track_m63 trackb_m63 low ibias_int ibias_dac vdd 0 slicer
Xclocks_m63 integ_m63 latch_m63 rstb_m63 track_m63 trackb_m63 integ_source latch_source rstb_source track_source trackb_source clocks
Xload_m63 q_m63 qb_m63 vdd load

* the secant search zeroes the integrator difference 7.5 ps after the first latch rise, where the latch decides, then four bisection steps on the decision within 3 mV of it
.control
setplot const
let common = @vdd[dc] - 0.15
let half = @vdd[dc]/2
let iteration = 0
let consistent = 1
let x0_p0 = 0.0000
let x1_p0 = 0.0200
let f0_p0 = 0
let f1_p0 = 0
let x0_p8 = 0.0272
let x1_p8 = 0.0472
let f0_p8 = 0
let f1_p8 = 0
let x0_m8 = -0.0272
let x1_m8 = -0.0072
let f0_m8 = 0
let f1_m8 = 0
let x0_p16 = 0.0544
let x1_p16 = 0.0744
let f0_p16 = 0
let f1_p16 = 0
let x0_m16 = -0.0544
let x1_m16 = -0.0344
let f0_m16 = 0
let f1_m16 = 0
let x0_p24 = 0.0816
let x1_p24 = 0.1016
let f0_p24 = 0
let f1_p24 = 0
let x0_m24 = -0.0816
let x1_m24 = -0.0616
let f0_m24 = 0
let f1_m24 = 0
let x0_p32 = 0.1088
let x1_p32 = 0.1288
let f0_p32 = 0
let f1_p32 = 0
let x0_m32 = -0.1088
let x1_m32 = -0.0888
let f0_m32 = 0
let f1_m32 = 0
let x0_p40 = 0.1360
let x1_p40 = 0.1560
let f0_p40 = 0
let f1_p40 = 0
let x0_m40 = -0.1360
let x1_m40 = -0.1160
let f0_m40 = 0
let f1_m40 = 0
let x0_p48 = 0.1632
let x1_p48 = 0.1832
let f0_p48 = 0
let f1_p48 = 0
let x0_m48 = -0.1632
let x1_m48 = -0.1432
let f0_m48 = 0
let f1_m48 = 0
let x0_p56 = 0.1904
let x1_p56 = 0.2104
let f0_p56 = 0
let f1_p56 = 0
let x0_m56 = -0.1904
let x1_m56 = -0.1704
let f0_m56 = 0
let f1_m56 = 0
let x0_p63 = 0.2142
let x1_p63 = 0.2342
let f0_p63 = 0
let f1_p63 = 0
let x0_m63 = -0.2142
let x1_m63 = -0.1942
let f0_m63 = 0
let f1_m63 = 0
while iteration lt 4
  if iteration eq 0
  let level = common + (x0_p0)/2
  alter vdrive_p_p0 dc = $&level
  let level = common - (x0_p0)/2
  alter vdrive_n_p0 dc = $&level
  let level = common + (x0_p8)/2
  alter vdrive_p_p8 dc = $&level
  let level = common - (x0_p8)/2
  alter vdrive_n_p8 dc = $&level
  let level = common + (x0_m8)/2
  alter vdrive_p_m8 dc = $&level
  let level = common - (x0_m8)/2
  alter vdrive_n_m8 dc = $&level
  let level = common + (x0_p16)/2
  alter vdrive_p_p16 dc = $&level
  let level = common - (x0_p16)/2
  alter vdrive_n_p16 dc = $&level
  let level = common + (x0_m16)/2
  alter vdrive_p_m16 dc = $&level
  let level = common - (x0_m16)/2
  alter vdrive_n_m16 dc = $&level
  let level = common + (x0_p24)/2
  alter vdrive_p_p24 dc = $&level
  let level = common - (x0_p24)/2
  alter vdrive_n_p24 dc = $&level
  let level = common + (x0_m24)/2
  alter vdrive_p_m24 dc = $&level
  let level = common - (x0_m24)/2
  alter vdrive_n_m24 dc = $&level
  let level = common + (x0_p32)/2
  alter vdrive_p_p32 dc = $&level
  let level = common - (x0_p32)/2
  alter vdrive_n_p32 dc = $&level
  let level = common + (x0_m32)/2
  alter vdrive_p_m32 dc = $&level
  let level = common - (x0_m32)/2
  alter vdrive_n_m32 dc = $&level
  let level = common + (x0_p40)/2
  alter vdrive_p_p40 dc = $&level
  let level = common - (x0_p40)/2
  alter vdrive_n_p40 dc = $&level
  let level = common + (x0_m40)/2
  alter vdrive_p_m40 dc = $&level
  let level = common - (x0_m40)/2
  alter vdrive_n_m40 dc = $&level
  let level = common + (x0_p48)/2
  alter vdrive_p_p48 dc = $&level
  let level = common - (x0_p48)/2
  alter vdrive_n_p48 dc = $&level
  let level = common + (x0_m48)/2
  alter vdrive_p_m48 dc = $&level
  let level = common - (x0_m48)/2
  alter vdrive_n_m48 dc = $&level
  let level = common + (x0_p56)/2
  alter vdrive_p_p56 dc = $&level
  let level = common - (x0_p56)/2
  alter vdrive_n_p56 dc = $&level
  let level = common + (x0_m56)/2
  alter vdrive_p_m56 dc = $&level
  let level = common - (x0_m56)/2
  alter vdrive_n_m56 dc = $&level
  let level = common + (x0_p63)/2
  alter vdrive_p_p63 dc = $&level
  let level = common - (x0_p63)/2
  alter vdrive_n_p63 dc = $&level
  let level = common + (x0_m63)/2
  alter vdrive_p_m63 dc = $&level
  let level = common - (x0_m63)/2
  alter vdrive_n_m63 dc = $&level
  else
  let level = common + (x1_p0)/2
  alter vdrive_p_p0 dc = $&level
  let level = common - (x1_p0)/2
  alter vdrive_n_p0 dc = $&level
  let level = common + (x1_p8)/2
  alter vdrive_p_p8 dc = $&level
  let level = common - (x1_p8)/2
  alter vdrive_n_p8 dc = $&level
  let level = common + (x1_m8)/2
  alter vdrive_p_m8 dc = $&level
  let level = common - (x1_m8)/2
  alter vdrive_n_m8 dc = $&level
  let level = common + (x1_p16)/2
  alter vdrive_p_p16 dc = $&level
  let level = common - (x1_p16)/2
  alter vdrive_n_p16 dc = $&level
  let level = common + (x1_m16)/2
  alter vdrive_p_m16 dc = $&level
  let level = common - (x1_m16)/2
  alter vdrive_n_m16 dc = $&level
  let level = common + (x1_p24)/2
  alter vdrive_p_p24 dc = $&level
  let level = common - (x1_p24)/2
  alter vdrive_n_p24 dc = $&level
  let level = common + (x1_m24)/2
  alter vdrive_p_m24 dc = $&level
  let level = common - (x1_m24)/2
  alter vdrive_n_m24 dc = $&level
  let level = common + (x1_p32)/2
  alter vdrive_p_p32 dc = $&level
  let level = common - (x1_p32)/2
  alter vdrive_n_p32 dc = $&level
  let level = common + (x1_m32)/2
  alter vdrive_p_m32 dc = $&level
  let level = common - (x1_m32)/2
  alter vdrive_n_m32 dc = $&level
  let level = common + (x1_p40)/2
  alter vdrive_p_p40 dc = $&level
  let level = common - (x1_p40)/2
  alter vdrive_n_p40 dc = $&level
  let level = common + (x1_m40)/2
  alter vdrive_p_m40 dc = $&level
  let level = common - (x1_m40)/2
  alter vdrive_n_m40 dc = $&level
  let level = common + (x1_p48)/2
  alter vdrive_p_p48 dc = $&level
  let level = common - (x1_p48)/2
  alter vdrive_n_p48 dc = $&level
  let level = common + (x1_m48)/2
  alter vdrive_p_m48 dc = $&level
  let level = common - (x1_m48)/2
  alter vdrive_n_m48 dc = $&level
  let level = common + (x1_p56)/2
  alter vdrive_p_p56 dc = $&level
  let level = common - (x1_p56)/2
  alter vdrive_n_p56 dc = $&level
  let level = common + (x1_m56)/2
  alter vdrive_p_m56 dc = $&level
  let level = common - (x1_m56)/2
  alter vdrive_n_m56 dc = $&level
  let level = common + (x1_p63)/2
  alter vdrive_p_p63 dc = $&level
  let level = common - (x1_p63)/2
  alter vdrive_n_p63 dc = $&level
  let level = common + (x1_m63)/2
  alter vdrive_p_m63 dc = $&level
  let level = common - (x1_m63)/2
  alter vdrive_n_m63 dc = $&level
  end
  tran 1p 197p
  let difference_p0 = v(xp0.sum_p) - v(xp0.sum_n)
  meas tran f_p0 find difference_p0 at=195p
  if iteration eq 0
    let f0_p0 = f_p0
  else
    let f1_p0 = f_p0
    let x2_p0 = x1_p0 - f1_p0*(x1_p0 - x0_p0)/(f1_p0 - f0_p0)
    let x0_p0 = x1_p0
    let f0_p0 = f1_p0
    let x1_p0 = x2_p0
  end
  let difference_p8 = v(xp8.sum_p) - v(xp8.sum_n)
  meas tran f_p8 find difference_p8 at=195p
  if iteration eq 0
    let f0_p8 = f_p8
  else
    let f1_p8 = f_p8
    let x2_p8 = x1_p8 - f1_p8*(x1_p8 - x0_p8)/(f1_p8 - f0_p8)
    let x0_p8 = x1_p8
    let f0_p8 = f1_p8
    let x1_p8 = x2_p8
  end
  let difference_m8 = v(xm8.sum_p) - v(xm8.sum_n)
  meas tran f_m8 find difference_m8 at=195p
  if iteration eq 0
    let f0_m8 = f_m8
  else
    let f1_m8 = f_m8
    let x2_m8 = x1_m8 - f1_m8*(x1_m8 - x0_m8)/(f1_m8 - f0_m8)
    let x0_m8 = x1_m8
    let f0_m8 = f1_m8
    let x1_m8 = x2_m8
  end
  let difference_p16 = v(xp16.sum_p) - v(xp16.sum_n)
  meas tran f_p16 find difference_p16 at=195p
  if iteration eq 0
    let f0_p16 = f_p16
  else
    let f1_p16 = f_p16
    let x2_p16 = x1_p16 - f1_p16*(x1_p16 - x0_p16)/(f1_p16 - f0_p16)
    let x0_p16 = x1_p16
    let f0_p16 = f1_p16
    let x1_p16 = x2_p16
  end
  let difference_m16 = v(xm16.sum_p) - v(xm16.sum_n)
  meas tran f_m16 find difference_m16 at=195p
  if iteration eq 0
    let f0_m16 = f_m16
  else
    let f1_m16 = f_m16
    let x2_m16 = x1_m16 - f1_m16*(x1_m16 - x0_m16)/(f1_m16 - f0_m16)
    let x0_m16 = x1_m16
    let f0_m16 = f1_m16
    let x1_m16 = x2_m16
  end
  let difference_p24 = v(xp24.sum_p) - v(xp24.sum_n)
  meas tran f_p24 find difference_p24 at=195p
  if iteration eq 0
    let f0_p24 = f_p24
  else
    let f1_p24 = f_p24
    let x2_p24 = x1_p24 - f1_p24*(x1_p24 - x0_p24)/(f1_p24 - f0_p24)
    let x0_p24 = x1_p24
    let f0_p24 = f1_p24
    let x1_p24 = x2_p24
  end
  let difference_m24 = v(xm24.sum_p) - v(xm24.sum_n)
  meas tran f_m24 find difference_m24 at=195p
  if iteration eq 0
    let f0_m24 = f_m24
  else
    let f1_m24 = f_m24
    let x2_m24 = x1_m24 - f1_m24*(x1_m24 - x0_m24)/(f1_m24 - f0_m24)
    let x0_m24 = x1_m24
    let f0_m24 = f1_m24
    let x1_m24 = x2_m24
  end
  let difference_p32 = v(xp32.sum_p) - v(xp32.sum_n)
  meas tran f_p32 find difference_p32 at=195p
  if iteration eq 0
    let f0_p32 = f_p32
  else
    let f1_p32 = f_p32
    let x2_p32 = x1_p32 - f1_p32*(x1_p32 - x0_p32)/(f1_p32 - f0_p32)
    let x0_p32 = x1_p32
    let f0_p32 = f1_p32
    let x1_p32 = x2_p32
  end
  let difference_m32 = v(xm32.sum_p) - v(xm32.sum_n)
  meas tran f_m32 find difference_m32 at=195p
  if iteration eq 0
    let f0_m32 = f_m32
  else
    let f1_m32 = f_m32
    let x2_m32 = x1_m32 - f1_m32*(x1_m32 - x0_m32)/(f1_m32 - f0_m32)
    let x0_m32 = x1_m32
    let f0_m32 = f1_m32
    let x1_m32 = x2_m32
  end
  let difference_p40 = v(xp40.sum_p) - v(xp40.sum_n)
  meas tran f_p40 find difference_p40 at=195p
  if iteration eq 0
    let f0_p40 = f_p40
  else
    let f1_p40 = f_p40
    let x2_p40 = x1_p40 - f1_p40*(x1_p40 - x0_p40)/(f1_p40 - f0_p40)
    let x0_p40 = x1_p40
    let f0_p40 = f1_p40
    let x1_p40 = x2_p40
  end
  let difference_m40 = v(xm40.sum_p) - v(xm40.sum_n)
  meas tran f_m40 find difference_m40 at=195p
  if iteration eq 0
    let f0_m40 = f_m40
  else
    let f1_m40 = f_m40
    let x2_m40 = x1_m40 - f1_m40*(x1_m40 - x0_m40)/(f1_m40 - f0_m40)
    let x0_m40 = x1_m40
    let f0_m40 = f1_m40
    let x1_m40 = x2_m40
  end
  let difference_p48 = v(xp48.sum_p) - v(xp48.sum_n)
  meas tran f_p48 find difference_p48 at=195p
  if iteration eq 0
    let f0_p48 = f_p48
  else
    let f1_p48 = f_p48
    let x2_p48 = x1_p48 - f1_p48*(x1_p48 - x0_p48)/(f1_p48 - f0_p48)
    let x0_p48 = x1_p48
    let f0_p48 = f1_p48
    let x1_p48 = x2_p48
  end
  let difference_m48 = v(xm48.sum_p) - v(xm48.sum_n)
  meas tran f_m48 find difference_m48 at=195p
  if iteration eq 0
    let f0_m48 = f_m48
  else
    let f1_m48 = f_m48
    let x2_m48 = x1_m48 - f1_m48*(x1_m48 - x0_m48)/(f1_m48 - f0_m48)
    let x0_m48 = x1_m48
    let f0_m48 = f1_m48
    let x1_m48 = x2_m48
  end
  let difference_p56 = v(xp56.sum_p) - v(xp56.sum_n)
  meas tran f_p56 find difference_p56 at=195p
  if iteration eq 0
    let f0_p56 = f_p56
  else
    let f1_p56 = f_p56
    let x2_p56 = x1_p56 - f1_p56*(x1_p56 - x0_p56)/(f1_p56 - f0_p56)
    let x0_p56 = x1_p56
    let f0_p56 = f1_p56
    let x1_p56 = x2_p56
  end
  let difference_m56 = v(xm56.sum_p) - v(xm56.sum_n)
  meas tran f_m56 find difference_m56 at=195p
  if iteration eq 0
    let f0_m56 = f_m56
  else
    let f1_m56 = f_m56
    let x2_m56 = x1_m56 - f1_m56*(x1_m56 - x0_m56)/(f1_m56 - f0_m56)
    let x0_m56 = x1_m56
    let f0_m56 = f1_m56
    let x1_m56 = x2_m56
  end
  let difference_p63 = v(xp63.sum_p) - v(xp63.sum_n)
  meas tran f_p63 find difference_p63 at=195p
  if iteration eq 0
    let f0_p63 = f_p63
  else
    let f1_p63 = f_p63
    let x2_p63 = x1_p63 - f1_p63*(x1_p63 - x0_p63)/(f1_p63 - f0_p63)
    let x0_p63 = x1_p63
    let f0_p63 = f1_p63
    let x1_p63 = x2_p63
  end
  let difference_m63 = v(xm63.sum_p) - v(xm63.sum_n)
  meas tran f_m63 find difference_m63 at=195p
  if iteration eq 0
    let f0_m63 = f_m63
  else
    let f1_m63 = f_m63
    let x2_m63 = x1_m63 - f1_m63*(x1_m63 - x0_m63)/(f1_m63 - f0_m63)
    let x0_m63 = x1_m63
    let f0_m63 = f1_m63
    let x1_m63 = x2_m63
  end
  let iteration = iteration + 1
end
setplot const
let low_p0 = x1_p0 - 0.003
let high_p0 = x1_p0 + 0.003
let start_low_p0 = low_p0
let start_high_p0 = high_p0
let low_p8 = x1_p8 - 0.003
let high_p8 = x1_p8 + 0.003
let start_low_p8 = low_p8
let start_high_p8 = high_p8
let low_m8 = x1_m8 - 0.003
let high_m8 = x1_m8 + 0.003
let start_low_m8 = low_m8
let start_high_m8 = high_m8
let low_p16 = x1_p16 - 0.003
let high_p16 = x1_p16 + 0.003
let start_low_p16 = low_p16
let start_high_p16 = high_p16
let low_m16 = x1_m16 - 0.003
let high_m16 = x1_m16 + 0.003
let start_low_m16 = low_m16
let start_high_m16 = high_m16
let low_p24 = x1_p24 - 0.003
let high_p24 = x1_p24 + 0.003
let start_low_p24 = low_p24
let start_high_p24 = high_p24
let low_m24 = x1_m24 - 0.003
let high_m24 = x1_m24 + 0.003
let start_low_m24 = low_m24
let start_high_m24 = high_m24
let low_p32 = x1_p32 - 0.003
let high_p32 = x1_p32 + 0.003
let start_low_p32 = low_p32
let start_high_p32 = high_p32
let low_m32 = x1_m32 - 0.003
let high_m32 = x1_m32 + 0.003
let start_low_m32 = low_m32
let start_high_m32 = high_m32
let low_p40 = x1_p40 - 0.003
let high_p40 = x1_p40 + 0.003
let start_low_p40 = low_p40
let start_high_p40 = high_p40
let low_m40 = x1_m40 - 0.003
let high_m40 = x1_m40 + 0.003
let start_low_m40 = low_m40
let start_high_m40 = high_m40
let low_p48 = x1_p48 - 0.003
let high_p48 = x1_p48 + 0.003
let start_low_p48 = low_p48
let start_high_p48 = high_p48
let low_m48 = x1_m48 - 0.003
let high_m48 = x1_m48 + 0.003
let start_low_m48 = low_m48
let start_high_m48 = high_m48
let low_p56 = x1_p56 - 0.003
let high_p56 = x1_p56 + 0.003
let start_low_p56 = low_p56
let start_high_p56 = high_p56
let low_m56 = x1_m56 - 0.003
let high_m56 = x1_m56 + 0.003
let start_low_m56 = low_m56
let start_high_m56 = high_m56
let low_p63 = x1_p63 - 0.003
let high_p63 = x1_p63 + 0.003
let start_low_p63 = low_p63
let start_high_p63 = high_p63
let low_m63 = x1_m63 - 0.003
let high_m63 = x1_m63 + 0.003
let start_low_m63 = low_m63
let start_high_m63 = high_m63
let iteration = 0
while iteration lt 4
  let level = common + ((low_p0 + high_p0)/2)/2
  alter vdrive_p_p0 dc = $&level
  let level = common - ((low_p0 + high_p0)/2)/2
  alter vdrive_n_p0 dc = $&level
  let level = common + ((low_p8 + high_p8)/2)/2
  alter vdrive_p_p8 dc = $&level
  let level = common - ((low_p8 + high_p8)/2)/2
  alter vdrive_n_p8 dc = $&level
  let level = common + ((low_m8 + high_m8)/2)/2
  alter vdrive_p_m8 dc = $&level
  let level = common - ((low_m8 + high_m8)/2)/2
  alter vdrive_n_m8 dc = $&level
  let level = common + ((low_p16 + high_p16)/2)/2
  alter vdrive_p_p16 dc = $&level
  let level = common - ((low_p16 + high_p16)/2)/2
  alter vdrive_n_p16 dc = $&level
  let level = common + ((low_m16 + high_m16)/2)/2
  alter vdrive_p_m16 dc = $&level
  let level = common - ((low_m16 + high_m16)/2)/2
  alter vdrive_n_m16 dc = $&level
  let level = common + ((low_p24 + high_p24)/2)/2
  alter vdrive_p_p24 dc = $&level
  let level = common - ((low_p24 + high_p24)/2)/2
  alter vdrive_n_p24 dc = $&level
  let level = common + ((low_m24 + high_m24)/2)/2
  alter vdrive_p_m24 dc = $&level
  let level = common - ((low_m24 + high_m24)/2)/2
  alter vdrive_n_m24 dc = $&level
  let level = common + ((low_p32 + high_p32)/2)/2
  alter vdrive_p_p32 dc = $&level
  let level = common - ((low_p32 + high_p32)/2)/2
  alter vdrive_n_p32 dc = $&level
  let level = common + ((low_m32 + high_m32)/2)/2
  alter vdrive_p_m32 dc = $&level
  let level = common - ((low_m32 + high_m32)/2)/2
  alter vdrive_n_m32 dc = $&level
  let level = common + ((low_p40 + high_p40)/2)/2
  alter vdrive_p_p40 dc = $&level
  let level = common - ((low_p40 + high_p40)/2)/2
  alter vdrive_n_p40 dc = $&level
  let level = common + ((low_m40 + high_m40)/2)/2
  alter vdrive_p_m40 dc = $&level
  let level = common - ((low_m40 + high_m40)/2)/2
  alter vdrive_n_m40 dc = $&level
  let level = common + ((low_p48 + high_p48)/2)/2
  alter vdrive_p_p48 dc = $&level
  let level = common - ((low_p48 + high_p48)/2)/2
  alter vdrive_n_p48 dc = $&level
  let level = common + ((low_m48 + high_m48)/2)/2
  alter vdrive_p_m48 dc = $&level
  let level = common - ((low_m48 + high_m48)/2)/2
  alter vdrive_n_m48 dc = $&level
  let level = common + ((low_p56 + high_p56)/2)/2
  alter vdrive_p_p56 dc = $&level
  let level = common - ((low_p56 + high_p56)/2)/2
  alter vdrive_n_p56 dc = $&level
  let level = common + ((low_m56 + high_m56)/2)/2
  alter vdrive_p_m56 dc = $&level
  let level = common - ((low_m56 + high_m56)/2)/2
  alter vdrive_n_m56 dc = $&level
  let level = common + ((low_p63 + high_p63)/2)/2
  alter vdrive_p_p63 dc = $&level
  let level = common - ((low_p63 + high_p63)/2)/2
  alter vdrive_n_p63 dc = $&level
  let level = common + ((low_m63 + high_m63)/2)/2
  alter vdrive_p_m63 dc = $&level
  let level = common - ((low_m63 + high_m63)/2)/2
  alter vdrive_n_m63 dc = $&level
  tran 1p 250p
  meas tran decision_p0 find v(q_p0) at=245p
  if decision_p0 gt half
    let high_p0 = (low_p0 + high_p0)/2
  else
    let low_p0 = (low_p0 + high_p0)/2
  end
  meas tran decision_p8 find v(q_p8) at=245p
  if decision_p8 gt half
    let high_p8 = (low_p8 + high_p8)/2
  else
    let low_p8 = (low_p8 + high_p8)/2
  end
  meas tran decision_m8 find v(q_m8) at=245p
  if decision_m8 gt half
    let high_m8 = (low_m8 + high_m8)/2
  else
    let low_m8 = (low_m8 + high_m8)/2
  end
  meas tran decision_p16 find v(q_p16) at=245p
  if decision_p16 gt half
    let high_p16 = (low_p16 + high_p16)/2
  else
    let low_p16 = (low_p16 + high_p16)/2
  end
  meas tran decision_m16 find v(q_m16) at=245p
  if decision_m16 gt half
    let high_m16 = (low_m16 + high_m16)/2
  else
    let low_m16 = (low_m16 + high_m16)/2
  end
  meas tran decision_p24 find v(q_p24) at=245p
  if decision_p24 gt half
    let high_p24 = (low_p24 + high_p24)/2
  else
    let low_p24 = (low_p24 + high_p24)/2
  end
  meas tran decision_m24 find v(q_m24) at=245p
  if decision_m24 gt half
    let high_m24 = (low_m24 + high_m24)/2
  else
    let low_m24 = (low_m24 + high_m24)/2
  end
  meas tran decision_p32 find v(q_p32) at=245p
  if decision_p32 gt half
    let high_p32 = (low_p32 + high_p32)/2
  else
    let low_p32 = (low_p32 + high_p32)/2
  end
  meas tran decision_m32 find v(q_m32) at=245p
  if decision_m32 gt half
    let high_m32 = (low_m32 + high_m32)/2
  else
    let low_m32 = (low_m32 + high_m32)/2
  end
  meas tran decision_p40 find v(q_p40) at=245p
  if decision_p40 gt half
    let high_p40 = (low_p40 + high_p40)/2
  else
    let low_p40 = (low_p40 + high_p40)/2
  end
  meas tran decision_m40 find v(q_m40) at=245p
  if decision_m40 gt half
    let high_m40 = (low_m40 + high_m40)/2
  else
    let low_m40 = (low_m40 + high_m40)/2
  end
  meas tran decision_p48 find v(q_p48) at=245p
  if decision_p48 gt half
    let high_p48 = (low_p48 + high_p48)/2
  else
    let low_p48 = (low_p48 + high_p48)/2
  end
  meas tran decision_m48 find v(q_m48) at=245p
  if decision_m48 gt half
    let high_m48 = (low_m48 + high_m48)/2
  else
    let low_m48 = (low_m48 + high_m48)/2
  end
  meas tran decision_p56 find v(q_p56) at=245p
  if decision_p56 gt half
    let high_p56 = (low_p56 + high_p56)/2
  else
    let low_p56 = (low_p56 + high_p56)/2
  end
  meas tran decision_m56 find v(q_m56) at=245p
  if decision_m56 gt half
    let high_m56 = (low_m56 + high_m56)/2
  else
    let low_m56 = (low_m56 + high_m56)/2
  end
  meas tran decision_p63 find v(q_p63) at=245p
  if decision_p63 gt half
    let high_p63 = (low_p63 + high_p63)/2
  else
    let low_p63 = (low_p63 + high_p63)/2
  end
  meas tran decision_m63 find v(q_m63) at=245p
  if decision_m63 gt half
    let high_m63 = (low_m63 + high_m63)/2
  else
    let low_m63 = (low_m63 + high_m63)/2
  end
  let iteration = iteration + 1
end
if low_p0 eq start_low_p0
  let consistent = 0
end
if high_p0 eq start_high_p0
  let consistent = 0
end
let x1_p0 = (low_p0 + high_p0)/2
if low_p8 eq start_low_p8
  let consistent = 0
end
if high_p8 eq start_high_p8
  let consistent = 0
end
let x1_p8 = (low_p8 + high_p8)/2
if low_m8 eq start_low_m8
  let consistent = 0
end
if high_m8 eq start_high_m8
  let consistent = 0
end
let x1_m8 = (low_m8 + high_m8)/2
if low_p16 eq start_low_p16
  let consistent = 0
end
if high_p16 eq start_high_p16
  let consistent = 0
end
let x1_p16 = (low_p16 + high_p16)/2
if low_m16 eq start_low_m16
  let consistent = 0
end
if high_m16 eq start_high_m16
  let consistent = 0
end
let x1_m16 = (low_m16 + high_m16)/2
if low_p24 eq start_low_p24
  let consistent = 0
end
if high_p24 eq start_high_p24
  let consistent = 0
end
let x1_p24 = (low_p24 + high_p24)/2
if low_m24 eq start_low_m24
  let consistent = 0
end
if high_m24 eq start_high_m24
  let consistent = 0
end
let x1_m24 = (low_m24 + high_m24)/2
if low_p32 eq start_low_p32
  let consistent = 0
end
if high_p32 eq start_high_p32
  let consistent = 0
end
let x1_p32 = (low_p32 + high_p32)/2
if low_m32 eq start_low_m32
  let consistent = 0
end
if high_m32 eq start_high_m32
  let consistent = 0
end
let x1_m32 = (low_m32 + high_m32)/2
if low_p40 eq start_low_p40
  let consistent = 0
end
if high_p40 eq start_high_p40
  let consistent = 0
end
let x1_p40 = (low_p40 + high_p40)/2
if low_m40 eq start_low_m40
  let consistent = 0
end
if high_m40 eq start_high_m40
  let consistent = 0
end
let x1_m40 = (low_m40 + high_m40)/2
if low_p48 eq start_low_p48
  let consistent = 0
end
if high_p48 eq start_high_p48
  let consistent = 0
end
let x1_p48 = (low_p48 + high_p48)/2
if low_m48 eq start_low_m48
  let consistent = 0
end
if high_m48 eq start_high_m48
  let consistent = 0
end
let x1_m48 = (low_m48 + high_m48)/2
if low_p56 eq start_low_p56
  let consistent = 0
end
if high_p56 eq start_high_p56
  let consistent = 0
end
let x1_p56 = (low_p56 + high_p56)/2
if low_m56 eq start_low_m56
  let consistent = 0
end
if high_m56 eq start_high_m56
  let consistent = 0
end
let x1_m56 = (low_m56 + high_m56)/2
if low_p63 eq start_low_p63
  let consistent = 0
end
if high_p63 eq start_high_p63
  let consistent = 0
end
let x1_p63 = (low_p63 + high_p63)/2
if low_m63 eq start_low_m63
  let consistent = 0
end
if high_m63 eq start_high_m63
  let consistent = 0
end
let x1_m63 = (low_m63 + high_m63)/2
let threshold_mv_p0 = 1000*x1_p0
echo "threshold_mv_p0 = $&threshold_mv_p0"
let threshold_mv_p8 = 1000*x1_p8
echo "threshold_mv_p8 = $&threshold_mv_p8"
let threshold_mv_m8 = 1000*x1_m8
echo "threshold_mv_m8 = $&threshold_mv_m8"
let threshold_mv_p16 = 1000*x1_p16
echo "threshold_mv_p16 = $&threshold_mv_p16"
let threshold_mv_m16 = 1000*x1_m16
echo "threshold_mv_m16 = $&threshold_mv_m16"
let threshold_mv_p24 = 1000*x1_p24
echo "threshold_mv_p24 = $&threshold_mv_p24"
let threshold_mv_m24 = 1000*x1_m24
echo "threshold_mv_m24 = $&threshold_mv_m24"
let threshold_mv_p32 = 1000*x1_p32
echo "threshold_mv_p32 = $&threshold_mv_p32"
let threshold_mv_m32 = 1000*x1_m32
echo "threshold_mv_m32 = $&threshold_mv_m32"
let threshold_mv_p40 = 1000*x1_p40
echo "threshold_mv_p40 = $&threshold_mv_p40"
let threshold_mv_m40 = 1000*x1_m40
echo "threshold_mv_m40 = $&threshold_mv_m40"
let threshold_mv_p48 = 1000*x1_p48
echo "threshold_mv_p48 = $&threshold_mv_p48"
let threshold_mv_m48 = 1000*x1_m48
echo "threshold_mv_m48 = $&threshold_mv_m48"
let threshold_mv_p56 = 1000*x1_p56
echo "threshold_mv_p56 = $&threshold_mv_p56"
let threshold_mv_m56 = 1000*x1_m56
echo "threshold_mv_m56 = $&threshold_mv_m56"
let threshold_mv_p63 = 1000*x1_p63
echo "threshold_mv_p63 = $&threshold_mv_p63"
let threshold_mv_m63 = 1000*x1_m63
echo "threshold_mv_m63 = $&threshold_mv_m63"
let dac_lsb_mv = (threshold_mv_p63 - threshold_mv_m63)/126
let center_lsb_mv = (threshold_mv_p8 - threshold_mv_m8)/16
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "center_lsb_mv = $&center_lsb_mv"
echo "decisions_consistent = $&consistent"
.endc
.end
