ilotrimfrontend transient gain, 1 mV at 1 kHz
.include circuits/channel.sp
.param code=96

* power-up, then the tone once the fast settle has released
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1m 1k 5.5m)
.include benches/fixture.sp
.option method=gear reltol=1e-4
.control
save v(vout) v(sig)
tran 0.5u 11.5m 5.5m 0.5u uic
meas tran top max v(vout) from=9.5m to=11.5m
meas tran bottom min v(vout) from=9.5m to=11.5m
let gain_db = 20 * log10((top - bottom) / 2 / 1m)
echo "gain_db = $&gain_db"
.endc
.end
