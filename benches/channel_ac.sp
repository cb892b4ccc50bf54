channel ac response, differential drive and termination of 50 ohm per side
.include $ROOT/benches/channel.sp
.param wire_scale=1

vtxp source_p 0 dc 0 ac 1
vtxn source_n 0 dc 0 ac 1 180
rtxp source_p txp 50
rtxn source_n txn 50
xchannel txp txn rxp rxn 0 channel
rrxp rxp 0 50
rrxn rxn 0 50

.control
ac lin 320 100meg 32g
let s21_db = db(v(rxp) - v(rxn))
let loss_db = -s21_db
meas ac loss_8ghz_db find loss_db at=8g
meas ac loss_16ghz_db find loss_db at=16g
wrdata channel_ac.txt s21_db
.endc
.end
