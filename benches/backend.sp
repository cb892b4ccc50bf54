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

* slicer outputs for 128 PRBS7 symbols from the seed 0x7F and error flags from the seed 0x63,
* written by python3 -m quoinrx.backend --earliest 12.7p --latest 36.6p
* symbol 0 is sampled at 1295 ps, so that its word is loaded after the divider has started
* each decision crosses mid-level after its latch clock, 62.5 ps after sampling, by the 1 mv settling
* time of the window bench at ss and bias code 6 up to symbol 64 and by the 200 mv change time at ff
* and bias code 2 from then on, so setup is read in the first part and hold in the second
vt_low_a t_low_a_source 0 pwl(0 0 1761.6p 0 1776.6p {vdd} 1886.6p {vdd} 1901.6p 0 2011.6p 0 2026.6p {vdd} 2261.6p {vdd} 2276.6p 0 2511.6p 0 2526.6p {vdd} 3136.6p {vdd} 3151.6p 0 3261.6p 0 3276.6p {vdd} 3386.6p {vdd} 3401.6p 0 3511.6p 0 3526.6p {vdd} 4761.6p {vdd} 4776.6p 0 5011.6p 0 5026.6p {vdd} 5362.7p {vdd} 5377.7p 0 5487.7p 0 5502.7p {vdd} 5612.7p {vdd} 5627.7p 0 5737.7p 0 5752.7p {vdd} 5987.7p {vdd} 6002.7p 0 6112.7p 0 6127.7p {vdd} 7112.7p {vdd} 7127.7p 0 7237.7p 0 7252.7p {vdd} 8362.7p {vdd} 8377.7p 0 8487.7p 0 8502.7p {vdd})
rt_low_a t_low_a_source t_low_a 1k
vt_mid_a t_mid_a_source 0 pwl(0 0 1761.6p 0 1776.6p {vdd} 1886.6p {vdd} 1901.6p 0 2011.6p 0 2026.6p {vdd} 2261.6p {vdd} 2276.6p 0 2511.6p 0 2526.6p {vdd} 2886.6p {vdd} 2901.6p 0 3011.6p 0 3026.6p {vdd} 3136.6p {vdd} 3151.6p 0 3261.6p 0 3276.6p {vdd} 3386.6p {vdd} 3401.6p 0 3636.6p 0 3651.6p {vdd} 4261.6p {vdd} 4276.6p 0 4386.6p 0 4401.6p {vdd} 4511.6p {vdd} 4526.6p 0 5011.6p 0 5026.6p {vdd} 5362.7p {vdd} 5377.7p 0 5737.7p 0 5752.7p {vdd} 5862.7p {vdd} 5877.7p 0 6112.7p 0 6127.7p {vdd} 6237.7p {vdd} 6252.7p 0 6487.7p 0 6502.7p {vdd} 6737.7p {vdd} 6752.7p 0 6862.7p 0 6877.7p {vdd} 7112.7p {vdd} 7127.7p 0 7237.7p 0 7252.7p {vdd} 7362.7p {vdd} 7377.7p 0 7487.7p 0 7502.7p {vdd} 7737.7p {vdd} 7752.7p 0 7862.7p 0 7877.7p {vdd} 8362.7p {vdd} 8377.7p 0 8487.7p 0 8502.7p {vdd} 8737.7p {vdd} 8752.7p 0 9112.7p 0 9127.7p {vdd})
rt_mid_a t_mid_a_source t_mid_a 1k
vt_high_a t_high_a_source 0 pwl(0 0 2011.6p 0 2026.6p {vdd} 2136.6p {vdd} 2151.6p 0 2761.6p 0 2776.6p {vdd} 2886.6p {vdd} 2901.6p 0 3761.6p 0 3776.6p {vdd} 3886.6p {vdd} 3901.6p 0 4386.6p 0 4401.6p {vdd} 4511.6p {vdd} 4526.6p 0 5011.6p 0 5026.6p {vdd} 5136.6p {vdd} 5151.6p 0 5737.7p 0 5752.7p {vdd} 5862.7p {vdd} 5877.7p 0 6487.7p 0 6502.7p {vdd} 6612.7p {vdd} 6627.7p 0 6987.7p 0 7002.7p {vdd} 7112.7p {vdd} 7127.7p 0 7487.7p 0 7502.7p {vdd} 7737.7p {vdd} 7752.7p 0 7862.7p 0 7877.7p {vdd} 7987.7p {vdd} 8002.7p 0 8112.7p 0 8127.7p {vdd} 8237.7p {vdd} 8252.7p 0)
rt_high_a t_high_a_source t_high_a 1k
vflag_a flag_a_source 0 pwl(0 0 1636.6p 0 1651.6p {vdd} 2261.6p {vdd} 2276.6p 0 2386.6p 0 2401.6p {vdd} 2511.6p {vdd} 2526.6p 0 3011.6p 0 3026.6p {vdd} 3386.6p {vdd} 3401.6p 0 3761.6p 0 3776.6p {vdd} 3886.6p {vdd} 3901.6p 0 4136.6p 0 4151.6p {vdd} 4261.6p {vdd} 4276.6p 0 4511.6p 0 4526.6p {vdd} 4761.6p {vdd} 4776.6p 0 4886.6p 0 4901.6p {vdd} 5136.6p {vdd} 5151.6p 0 5261.6p 0 5276.6p {vdd} 5362.7p {vdd} 5377.7p 0 5487.7p 0 5502.7p {vdd} 5737.7p {vdd} 5752.7p 0 5862.7p 0 5877.7p {vdd} 6362.7p {vdd} 6377.7p 0 6487.7p 0 6502.7p {vdd} 6737.7p {vdd} 6752.7p 0 7112.7p 0 7127.7p {vdd} 7362.7p {vdd} 7377.7p 0 7487.7p 0 7502.7p {vdd} 7612.7p {vdd} 7627.7p 0 7862.7p 0 7877.7p {vdd} 7987.7p {vdd} 8002.7p 0 8112.7p 0 8127.7p {vdd} 8487.7p {vdd} 8502.7p 0 8612.7p 0 8627.7p {vdd} 8987.7p {vdd} 9002.7p 0 9237.7p 0 9252.7p {vdd})
rflag_a flag_a_source flag_a 1k
vt_low_b t_low_b_source 0 pwl(0 0 1574.1p 0 1589.1p {vdd} 1699.1p {vdd} 1714.1p 0 1949.1p 0 1964.1p {vdd} 2074.1p {vdd} 2089.1p 0 2199.1p 0 2214.1p {vdd} 2574.1p {vdd} 2589.1p 0 2699.1p 0 2714.1p {vdd} 3199.1p {vdd} 3214.1p 0 3324.1p 0 3339.1p {vdd} 3574.1p {vdd} 3589.1p 0 3699.1p 0 3714.1p {vdd} 4199.1p {vdd} 4214.1p 0 4324.1p 0 4339.1p {vdd} 5425.2p {vdd} 5440.2p 0 5675.2p 0 5690.2p {vdd} 5800.2p {vdd} 5815.2p 0 5925.2p 0 5940.2p {vdd} 6300.2p {vdd} 6315.2p 0 6425.2p 0 6440.2p {vdd} 6800.2p {vdd} 6815.2p 0 6925.2p 0 6940.2p {vdd} 7300.2p {vdd} 7315.2p 0 7550.2p 0 7565.2p {vdd} 8175.2p {vdd} 8190.2p 0 8300.2p 0 8315.2p {vdd} 9300.2p {vdd} 9315.2p 0)
rt_low_b t_low_b_source t_low_b 1k
vt_mid_b t_mid_b_source 0 pwl(0 0 1574.1p 0 1589.1p {vdd} 1699.1p {vdd} 1714.1p 0 1949.1p 0 1964.1p {vdd} 2074.1p {vdd} 2089.1p 0 2199.1p 0 2214.1p {vdd} 2574.1p {vdd} 2589.1p 0 2699.1p 0 2714.1p {vdd} 3074.1p {vdd} 3089.1p 0 3324.1p 0 3339.1p {vdd} 3574.1p {vdd} 3589.1p 0 3824.1p 0 3839.1p {vdd} 3949.1p {vdd} 3964.1p 0 4074.1p 0 4089.1p {vdd} 4199.1p {vdd} 4214.1p 0 4324.1p 0 4339.1p {vdd} 4449.1p {vdd} 4464.1p 0 4574.1p 0 4589.1p {vdd} 5425.2p {vdd} 5440.2p 0 6175.2p 0 6190.2p {vdd} 6300.2p {vdd} 6315.2p 0 6925.2p 0 6940.2p {vdd} 7175.2p {vdd} 7190.2p 0 7675.2p 0 7690.2p {vdd} 7800.2p {vdd} 7815.2p 0 7925.2p 0 7940.2p {vdd} 8050.2p {vdd} 8065.2p 0 8425.2p 0 8440.2p {vdd} 8925.2p {vdd} 8940.2p 0 9175.2p 0 9190.2p {vdd} 9300.2p {vdd} 9315.2p 0)
rt_mid_b t_mid_b_source t_mid_b 1k
vt_high_b t_high_b_source 0 pwl(0 0 1574.1p 0 1589.1p {vdd} 1699.1p {vdd} 1714.1p 0 1949.1p 0 1964.1p {vdd} 2074.1p {vdd} 2089.1p 0 2324.1p 0 2339.1p {vdd} 2574.1p {vdd} 2589.1p 0 2699.1p 0 2714.1p {vdd} 2949.1p {vdd} 2964.1p 0 3324.1p 0 3339.1p {vdd} 3574.1p {vdd} 3589.1p 0 3824.1p 0 3839.1p {vdd} 3949.1p {vdd} 3964.1p 0 4074.1p 0 4089.1p {vdd} 4199.1p {vdd} 4214.1p 0 4324.1p 0 4339.1p {vdd} 4449.1p {vdd} 4464.1p 0 4949.1p 0 4964.1p {vdd} 5199.1p {vdd} 5214.1p 0 5324.1p 0 5339.1p {vdd} 5425.2p {vdd} 5440.2p 0 6175.2p 0 6190.2p {vdd} 6300.2p {vdd} 6315.2p 0 7050.2p 0 7065.2p {vdd} 7175.2p {vdd} 7190.2p 0 8425.2p 0 8440.2p {vdd} 8925.2p {vdd} 8940.2p 0)
rt_high_b t_high_b_source t_high_b 1k
vflag_b flag_b_source 0 pwl(0 0 1449.1p 0 1464.1p {vdd} 1574.1p {vdd} 1589.1p 0 1824.1p 0 1839.1p {vdd} 1949.1p {vdd} 1964.1p 0 2074.1p 0 2089.1p {vdd} 2199.1p {vdd} 2214.1p 0 2324.1p 0 2339.1p {vdd} 2449.1p {vdd} 2464.1p 0 2574.1p 0 2589.1p {vdd} 3449.1p {vdd} 3464.1p 0 4199.1p 0 4214.1p {vdd} 4324.1p {vdd} 4339.1p 0 4949.1p 0 4964.1p {vdd} 5199.1p {vdd} 5214.1p 0 5675.2p 0 5690.2p {vdd} 5800.2p {vdd} 5815.2p 0 5925.2p 0 5940.2p {vdd} 6050.2p {vdd} 6065.2p 0 6425.2p 0 6440.2p {vdd} 6925.2p {vdd} 6940.2p 0 7175.2p 0 7190.2p {vdd} 7300.2p {vdd} 7315.2p 0 7675.2p 0 7690.2p {vdd} 7800.2p {vdd} 7815.2p 0 7925.2p 0 7940.2p {vdd} 8175.2p {vdd} 8190.2p 0 8425.2p 0 8440.2p {vdd} 8800.2p {vdd} 8815.2p 0 8925.2p 0 8940.2p {vdd} 9050.2p {vdd} 9065.2p 0 9175.2p 0 9190.2p {vdd} 9300.2p {vdd} 9315.2p 0)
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

