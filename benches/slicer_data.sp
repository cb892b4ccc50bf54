slicer pam4 data decisions at 16 gbd against thresholds near 0 and +-120 mv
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

* prbs7 bit pairs, gray coded to -180 -60 +60 +180 mv, 62.5 ps symbols with 15 ps edges, 50 ohm a side
vdata_p data_source_p 0 pwl(0 {cm-0.090} 23.75p {cm-0.090} 38.75p {cm-0.090} 86.25p {cm-0.090} 101.25p {cm-0.090} 148.75p {cm-0.090} 163.75p {cm+0.090} 211.25p {cm+0.090} 226.25p {cm-0.090} 273.75p {cm-0.090} 288.75p {cm-0.090} 336.25p {cm-0.090} 351.25p {cm+0.030} 398.75p {cm+0.030} 413.75p {cm-0.090} 461.25p {cm-0.090} 476.25p {cm-0.090} 523.75p {cm-0.090} 538.75p {cm+0.090} 586.25p {cm+0.090} 601.25p {cm+0.090} 648.75p {cm+0.090} 663.75p {cm-0.090} 711.25p {cm-0.090} 726.25p {cm+0.030} 773.75p {cm+0.030} 788.75p {cm+0.030} 836.25p {cm+0.030} 851.25p {cm-0.090} 898.75p {cm-0.090} 913.75p {cm+0.090} 961.25p {cm+0.090} 976.25p {cm-0.090} 1023.75p {cm-0.090} 1038.75p {cm+0.090} 1086.25p {cm+0.090} 1101.25p {cm+0.030} 1148.75p {cm+0.030} 1163.75p {cm-0.090} 1211.25p {cm-0.090} 1226.25p {cm+0.030} 1273.75p {cm+0.030} 1288.75p {cm+0.090} 1336.25p {cm+0.090} 1351.25p {cm+0.090} 1398.75p {cm+0.090} 1413.75p {cm+0.090} 1461.25p {cm+0.090} 1476.25p {cm-0.030} 1523.75p {cm-0.030} 1538.75p {cm+0.030} 1586.25p {cm+0.030} 1601.25p {cm+0.030} 1648.75p {cm+0.030} 1663.75p {cm-0.030} 1711.25p {cm-0.030} 1726.25p {cm-0.090} 1773.75p {cm-0.090} 1788.75p {cm-0.090} 1836.25p {cm-0.090} 1851.25p {cm+0.030} 1898.75p {cm+0.030} 1913.75p {cm+0.090} 1961.25p {cm+0.090} 1976.25p {cm-0.090} 2023.75p {cm-0.090} 2038.75p {cm+0.090} 2086.25p {cm+0.090} 2101.25p {cm-0.030} 2148.75p {cm-0.030} 2163.75p {cm-0.090} 2211.25p {cm-0.090} 2226.25p {cm+0.030} 2273.75p {cm+0.030} 2288.75p {cm-0.030} 2336.25p {cm-0.030} 2351.25p {cm+0.090} 2398.75p {cm+0.090} 2413.75p {cm+0.090} 2461.25p {cm+0.090} 2476.25p {cm+0.030} 2523.75p {cm+0.030} 2538.75p {cm-0.030} 2586.25p {cm-0.030} 2601.25p {cm+0.030} 2648.75p {cm+0.030} 2663.75p {cm+0.090} 2711.25p {cm+0.090} 2726.25p {cm+0.030} 2773.75p {cm+0.030} 2788.75p {cm-0.090} 2836.25p {cm-0.090} 2851.25p {cm-0.030} 2898.75p {cm-0.030} 2913.75p {cm+0.090} 2961.25p {cm+0.090} 2976.25p {cm+0.090} 3023.75p {cm+0.090} 3038.75p {cm-0.030} 3086.25p {cm-0.030} 3101.25p {cm-0.030} 3148.75p {cm-0.030} 3163.75p {cm+0.030} 3211.25p {cm+0.030} 3226.25p {cm-0.030} 3273.75p {cm-0.030} 3288.75p {cm+0.030} 3336.25p {cm+0.030} 3351.25p {cm-0.090} 3398.75p {cm-0.090} 3413.75p {cm+0.030} 3461.25p {cm+0.030} 3476.25p {cm-0.090} 3523.75p {cm-0.090} 3538.75p {cm+0.090} 3586.25p {cm+0.090} 3601.25p {cm+0.090} 3648.75p {cm+0.090} 3663.75p {cm+0.090} 3711.25p {cm+0.090} 3726.25p {cm+0.030} 3773.75p {cm+0.030} 3788.75p {cm+0.030} 3836.25p {cm+0.030} 3851.25p {cm+0.030} 3898.75p {cm+0.030} 3913.75p {cm+0.090} 3961.25p {cm+0.090} 3976.25p {cm-0.090} 4023.75p {cm-0.090} 4038.75p {cm-0.090} 4086.25p {cm-0.090} 4101.25p {cm-0.030} 4148.75p {cm-0.030} 4163.75p {cm-0.090} 4211.25p {cm-0.090} 4226.25p {cm-0.090} 4273.75p {cm-0.090} 4288.75p {cm-0.030} 4336.25p {cm-0.030} 4351.25p {cm+0.090} 4398.75p {cm+0.090} 4413.75p {cm-0.090} 4461.25p {cm-0.090} 4476.25p {cm-0.030} 4523.75p {cm-0.030} 4538.75p {cm-0.030} 4586.25p {cm-0.030} 4601.25p {cm-0.090} 4648.75p {cm-0.090} 4663.75p {cm-0.030} 4711.25p {cm-0.030} 4726.25p {cm+0.030} 4773.75p {cm+0.030} 4788.75p {cm+0.090} 4836.25p {cm+0.090} 4851.25p {cm-0.030} 4898.75p {cm-0.030} 4913.75p {cm-0.090} 4961.25p {cm-0.090} 4976.25p {cm-0.030} 5023.75p {cm-0.030} 5038.75p {cm-0.030} 5086.25p {cm-0.030} 5101.25p {cm+0.090} 5148.75p {cm+0.090} 5163.75p {cm-0.030} 5211.25p {cm-0.030} 5226.25p {cm+0.030} 5273.75p {cm+0.030} 5288.75p {cm-0.030} 5336.25p {cm-0.030} 5351.25p {cm-0.030} 5398.75p {cm-0.030} 5413.75p {cm-0.090} 5461.25p {cm-0.090} 5476.25p {cm+0.030} 5523.75p {cm+0.030} 5538.75p {cm+0.030} 5586.25p {cm+0.030} 5601.25p {cm+0.090} 5648.75p {cm+0.090} 5663.75p {cm+0.090} 5711.25p {cm+0.090} 5726.25p {cm-0.090} 5773.75p {cm-0.090} 5788.75p {cm-0.030} 5836.25p {cm-0.030} 5851.25p {cm+0.030} 5898.75p {cm+0.030} 5913.75p {cm-0.090} 5961.25p {cm-0.090} 5976.25p {cm-0.030} 6023.75p {cm-0.030} 6038.75p {cm-0.090} 6086.25p {cm-0.090} 6101.25p {cm+0.090} 6148.75p {cm+0.090} 6163.75p {cm-0.030} 6211.25p {cm-0.030} 6226.25p {cm+0.090} 6273.75p {cm+0.090} 6288.75p {cm+0.030} 6336.25p {cm+0.030} 6351.25p {cm-0.030} 6398.75p {cm-0.030} 6413.75p {cm-0.030} 6461.25p {cm-0.030} 6476.25p {cm+0.090} 6523.75p {cm+0.090} 6538.75p {cm+0.030} 6586.25p {cm+0.030} 6601.25p {cm+0.030} 6648.75p {cm+0.030} 6663.75p {cm-0.030} 6711.25p {cm-0.030} 6726.25p {cm+0.090} 6773.75p {cm+0.090} 6788.75p {cm-0.090} 6836.25p {cm-0.090} 6851.25p {cm+0.030} 6898.75p {cm+0.030} 6913.75p {cm-0.030} 6961.25p {cm-0.030} 6976.25p {cm-0.090} 7023.75p {cm-0.090} 7038.75p {cm+0.090} 7086.25p {cm+0.090} 7101.25p {cm+0.030} 7148.75p {cm+0.030} 7163.75p {cm+0.090} 7211.25p {cm+0.090} 7226.25p {cm+0.030} 7273.75p {cm+0.030} 7288.75p {cm+0.090} 7336.25p {cm+0.090} 7351.25p {cm-0.030} 7398.75p {cm-0.030} 7413.75p {cm+0.090} 7461.25p {cm+0.090} 7476.25p {cm-0.030} 7523.75p {cm-0.030} 7538.75p {cm-0.030} 7586.25p {cm-0.030} 7601.25p {cm-0.030} 7648.75p {cm-0.030} 7663.75p {cm-0.030} 7711.25p {cm-0.030} 7726.25p {cm+0.030} 7773.75p {cm+0.030} 7788.75p {cm+0.030} 7836.25p {cm+0.030} 7851.25p {cm+0.030} 7898.75p {cm+0.030} 7913.75p {cm-0.090} 7961.25p {cm-0.090} 7976.25p {cm-0.090} 8023.75p {cm-0.090} 8038.75p {cm-0.090} 8086.25p {cm-0.090} 8101.25p {cm+0.090} 8148.75p {cm+0.090} 8163.75p {cm-0.090} 8211.25p {cm-0.090} 8226.25p {cm-0.090} 8273.75p {cm-0.090} 8288.75p {cm+0.030} 8336.25p {cm+0.030} 8351.25p {cm-0.090} 8398.75p {cm-0.090} 8413.75p {cm-0.090} 8461.25p {cm-0.090})
vdata_n data_source_n 0 pwl(0 {cm+0.090} 23.75p {cm+0.090} 38.75p {cm+0.090} 86.25p {cm+0.090} 101.25p {cm+0.090} 148.75p {cm+0.090} 163.75p {cm-0.090} 211.25p {cm-0.090} 226.25p {cm+0.090} 273.75p {cm+0.090} 288.75p {cm+0.090} 336.25p {cm+0.090} 351.25p {cm-0.030} 398.75p {cm-0.030} 413.75p {cm+0.090} 461.25p {cm+0.090} 476.25p {cm+0.090} 523.75p {cm+0.090} 538.75p {cm-0.090} 586.25p {cm-0.090} 601.25p {cm-0.090} 648.75p {cm-0.090} 663.75p {cm+0.090} 711.25p {cm+0.090} 726.25p {cm-0.030} 773.75p {cm-0.030} 788.75p {cm-0.030} 836.25p {cm-0.030} 851.25p {cm+0.090} 898.75p {cm+0.090} 913.75p {cm-0.090} 961.25p {cm-0.090} 976.25p {cm+0.090} 1023.75p {cm+0.090} 1038.75p {cm-0.090} 1086.25p {cm-0.090} 1101.25p {cm-0.030} 1148.75p {cm-0.030} 1163.75p {cm+0.090} 1211.25p {cm+0.090} 1226.25p {cm-0.030} 1273.75p {cm-0.030} 1288.75p {cm-0.090} 1336.25p {cm-0.090} 1351.25p {cm-0.090} 1398.75p {cm-0.090} 1413.75p {cm-0.090} 1461.25p {cm-0.090} 1476.25p {cm+0.030} 1523.75p {cm+0.030} 1538.75p {cm-0.030} 1586.25p {cm-0.030} 1601.25p {cm-0.030} 1648.75p {cm-0.030} 1663.75p {cm+0.030} 1711.25p {cm+0.030} 1726.25p {cm+0.090} 1773.75p {cm+0.090} 1788.75p {cm+0.090} 1836.25p {cm+0.090} 1851.25p {cm-0.030} 1898.75p {cm-0.030} 1913.75p {cm-0.090} 1961.25p {cm-0.090} 1976.25p {cm+0.090} 2023.75p {cm+0.090} 2038.75p {cm-0.090} 2086.25p {cm-0.090} 2101.25p {cm+0.030} 2148.75p {cm+0.030} 2163.75p {cm+0.090} 2211.25p {cm+0.090} 2226.25p {cm-0.030} 2273.75p {cm-0.030} 2288.75p {cm+0.030} 2336.25p {cm+0.030} 2351.25p {cm-0.090} 2398.75p {cm-0.090} 2413.75p {cm-0.090} 2461.25p {cm-0.090} 2476.25p {cm-0.030} 2523.75p {cm-0.030} 2538.75p {cm+0.030} 2586.25p {cm+0.030} 2601.25p {cm-0.030} 2648.75p {cm-0.030} 2663.75p {cm-0.090} 2711.25p {cm-0.090} 2726.25p {cm-0.030} 2773.75p {cm-0.030} 2788.75p {cm+0.090} 2836.25p {cm+0.090} 2851.25p {cm+0.030} 2898.75p {cm+0.030} 2913.75p {cm-0.090} 2961.25p {cm-0.090} 2976.25p {cm-0.090} 3023.75p {cm-0.090} 3038.75p {cm+0.030} 3086.25p {cm+0.030} 3101.25p {cm+0.030} 3148.75p {cm+0.030} 3163.75p {cm-0.030} 3211.25p {cm-0.030} 3226.25p {cm+0.030} 3273.75p {cm+0.030} 3288.75p {cm-0.030} 3336.25p {cm-0.030} 3351.25p {cm+0.090} 3398.75p {cm+0.090} 3413.75p {cm-0.030} 3461.25p {cm-0.030} 3476.25p {cm+0.090} 3523.75p {cm+0.090} 3538.75p {cm-0.090} 3586.25p {cm-0.090} 3601.25p {cm-0.090} 3648.75p {cm-0.090} 3663.75p {cm-0.090} 3711.25p {cm-0.090} 3726.25p {cm-0.030} 3773.75p {cm-0.030} 3788.75p {cm-0.030} 3836.25p {cm-0.030} 3851.25p {cm-0.030} 3898.75p {cm-0.030} 3913.75p {cm-0.090} 3961.25p {cm-0.090} 3976.25p {cm+0.090} 4023.75p {cm+0.090} 4038.75p {cm+0.090} 4086.25p {cm+0.090} 4101.25p {cm+0.030} 4148.75p {cm+0.030} 4163.75p {cm+0.090} 4211.25p {cm+0.090} 4226.25p {cm+0.090} 4273.75p {cm+0.090} 4288.75p {cm+0.030} 4336.25p {cm+0.030} 4351.25p {cm-0.090} 4398.75p {cm-0.090} 4413.75p {cm+0.090} 4461.25p {cm+0.090} 4476.25p {cm+0.030} 4523.75p {cm+0.030} 4538.75p {cm+0.030} 4586.25p {cm+0.030} 4601.25p {cm+0.090} 4648.75p {cm+0.090} 4663.75p {cm+0.030} 4711.25p {cm+0.030} 4726.25p {cm-0.030} 4773.75p {cm-0.030} 4788.75p {cm-0.090} 4836.25p {cm-0.090} 4851.25p {cm+0.030} 4898.75p {cm+0.030} 4913.75p {cm+0.090} 4961.25p {cm+0.090} 4976.25p {cm+0.030} 5023.75p {cm+0.030} 5038.75p {cm+0.030} 5086.25p {cm+0.030} 5101.25p {cm-0.090} 5148.75p {cm-0.090} 5163.75p {cm+0.030} 5211.25p {cm+0.030} 5226.25p {cm-0.030} 5273.75p {cm-0.030} 5288.75p {cm+0.030} 5336.25p {cm+0.030} 5351.25p {cm+0.030} 5398.75p {cm+0.030} 5413.75p {cm+0.090} 5461.25p {cm+0.090} 5476.25p {cm-0.030} 5523.75p {cm-0.030} 5538.75p {cm-0.030} 5586.25p {cm-0.030} 5601.25p {cm-0.090} 5648.75p {cm-0.090} 5663.75p {cm-0.090} 5711.25p {cm-0.090} 5726.25p {cm+0.090} 5773.75p {cm+0.090} 5788.75p {cm+0.030} 5836.25p {cm+0.030} 5851.25p {cm-0.030} 5898.75p {cm-0.030} 5913.75p {cm+0.090} 5961.25p {cm+0.090} 5976.25p {cm+0.030} 6023.75p {cm+0.030} 6038.75p {cm+0.090} 6086.25p {cm+0.090} 6101.25p {cm-0.090} 6148.75p {cm-0.090} 6163.75p {cm+0.030} 6211.25p {cm+0.030} 6226.25p {cm-0.090} 6273.75p {cm-0.090} 6288.75p {cm-0.030} 6336.25p {cm-0.030} 6351.25p {cm+0.030} 6398.75p {cm+0.030} 6413.75p {cm+0.030} 6461.25p {cm+0.030} 6476.25p {cm-0.090} 6523.75p {cm-0.090} 6538.75p {cm-0.030} 6586.25p {cm-0.030} 6601.25p {cm-0.030} 6648.75p {cm-0.030} 6663.75p {cm+0.030} 6711.25p {cm+0.030} 6726.25p {cm-0.090} 6773.75p {cm-0.090} 6788.75p {cm+0.090} 6836.25p {cm+0.090} 6851.25p {cm-0.030} 6898.75p {cm-0.030} 6913.75p {cm+0.030} 6961.25p {cm+0.030} 6976.25p {cm+0.090} 7023.75p {cm+0.090} 7038.75p {cm-0.090} 7086.25p {cm-0.090} 7101.25p {cm-0.030} 7148.75p {cm-0.030} 7163.75p {cm-0.090} 7211.25p {cm-0.090} 7226.25p {cm-0.030} 7273.75p {cm-0.030} 7288.75p {cm-0.090} 7336.25p {cm-0.090} 7351.25p {cm+0.030} 7398.75p {cm+0.030} 7413.75p {cm-0.090} 7461.25p {cm-0.090} 7476.25p {cm+0.030} 7523.75p {cm+0.030} 7538.75p {cm+0.030} 7586.25p {cm+0.030} 7601.25p {cm+0.030} 7648.75p {cm+0.030} 7663.75p {cm+0.030} 7711.25p {cm+0.030} 7726.25p {cm-0.030} 7773.75p {cm-0.030} 7788.75p {cm-0.030} 7836.25p {cm-0.030} 7851.25p {cm-0.030} 7898.75p {cm-0.030} 7913.75p {cm+0.090} 7961.25p {cm+0.090} 7976.25p {cm+0.090} 8023.75p {cm+0.090} 8038.75p {cm+0.090} 8086.25p {cm+0.090} 8101.25p {cm-0.090} 8148.75p {cm-0.090} 8163.75p {cm+0.090} 8211.25p {cm+0.090} 8226.25p {cm+0.090} 8273.75p {cm+0.090} 8288.75p {cm-0.030} 8336.25p {cm-0.030} 8351.25p {cm+0.090} 8398.75p {cm+0.090} 8413.75p {cm+0.090} 8461.25p {cm+0.090})
Rdata_p data_source_p inp 50
Rdata_n data_source_n inn 50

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

