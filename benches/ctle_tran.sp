ctle large-signal linearity at 8 ghz, codes 0 and 7, behind rx_term and loaded by eight sample-holds
.param wire_scale=1

vdd vdd 0 {vdd}
* bias contract reference, 20 ua a fin on its own supply, and the 0.45 v input cm reference
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias_ctle 80u
Nreference ibias_ctle ibias_ctle 0 0 nmos_lvt l=20n nfin=4
Creference ibias_ctle 0 2p
Vcm vcm_source 0 0.45
Rcm vcm_source vcm 5.1k
Ccm vcm 0 2p

* far end, 8 ghz sine, 50 ohm per side
Vfar_p far_p 0 sin(0.45 0.01 8e9)
Vfar_n far_n 0 sin(0.45 -0.01 8e9)
Rfar_p far_p padp 50
Rfar_n far_n padn 50

* static controls
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Rtrim low_source trim 1k
Rtrack high_source track 1k
Rtrackb low_source trackb 1k
Vpeak0 peak0_source 0 0
Vpeak1 peak1_source 0 0
Vpeak2 peak2_source 0 0
Rpeak0 peak0_source peak0 1k
Rpeak1 peak1_source peak1 1k
Rpeak2 peak2_source peak2 1k

Xterm padp padn inp inn trim vcm vdd 0 rx_term
Xctle inp inn outp outn peak2 peak1 peak0 ibias_ctle vdd 0 ctle

* eight sample-holds, all tracking
Xhold1 outp outn hold1p hold1n track trackb vdd 0 sample_hold
Xhold2 outp outn hold2p hold2n track trackb vdd 0 sample_hold
Xhold3 outp outn hold3p hold3n track trackb vdd 0 sample_hold
Xhold4 outp outn hold4p hold4n track trackb vdd 0 sample_hold
Xhold5 outp outn hold5p hold5n track trackb vdd 0 sample_hold
Xhold6 outp outn hold6p hold6n track trackb vdd 0 sample_hold
Xhold7 outp outn hold7p hold7n track trackb vdd 0 sample_hold
Xhold8 outp outn hold8p hold8n track trackb vdd 0 sample_hold

.nodeset v(ibias_ctle)=0.49

.control
op
let supply = v(vdd)
set supply_value = "$&supply"

foreach code 0 7
  let level0 = ($code % 2)*$supply_value
  let level1 = (floor($code/2) % 2)*$supply_value
  let level2 = (floor($code/4) % 2)*$supply_value
  alter vpeak0 dc = level0
  alter vpeak1 dc = level1
  alter vpeak2 dc = level2
  set small_gain = 0
  set previous_input = 0
  set previous_change = 0
  set found = 0
  set crossed = 0
  foreach amplitude 0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5
    alter @vfar_p[sin] = [ 0.45 $amplitude 8e9 ]
    alter @vfar_n[sin] = [ 0.45 -$amplitude 8e9 ]
    tran 0.5p 1.125n 0.5n
    let output = v(outp)-v(outn)
    let input = v(padp)-v(padn)
    * a failed meas keeps the value it had, so each one starts from -999 and is checked
    let output_high = -999
    let output_low = -999
    let input_high = -999
    let input_low = -999
    meas tran output_high max output from=0.5n to=1.125n
    meas tran output_low min output from=0.5n to=1.125n
    meas tran input_high max input from=0.5n to=1.125n
    meas tran input_low min input from=0.5n to=1.125n
    let unmeasured = (output_high = -999) + (output_low = -999) + (input_high = -999) + (input_low = -999)
    if unmeasured > 0
      echo error: no output or input swing at code $code and amplitude $amplitude
    end
    let gain = (output_high-output_low)/(input_high-input_low)
    let input_mv = (input_high-input_low)/2*1e3
    if $small_gain = 0
      set small_gain = "$&gain"
    end
    let change = db(gain/$small_gain)
    if $previous_input < 150
      if input_mv >= 150
        let gain_change_150mv_db_{$code} = $previous_change + (change-$previous_change)*(150-$previous_input)/(input_mv-$previous_input)
        print gain_change_150mv_db_{$code}
        set crossed = 1
      end
    end
    if $found = 0
      if change < -1
        let compression_mv_{$code} = $previous_input + (input_mv-$previous_input)*(-1-$previous_change)/(change-$previous_change)
        print compression_mv_{$code}
        set found = 1
      end
    end
    set previous_input = "$&input_mv"
    set previous_change = "$&change"
  end
  if $found = 0
    echo error: no 1 dB compression below 500 mV at code $code
  end
  if $crossed = 0
    echo error: the input never reached 150 mV at code $code
  end
end
.endc
.end