* the latch clocks move with ck8 and ck8b at each corner, and the slicer outputs with them, so each
* data change is taken as late as this corner's clock lands after its nominal edge
meas tran ck8_edge when v(ck8)=$&level rise=1 td=2n
meas tran ck8b_edge when v(ck8b)=$&level rise=1 td=2n
let shift_a = ck8_edge - 232.5p - 125p * floor((ck8_edge - 170p) / 125p)
let shift_b = ck8b_edge - 295p - 125p * floor((ck8b_edge - 232.5p) / 125p)
let clock_shift_a_ps = shift_a * 1e12
let clock_shift_b_ps = shift_b * 1e12
print clock_shift_a_ps clock_shift_b_ps

* the master closes between the two phases of its clock pair, so setup is taken to the first and
* hold to the second
meas tran clock_a when v(xdemux_a.msb_capture_clock_p)=$&level fall=1 td=2n
meas tran clock_a_late when v(xdemux_a.msb_capture_clock_n)=$&level rise=1 td=$&clock_a
meas tran clock_b when v(xdemux_b.msb_capture_clock_p)=$&level fall=1 td=2n
meas tran clock_b_late when v(xdemux_b.msb_capture_clock_n)=$&level rise=1 td=$&clock_b

* late output instants of each half, from which the decoder delay is read
meas tran grid_a when v(t_mid_a_source)=$&level rise=1 td=2n
meas tran grid_b when v(t_mid_b_source)=$&level rise=1 td=2n