* code 0 and codes +35 and -35, near +-120 mv from the code-to-threshold table
Xzero inp inn q_zero qb_zero low low low low low low low integ_zero latch_zero rstb_zero track_zero trackb_zero low ibias_int ibias_dac vdd 0 slicer
Xclocks_zero integ_zero latch_zero rstb_zero track_zero trackb_zero integ_source latch_source rstb_source track_source trackb_source clocks
Xload_zero q_zero qb_zero vdd load
Xupper inp inn q_upper qb_upper high low low low high high high integ_upper latch_upper rstb_upper track_upper trackb_upper low ibias_int ibias_dac vdd 0 slicer
Xclocks_upper integ_upper latch_upper rstb_upper track_upper trackb_upper integ_source latch_source rstb_source track_source trackb_source clocks
Xload_upper q_upper qb_upper vdd load
Xlower inp inn q_lower qb_lower high low low low high high low integ_lower latch_lower rstb_lower track_lower trackb_lower low ibias_int ibias_dac vdd 0 slicer
Xclocks_lower integ_lower latch_lower rstb_lower track_lower trackb_lower integ_source latch_source rstb_source track_source trackb_source clocks
Xload_lower q_lower qb_lower vdd load

* the symbol held at 125k ps is read from q at 125k+122.5 ps, 60 ps after its latch rises
.tran 0.5p 8380p
.control
run
let half = @vdd[dc]/2
compose expected_zero values 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0
compose expected_upper values 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 1 0 0 0 1 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 1 0
compose expected_lower values 0 0 1 0 1 1 0 0 1 1 1 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 0 1 0 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 1 0
let wrong_zero = 0
let wrong_upper = 0
let wrong_lower = 0
let index = 0
while index lt 66
  let when = 125e-12*(index + 1) + 122.5e-12
  meas tran level_zero find v(q_zero) at=$&when
  let decided = level_zero gt half
  if decided ne expected_zero[index]
    let wrong_zero = wrong_zero + 1
  end
  meas tran level_upper find v(q_upper) at=$&when
  let decided = level_upper gt half
  if decided ne expected_upper[index]
    let wrong_upper = wrong_upper + 1
  end
  meas tran level_lower find v(q_lower) at=$&when
  let decided = level_lower gt half
  if decided ne expected_lower[index]
    let wrong_lower = wrong_lower + 1
  end
  let index = index + 1
end
let decisions_per_slicer = 66
echo "decisions_per_slicer = $&decisions_per_slicer"
echo "wrong_decisions_zero = $&wrong_zero"
echo "wrong_decisions_p120 = $&wrong_upper"
echo "wrong_decisions_m120 = $&wrong_lower"
let wrong_total = wrong_zero + wrong_upper + wrong_lower
echo "wrong_decisions_total = $&wrong_total"
.endc
.end
