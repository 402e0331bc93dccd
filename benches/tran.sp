ilotrimfrontend transient gain, 1 mV at 1 kHz
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1m 1k)
.include benches/fixture.sp
.option method=gear
.control
save v(vout) v(sig)
tran 2u 6m
meas tran top max v(vout) from=4m to=6m
meas tran bottom min v(vout) from=4m to=6m
let gain_db = 20 * log10((top - bottom) / 2 / 1m)
echo "gain_db = $&gain_db"
.endc
.end