* setup on the late outputs and hold on the early ones, at the demultiplexer inputs
meas tran msb_a_rise when v(msb_a)=$&level rise=1 td=2n
let arrival = msb_a_rise + shift_a
let setup_msb_a_rise_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran msb_a_rise_early when v(msb_a)=$&level rise=1 td=5.5n
let change = msb_a_rise_early + shift_a
let hold_msb_a_rise_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_msb_a_rise_ps hold_msb_a_rise_ps
let delay_msb_a_rise_ps = (msb_a_rise - grid_a - 125p * floor((msb_a_rise - grid_a) / 125p)) * 1e12
print delay_msb_a_rise_ps
meas tran msb_a_fall when v(msb_a)=$&level fall=1 td=2n
let arrival = msb_a_fall + shift_a
let setup_msb_a_fall_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran msb_a_fall_early when v(msb_a)=$&level fall=1 td=5.5n
let change = msb_a_fall_early + shift_a
let hold_msb_a_fall_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_msb_a_fall_ps hold_msb_a_fall_ps
let delay_msb_a_fall_ps = (msb_a_fall - grid_a - 125p * floor((msb_a_fall - grid_a) / 125p)) * 1e12
print delay_msb_a_fall_ps
meas tran lsb_a_rise when v(lsb_a)=$&level rise=1 td=2n
let arrival = lsb_a_rise + shift_a
let setup_lsb_a_rise_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran lsb_a_rise_early when v(lsb_a)=$&level rise=1 td=5.5n
let change = lsb_a_rise_early + shift_a
let hold_lsb_a_rise_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_lsb_a_rise_ps hold_lsb_a_rise_ps
let delay_lsb_a_rise_ps = (lsb_a_rise - grid_a - 125p * floor((lsb_a_rise - grid_a) / 125p)) * 1e12
print delay_lsb_a_rise_ps
meas tran lsb_a_fall when v(lsb_a)=$&level fall=1 td=2n
let arrival = lsb_a_fall + shift_a
let setup_lsb_a_fall_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran lsb_a_fall_early when v(lsb_a)=$&level fall=1 td=5.5n
let change = lsb_a_fall_early + shift_a
let hold_lsb_a_fall_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_lsb_a_fall_ps hold_lsb_a_fall_ps
let delay_lsb_a_fall_ps = (lsb_a_fall - grid_a - 125p * floor((lsb_a_fall - grid_a) / 125p)) * 1e12
print delay_lsb_a_fall_ps
meas tran flag_a_rise when v(flag_a)=$&level rise=1 td=2n
let arrival = flag_a_rise + shift_a
let setup_flag_a_rise_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran flag_a_rise_early when v(flag_a)=$&level rise=1 td=5.5n
let change = flag_a_rise_early + shift_a
let hold_flag_a_rise_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_flag_a_rise_ps hold_flag_a_rise_ps
meas tran flag_a_fall when v(flag_a)=$&level fall=1 td=2n
let arrival = flag_a_fall + shift_a
let setup_flag_a_fall_ps = (clock_a + 125p * ceil((arrival - clock_a) / 125p) - arrival) * 1e12
meas tran flag_a_fall_early when v(flag_a)=$&level fall=1 td=5.5n
let change = flag_a_fall_early + shift_a
let hold_flag_a_fall_ps = (change - clock_a_late - 125p * floor((change - clock_a_late) / 125p)) * 1e12
print setup_flag_a_fall_ps hold_flag_a_fall_ps
meas tran msb_b_rise when v(msb_b)=$&level rise=1 td=2n
let arrival = msb_b_rise + shift_b
let setup_msb_b_rise_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran msb_b_rise_early when v(msb_b)=$&level rise=1 td=5.5n
let change = msb_b_rise_early + shift_b
let hold_msb_b_rise_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_msb_b_rise_ps hold_msb_b_rise_ps
let delay_msb_b_rise_ps = (msb_b_rise - grid_b - 125p * floor((msb_b_rise - grid_b) / 125p)) * 1e12
print delay_msb_b_rise_ps
meas tran msb_b_fall when v(msb_b)=$&level fall=1 td=2n
let arrival = msb_b_fall + shift_b
let setup_msb_b_fall_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran msb_b_fall_early when v(msb_b)=$&level fall=1 td=5.5n
let change = msb_b_fall_early + shift_b
let hold_msb_b_fall_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_msb_b_fall_ps hold_msb_b_fall_ps
let delay_msb_b_fall_ps = (msb_b_fall - grid_b - 125p * floor((msb_b_fall - grid_b) / 125p)) * 1e12
print delay_msb_b_fall_ps
meas tran lsb_b_rise when v(lsb_b)=$&level rise=1 td=2n
let arrival = lsb_b_rise + shift_b
let setup_lsb_b_rise_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran lsb_b_rise_early when v(lsb_b)=$&level rise=1 td=5.5n
let change = lsb_b_rise_early + shift_b
let hold_lsb_b_rise_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_lsb_b_rise_ps hold_lsb_b_rise_ps
let delay_lsb_b_rise_ps = (lsb_b_rise - grid_b - 125p * floor((lsb_b_rise - grid_b) / 125p)) * 1e12
print delay_lsb_b_rise_ps
meas tran lsb_b_fall when v(lsb_b)=$&level fall=1 td=2n
let arrival = lsb_b_fall + shift_b
let setup_lsb_b_fall_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran lsb_b_fall_early when v(lsb_b)=$&level fall=1 td=5.5n
let change = lsb_b_fall_early + shift_b
let hold_lsb_b_fall_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_lsb_b_fall_ps hold_lsb_b_fall_ps
let delay_lsb_b_fall_ps = (lsb_b_fall - grid_b - 125p * floor((lsb_b_fall - grid_b) / 125p)) * 1e12
print delay_lsb_b_fall_ps
meas tran flag_b_rise when v(flag_b)=$&level rise=1 td=2n
let arrival = flag_b_rise + shift_b
let setup_flag_b_rise_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran flag_b_rise_early when v(flag_b)=$&level rise=1 td=5.5n
let change = flag_b_rise_early + shift_b
let hold_flag_b_rise_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_flag_b_rise_ps hold_flag_b_rise_ps
meas tran flag_b_fall when v(flag_b)=$&level fall=1 td=2n
let arrival = flag_b_fall + shift_b
let setup_flag_b_fall_ps = (clock_b + 125p * ceil((arrival - clock_b) / 125p) - arrival) * 1e12
meas tran flag_b_fall_early when v(flag_b)=$&level fall=1 td=5.5n
let change = flag_b_fall_early + shift_b
let hold_flag_b_fall_ps = (change - clock_b_late - 125p * floor((change - clock_b_late) / 125p)) * 1e12
print setup_flag_b_fall_ps hold_flag_b_fall_ps
let capture_setup_ps = min(setup_msb_a_rise_ps, min(setup_msb_a_fall_ps, min(setup_lsb_a_rise_ps, min(setup_lsb_a_fall_ps, min(setup_flag_a_rise_ps, min(setup_flag_a_fall_ps, min(setup_msb_b_rise_ps, min(setup_msb_b_fall_ps, min(setup_lsb_b_rise_ps, min(setup_lsb_b_fall_ps, min(setup_flag_b_rise_ps, setup_flag_b_fall_ps)))))))))))
let capture_hold_ps = min(hold_msb_a_rise_ps, min(hold_msb_a_fall_ps, min(hold_lsb_a_rise_ps, min(hold_lsb_a_fall_ps, min(hold_flag_a_rise_ps, min(hold_flag_a_fall_ps, min(hold_msb_b_rise_ps, min(hold_msb_b_fall_ps, min(hold_lsb_b_rise_ps, min(hold_lsb_b_fall_ps, min(hold_flag_b_rise_ps, hold_flag_b_fall_ps)))))))))))
print capture_setup_ps capture_hold_ps

* word capture, the later half's update before a ck1 edge and the earlier half's update after it
meas tran update_b when v(xdemux_b.load)=$&level fall=1 td=3.3n
meas tran word_edge when v(ck1)=$&level rise=1 td=3.5n
meas tran update_a when v(xdemux_a.load)=$&level fall=1 td=3.7n
* clock insertion, phase skew and clock to output of half a's msb capture flip-flop
meas tran capture_a when v(xdemux_a.msb_capture)=$&level cross=1 td=2n
meas tran ck8_fall when v(ck8)=$&level fall=1 td=2n
meas tran ckp_fall when v(ckp)=$&level fall=1 td=2n
let buffer_delay_ps = (ck8_fall - ckp_fall - 125p * floor((ck8_fall - ckp_fall) / 125p)) * 1e12
print buffer_delay_ps
let insertion_ps = (clock_a - ck8_fall - 125p * floor((clock_a - ck8_fall) / 125p)) * 1e12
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
shell PYTHONPATH=$ROOT python3 -m quoinrx.words words.vcd --sent 00020030022033020230322213310032021031223132301221131303022233320010012011013210112131103322013010212311233120310232321211113330 --errors 01001011101110011001010101111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110 --first 1295p --period 62.5p
.endc
.end
