backend bench, both halves' decoders and demultiplexers, the clock divider and rx_word at 16 GBd
.param wire_scale=1
vdd vdd 0 {vdd}

* bench clock through the real clock buffer on its own supply
* ckp leads by the buffer's 29 ps at tt, so ck8 falls at 170 ps + k 125 ps and half a samples there
vdd_clock vdd_clock 0 {vdd}
vckp ckp_source 0 pulse(0 {vdd} 70.8p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
vckn ckn_source 0 pulse({vdd} 0 70.8p 15p 15p 47.5p 125p)
rckn ckn_source ckn 50
xbuffer ckp ckn ck8 ck8b integ_a latch_a rstb_a track_a trackb_a integ_b latch_b rstb_b track_b trackb_b vdd_clock 0 clock_buffer

* released between edges of ck8, so the divider starts at the rising edge of 1107.5 ps
vreset reset_source 0 pwl(0 0 1037.5p 0 1052.5p {vdd})
rreset reset_source rst_n 1k

* slicer outputs for 128 PRBS7 symbols from the seed 0x7F, symbol 0 sampled at 1170 ps
* each value crosses mid-level 110 ps after its sampling instant and holds for 125 ps
vt_low_a t_low_a_source 0 pwl(0 0 1647.5p 0 1662.5p {vdd} 1772.5p {vdd} 1787.5p 0 1897.5p 0 1912.5p {vdd} 2147.5p {vdd} 2162.5p 0 2397.5p 0 2412.5p {vdd} 3022.5p {vdd} 3037.5p 0 3147.5p 0 3162.5p {vdd} 3272.5p {vdd} 3287.5p 0 3397.5p 0 3412.5p {vdd} 4647.5p {vdd} 4662.5p 0 4897.5p 0 4912.5p {vdd} 5272.5p {vdd} 5287.5p 0 5397.5p 0 5412.5p {vdd} 5522.5p {vdd} 5537.5p 0 5647.5p 0 5662.5p {vdd} 5897.5p {vdd} 5912.5p 0 6022.5p 0 6037.5p {vdd} 7022.5p {vdd} 7037.5p 0 7147.5p 0 7162.5p {vdd} 8272.5p {vdd} 8287.5p 0 8397.5p 0 8412.5p {vdd})
rt_low_a t_low_a_source t_low_a 1k
vt_mid_a t_mid_a_source 0 pwl(0 0 1647.5p 0 1662.5p {vdd} 1772.5p {vdd} 1787.5p 0 1897.5p 0 1912.5p {vdd} 2147.5p {vdd} 2162.5p 0 2397.5p 0 2412.5p {vdd} 2772.5p {vdd} 2787.5p 0 2897.5p 0 2912.5p {vdd} 3022.5p {vdd} 3037.5p 0 3147.5p 0 3162.5p {vdd} 3272.5p {vdd} 3287.5p 0 3522.5p 0 3537.5p {vdd} 4147.5p {vdd} 4162.5p 0 4272.5p 0 4287.5p {vdd} 4397.5p {vdd} 4412.5p 0 4897.5p 0 4912.5p {vdd} 5272.5p {vdd} 5287.5p 0 5647.5p 0 5662.5p {vdd} 5772.5p {vdd} 5787.5p 0 6022.5p 0 6037.5p {vdd} 6147.5p {vdd} 6162.5p 0 6397.5p 0 6412.5p {vdd} 6647.5p {vdd} 6662.5p 0 6772.5p 0 6787.5p {vdd} 7022.5p {vdd} 7037.5p 0 7147.5p 0 7162.5p {vdd} 7272.5p {vdd} 7287.5p 0 7397.5p 0 7412.5p {vdd} 7647.5p {vdd} 7662.5p 0 7772.5p 0 7787.5p {vdd} 8272.5p {vdd} 8287.5p 0 8397.5p 0 8412.5p {vdd} 8647.5p {vdd} 8662.5p 0 9022.5p 0 9037.5p {vdd})
rt_mid_a t_mid_a_source t_mid_a 1k
vt_high_a t_high_a_source 0 pwl(0 0 1897.5p 0 1912.5p {vdd} 2022.5p {vdd} 2037.5p 0 2647.5p 0 2662.5p {vdd} 2772.5p {vdd} 2787.5p 0 3647.5p 0 3662.5p {vdd} 3772.5p {vdd} 3787.5p 0 4272.5p 0 4287.5p {vdd} 4397.5p {vdd} 4412.5p 0 4897.5p 0 4912.5p {vdd} 5022.5p {vdd} 5037.5p 0 5647.5p 0 5662.5p {vdd} 5772.5p {vdd} 5787.5p 0 6397.5p 0 6412.5p {vdd} 6522.5p {vdd} 6537.5p 0 6897.5p 0 6912.5p {vdd} 7022.5p {vdd} 7037.5p 0 7397.5p 0 7412.5p {vdd} 7647.5p {vdd} 7662.5p 0 7772.5p 0 7787.5p {vdd} 7897.5p {vdd} 7912.5p 0 8022.5p 0 8037.5p {vdd} 8147.5p {vdd} 8162.5p 0)
rt_high_a t_high_a_source t_high_a 1k
vflag_a flag_a_source 0 pwl(0 0 1522.5p 0 1537.5p {vdd} 2147.5p {vdd} 2162.5p 0 2272.5p 0 2287.5p {vdd} 2397.5p {vdd} 2412.5p 0 2897.5p 0 2912.5p {vdd} 3272.5p {vdd} 3287.5p 0 3647.5p 0 3662.5p {vdd} 3772.5p {vdd} 3787.5p 0 4022.5p 0 4037.5p {vdd} 4147.5p {vdd} 4162.5p 0 4397.5p 0 4412.5p {vdd} 4647.5p {vdd} 4662.5p 0 4772.5p 0 4787.5p {vdd} 5022.5p {vdd} 5037.5p 0 5147.5p 0 5162.5p {vdd} 5272.5p {vdd} 5287.5p 0 5397.5p 0 5412.5p {vdd} 5647.5p {vdd} 5662.5p 0 5772.5p 0 5787.5p {vdd} 6272.5p {vdd} 6287.5p 0 6397.5p 0 6412.5p {vdd} 6647.5p {vdd} 6662.5p 0 7022.5p 0 7037.5p {vdd} 7272.5p {vdd} 7287.5p 0 7397.5p 0 7412.5p {vdd} 7522.5p {vdd} 7537.5p 0 7772.5p 0 7787.5p {vdd} 7897.5p {vdd} 7912.5p 0 8022.5p 0 8037.5p {vdd} 8397.5p {vdd} 8412.5p 0 8522.5p 0 8537.5p {vdd} 8897.5p {vdd} 8912.5p 0 9147.5p 0 9162.5p {vdd})
rflag_a flag_a_source flag_a 1k
vt_low_b t_low_b_source 0 pwl(0 0 1460p 0 1475p {vdd} 1585p {vdd} 1600p 0 1835p 0 1850p {vdd} 1960p {vdd} 1975p 0 2085p 0 2100p {vdd} 2460p {vdd} 2475p 0 2585p 0 2600p {vdd} 3085p {vdd} 3100p 0 3210p 0 3225p {vdd} 3460p {vdd} 3475p 0 3585p 0 3600p {vdd} 4085p {vdd} 4100p 0 4210p 0 4225p {vdd} 5335p {vdd} 5350p 0 5585p 0 5600p {vdd} 5710p {vdd} 5725p 0 5835p 0 5850p {vdd} 6210p {vdd} 6225p 0 6335p 0 6350p {vdd} 6710p {vdd} 6725p 0 6835p 0 6850p {vdd} 7210p {vdd} 7225p 0 7460p 0 7475p {vdd} 8085p {vdd} 8100p 0 8210p 0 8225p {vdd} 9210p {vdd} 9225p 0)
rt_low_b t_low_b_source t_low_b 1k
vt_mid_b t_mid_b_source 0 pwl(0 0 1460p 0 1475p {vdd} 1585p {vdd} 1600p 0 1835p 0 1850p {vdd} 1960p {vdd} 1975p 0 2085p 0 2100p {vdd} 2460p {vdd} 2475p 0 2585p 0 2600p {vdd} 2960p {vdd} 2975p 0 3210p 0 3225p {vdd} 3460p {vdd} 3475p 0 3710p 0 3725p {vdd} 3835p {vdd} 3850p 0 3960p 0 3975p {vdd} 4085p {vdd} 4100p 0 4210p 0 4225p {vdd} 4335p {vdd} 4350p 0 4460p 0 4475p {vdd} 5335p {vdd} 5350p 0 6085p 0 6100p {vdd} 6210p {vdd} 6225p 0 6835p 0 6850p {vdd} 7085p {vdd} 7100p 0 7585p 0 7600p {vdd} 7710p {vdd} 7725p 0 7835p 0 7850p {vdd} 7960p {vdd} 7975p 0 8335p 0 8350p {vdd} 8835p {vdd} 8850p 0 9085p 0 9100p {vdd} 9210p {vdd} 9225p 0)
rt_mid_b t_mid_b_source t_mid_b 1k
vt_high_b t_high_b_source 0 pwl(0 0 1460p 0 1475p {vdd} 1585p {vdd} 1600p 0 1835p 0 1850p {vdd} 1960p {vdd} 1975p 0 2210p 0 2225p {vdd} 2460p {vdd} 2475p 0 2585p 0 2600p {vdd} 2835p {vdd} 2850p 0 3210p 0 3225p {vdd} 3460p {vdd} 3475p 0 3710p 0 3725p {vdd} 3835p {vdd} 3850p 0 3960p 0 3975p {vdd} 4085p {vdd} 4100p 0 4210p 0 4225p {vdd} 4335p {vdd} 4350p 0 4835p 0 4850p {vdd} 5085p {vdd} 5100p 0 5210p 0 5225p {vdd} 5335p {vdd} 5350p 0 6085p 0 6100p {vdd} 6210p {vdd} 6225p 0 6960p 0 6975p {vdd} 7085p {vdd} 7100p 0 8335p 0 8350p {vdd} 8835p {vdd} 8850p 0)
rt_high_b t_high_b_source t_high_b 1k
vflag_b flag_b_source 0 pwl(0 0 1335p 0 1350p {vdd} 1460p {vdd} 1475p 0 1710p 0 1725p {vdd} 1835p {vdd} 1850p 0 1960p 0 1975p {vdd} 2085p {vdd} 2100p 0 2210p 0 2225p {vdd} 2335p {vdd} 2350p 0 2460p 0 2475p {vdd} 3335p {vdd} 3350p 0 4085p 0 4100p {vdd} 4210p {vdd} 4225p 0 4835p 0 4850p {vdd} 5085p {vdd} 5100p 0 5585p 0 5600p {vdd} 5710p {vdd} 5725p 0 5835p 0 5850p {vdd} 5960p {vdd} 5975p 0 6335p 0 6350p {vdd} 6835p {vdd} 6850p 0 7085p 0 7100p {vdd} 7210p {vdd} 7225p 0 7585p 0 7600p {vdd} 7710p {vdd} 7725p 0 7835p 0 7850p {vdd} 8085p {vdd} 8100p 0 8335p 0 8350p {vdd} 8710p {vdd} 8725p 0 8835p 0 8850p {vdd} 8960p {vdd} 8975p 0 9085p 0 9100p {vdd} 9210p {vdd} 9225p 0)
rflag_b flag_b_source flag_b 1k

xdecoder_a t_low_a t_mid_a t_high_a msb_a lsb_a vdd 0 thermometer_decoder
xdecoder_b t_low_b t_mid_b t_high_b msb_b lsb_b vdd 0 thermometer_decoder
xdemux_a msb_a lsb_a flag_a ck8 ck4 ck2 qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 vdd 0 demux_1to4
xdemux_b msb_b lsb_b flag_b ck8b ck4 ck2 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd 0 demux_1to4
xdivider ck8 rst_n ck4 ck2 ck1 vdd 0 clock_divider

* input pin and route of each word flip-flop, and the word clock tree
cload_qa11 qa11 0 1f
cload_qa10 qa10 0 1f
cload_qa9 qa9 0 1f
cload_qa8 qa8 0 1f
cload_qa7 qa7 0 1f
cload_qa6 qa6 0 1f
cload_qa5 qa5 0 1f
cload_qa4 qa4 0 1f
cload_qa3 qa3 0 1f
cload_qa2 qa2 0 1f
cload_qa1 qa1 0 1f
cload_qa0 qa0 0 1f
cload_qb11 qb11 0 1f
cload_qb10 qb10 0 1f
cload_qb9 qb9 0 1f
cload_qb8 qb8 0 1f
cload_qb7 qb7 0 1f
cload_qb6 qb6 0 1f
cload_qb5 qb5 0 1f
cload_qb4 qb4 0 1f
cload_qb3 qb3 0 1f
cload_qb2 qb2 0 1f
cload_qb1 qb1 0 1f
cload_qb0 qb0 0 1f
cload_ck1 ck1 0 4f

* rx_word in Icarus, every bridge delay set explicitly
abridge_in [rst_n ck1 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0] [rst_n_digital ck1_digital qb11_digital qb10_digital qb9_digital qb8_digital qb7_digital qb6_digital qb5_digital qb4_digital qb3_digital qb2_digital qb1_digital qb0_digital qa11_digital qa10_digital qa9_digital qa8_digital qa7_digital qa6_digital qa5_digital qa4_digital qa3_digital qa2_digital qa1_digital qa0_digital] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aword [rst_n_digital ck1_digital qb11_digital qb10_digital qb9_digital qb8_digital qb7_digital qb6_digital qb5_digital qb4_digital qb3_digital qb2_digital qb1_digital qb0_digital qa11_digital qa10_digital qa9_digital qa8_digital qa7_digital qa6_digital qa5_digital qa4_digital qa3_digital qa2_digital qa1_digital qa0_digital] [word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 strobe error15 error14 error13 error12 error11 error10 error9 error8 error7 error6 error5 error4 error3 error2 error1 error0] word_logic
.model word_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_word_cosim.vvp"] delay=1e-12

.control
tran 1p 9.75n
meas tran supply avg v(vdd) from=0 to=1n
let level = supply / 2
* decoder delay from the slicer grid, and capture at the demultiplexer inputs against the next rising edge of the local clock
meas tran clock_a when v(xdemux_a.msb_capture_clock_p)=$&level rise=1 td=2n
meas tran clock_b when v(xdemux_b.msb_capture_clock_p)=$&level rise=1 td=2n
meas tran msb_a_rise when v(msb_a)=$&level rise=1 td=2n
let edge = clock_a + 125p * ceil((msb_a_rise - clock_a) / 125p)
let setup_msb_a_rise_ps = (edge - msb_a_rise) * 1e12
let hold_msb_a_rise_ps = (msb_a_rise + 125p - edge) * 1e12
print setup_msb_a_rise_ps hold_msb_a_rise_ps
let delay_msb_a_rise_ps = ((msb_a_rise - 1280p) - 125p * floor((msb_a_rise - 1280p) / 125p)) * 1e12
print delay_msb_a_rise_ps
meas tran msb_a_fall when v(msb_a)=$&level fall=1 td=2n
let edge = clock_a + 125p * ceil((msb_a_fall - clock_a) / 125p)
let setup_msb_a_fall_ps = (edge - msb_a_fall) * 1e12
let hold_msb_a_fall_ps = (msb_a_fall + 125p - edge) * 1e12
print setup_msb_a_fall_ps hold_msb_a_fall_ps
let delay_msb_a_fall_ps = ((msb_a_fall - 1280p) - 125p * floor((msb_a_fall - 1280p) / 125p)) * 1e12
print delay_msb_a_fall_ps
meas tran lsb_a_rise when v(lsb_a)=$&level rise=1 td=2n
let edge = clock_a + 125p * ceil((lsb_a_rise - clock_a) / 125p)
let setup_lsb_a_rise_ps = (edge - lsb_a_rise) * 1e12
let hold_lsb_a_rise_ps = (lsb_a_rise + 125p - edge) * 1e12
print setup_lsb_a_rise_ps hold_lsb_a_rise_ps
let delay_lsb_a_rise_ps = ((lsb_a_rise - 1280p) - 125p * floor((lsb_a_rise - 1280p) / 125p)) * 1e12
print delay_lsb_a_rise_ps
meas tran lsb_a_fall when v(lsb_a)=$&level fall=1 td=2n
let edge = clock_a + 125p * ceil((lsb_a_fall - clock_a) / 125p)
let setup_lsb_a_fall_ps = (edge - lsb_a_fall) * 1e12
let hold_lsb_a_fall_ps = (lsb_a_fall + 125p - edge) * 1e12
print setup_lsb_a_fall_ps hold_lsb_a_fall_ps
let delay_lsb_a_fall_ps = ((lsb_a_fall - 1280p) - 125p * floor((lsb_a_fall - 1280p) / 125p)) * 1e12
print delay_lsb_a_fall_ps
meas tran flag_a_rise when v(flag_a)=$&level rise=1 td=2n
let edge = clock_a + 125p * ceil((flag_a_rise - clock_a) / 125p)
let setup_flag_a_rise_ps = (edge - flag_a_rise) * 1e12
let hold_flag_a_rise_ps = (flag_a_rise + 125p - edge) * 1e12
print setup_flag_a_rise_ps hold_flag_a_rise_ps
meas tran flag_a_fall when v(flag_a)=$&level fall=1 td=2n
let edge = clock_a + 125p * ceil((flag_a_fall - clock_a) / 125p)
let setup_flag_a_fall_ps = (edge - flag_a_fall) * 1e12
let hold_flag_a_fall_ps = (flag_a_fall + 125p - edge) * 1e12
print setup_flag_a_fall_ps hold_flag_a_fall_ps
meas tran msb_b_rise when v(msb_b)=$&level rise=1 td=2n
let edge = clock_b + 125p * ceil((msb_b_rise - clock_b) / 125p)
let setup_msb_b_rise_ps = (edge - msb_b_rise) * 1e12
let hold_msb_b_rise_ps = (msb_b_rise + 125p - edge) * 1e12
print setup_msb_b_rise_ps hold_msb_b_rise_ps
let delay_msb_b_rise_ps = ((msb_b_rise - 1342.5p) - 125p * floor((msb_b_rise - 1342.5p) / 125p)) * 1e12
print delay_msb_b_rise_ps
meas tran msb_b_fall when v(msb_b)=$&level fall=1 td=2n
let edge = clock_b + 125p * ceil((msb_b_fall - clock_b) / 125p)
let setup_msb_b_fall_ps = (edge - msb_b_fall) * 1e12
let hold_msb_b_fall_ps = (msb_b_fall + 125p - edge) * 1e12
print setup_msb_b_fall_ps hold_msb_b_fall_ps
let delay_msb_b_fall_ps = ((msb_b_fall - 1342.5p) - 125p * floor((msb_b_fall - 1342.5p) / 125p)) * 1e12
print delay_msb_b_fall_ps
meas tran lsb_b_rise when v(lsb_b)=$&level rise=1 td=2n
let edge = clock_b + 125p * ceil((lsb_b_rise - clock_b) / 125p)
let setup_lsb_b_rise_ps = (edge - lsb_b_rise) * 1e12
let hold_lsb_b_rise_ps = (lsb_b_rise + 125p - edge) * 1e12
print setup_lsb_b_rise_ps hold_lsb_b_rise_ps
let delay_lsb_b_rise_ps = ((lsb_b_rise - 1342.5p) - 125p * floor((lsb_b_rise - 1342.5p) / 125p)) * 1e12
print delay_lsb_b_rise_ps
meas tran lsb_b_fall when v(lsb_b)=$&level fall=1 td=2n
let edge = clock_b + 125p * ceil((lsb_b_fall - clock_b) / 125p)
let setup_lsb_b_fall_ps = (edge - lsb_b_fall) * 1e12
let hold_lsb_b_fall_ps = (lsb_b_fall + 125p - edge) * 1e12
print setup_lsb_b_fall_ps hold_lsb_b_fall_ps
let delay_lsb_b_fall_ps = ((lsb_b_fall - 1342.5p) - 125p * floor((lsb_b_fall - 1342.5p) / 125p)) * 1e12
print delay_lsb_b_fall_ps
meas tran flag_b_rise when v(flag_b)=$&level rise=1 td=2n
let edge = clock_b + 125p * ceil((flag_b_rise - clock_b) / 125p)
let setup_flag_b_rise_ps = (edge - flag_b_rise) * 1e12
let hold_flag_b_rise_ps = (flag_b_rise + 125p - edge) * 1e12
print setup_flag_b_rise_ps hold_flag_b_rise_ps
meas tran flag_b_fall when v(flag_b)=$&level fall=1 td=2n
let edge = clock_b + 125p * ceil((flag_b_fall - clock_b) / 125p)
let setup_flag_b_fall_ps = (edge - flag_b_fall) * 1e12
let hold_flag_b_fall_ps = (flag_b_fall + 125p - edge) * 1e12
print setup_flag_b_fall_ps hold_flag_b_fall_ps
* word capture, the later half's update before a ck1 edge and the earlier half's update after it
meas tran update_b when v(xdemux_b.load)=$&level fall=1 td=3.3n
meas tran word_edge when v(ck1)=$&level rise=1 td=3.5n
meas tran update_a when v(xdemux_a.load)=$&level fall=1 td=3.7n
* clock insertion, phase skew and clock to output of half a's msb capture flip-flop
meas tran clock_a_late when v(xdemux_a.msb_capture_clock_n)=$&level fall=1 td=2n
meas tran capture_a when v(xdemux_a.msb_capture)=$&level cross=1 td=2n
meas tran ck8_edge when v(ck8)=$&level rise=1 td=2n
meas tran ck8_fall when v(ck8)=$&level fall=1 td=2n
meas tran ckp_fall when v(ckp)=$&level fall=1 td=2n
let buffer_delay_ps = (ck8_fall - ckp_fall - 125p * floor((ck8_fall - ckp_fall) / 125p)) * 1e12
let reference_shift_ps = (ck8_fall - 170p - 125p * floor((ck8_fall - 170p + 62.5p) / 125p)) * 1e12
print buffer_delay_ps reference_shift_ps
let insertion_ps = (clock_a - ck8_edge - 125p * floor((clock_a - ck8_edge) / 125p)) * 1e12
let phase_skew_ps = (clock_a_late - clock_a) * 1e12
let clock_to_output_ps = (capture_a - clock_a - 125p * floor((capture_a - clock_a) / 125p)) * 1e12
print insertion_ps phase_skew_ps clock_to_output_ps
* load phase, ck4 against the falling edge of each half's phase flip-flop
meas tran ck4_change when v(ck4)=$&level cross=1 td=2n
meas tran phase_edge_a when v(xdemux_a.phase4_early_clock_p)=$&level fall=1 td=2n
meas tran phase_edge_b when v(xdemux_b.phase4_early_clock_p)=$&level fall=1 td=2n
let phase_setup_a_ps = (phase_edge_a + 125p * ceil((ck4_change - phase_edge_a) / 125p) - ck4_change) * 1e12
let phase_hold_b_ps = (ck4_change - phase_edge_b - 125p * floor((ck4_change - phase_edge_b) / 125p)) * 1e12
let divider_delay_ps = (ck4_change - ck8_edge - 125p * floor((ck4_change - ck8_edge) / 125p)) * 1e12
print phase_setup_a_ps phase_hold_b_ps divider_delay_ps
let word_setup_ps = (word_edge - update_b) * 1e12
let word_hold_ps = (update_a - word_edge) * 1e12
print word_setup_ps word_hold_ps
meas tran supply_current avg i(vdd) from=1.2n to=9.75n
let power_mw = -supply_current * supply * 1e3
print power_mw
eprvcd word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 strobe error15 error14 error13 error12 error11 error10 error9 error8 error7 error6 error5 error4 error3 error2 error1 error0 > words.vcd
shell PYTHONPATH=$ROOT python3 -m quoinrx.words words.vcd --sent 00020030022033020230322213310032021031223132301221131303022233320010012011013210112131103322013010212311233120310232321211113330 --errors 01001011101110011001010101111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110 --first 1170p --period 62.5p
.endc
.end
