ilotrimfrontend distortion at 1.5 mV, 1 kHz
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1.5m 1k)
.include benches/fixture.sp
.option method=gear
.control
save v(vout)
tran 1u 10m
linearize v(vout)
wrdata thd_vout.txt v(vout)
.endc
.end
