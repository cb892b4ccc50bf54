channel pulse response, 62.5 ps pulse with 15 ps edges, 50 ohm per side at both ends
.include $ROOT/benches/channel.sp
.param wire_scale=1

vtxp source_p 0 pulse(0 1 100p 15p 15p 47.5p 10n)
vtxn source_n 0 pulse(0 -1 100p 15p 15p 47.5p 10n)
rtxp source_p txp 50
rtxn source_n txn 50
xchannel txp txn rxp rxn 0 channel
rrxp rxp 0 50
rrxn rxn 0 50

.control
tran 0.25p 2n 0 0.25p
let received = v(rxp) - v(rxn)
meas tran pulse_peak_v max received
wrdata channel_pulse.txt received
.endc
.end
