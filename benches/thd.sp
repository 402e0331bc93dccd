ilotrimfrontend distortion at 1.5 mV, 1 kHz
.include circuits/channel.sp
.param code=96

* power-up, then the tone once the fast settle has released
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1.5m 1k 5.5m)
.include benches/fixture.sp
.option method=gear reltol=1e-4
.control
save v(vout)
tran 0.5u 15.5m 5.5m 0.5u uic
linearize v(vout)
wrdata thd_vout.txt v(vout)
.endc
.end
