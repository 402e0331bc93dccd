ilotrimfrontend distortion at 0.19 mV, 1 kHz, gain 1100
.include circuits/channel.sp
.param code=96

* power-up in the 1100 mode, then the tone once the fast settle has released
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 0.19m 1k 5.5m)
.include benches/fixture.sp
.param gain_pin=1
.option method=gear reltol=1e-4
.control
save v(vout)
tran 0.5u 15.5m 5.5m 0.5u uic
linearize v(vout)
wrdata thd_vout.txt v(vout)
.endc
.end
