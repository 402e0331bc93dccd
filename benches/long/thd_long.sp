ilotrimfrontend distortion after 2 s of the tone
.include circuits/bias.sp
.include circuits/trimdac.sp
.include circuits/stage1.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1.5m 1k)
.include benches/fixture.sp
.option method=gear
.control
* level before the tone
op
let vout_dc_v = v(vout)
echo "vout_dc_v = $&vout_dc_v"

* last 10 ms of 2 s of the tone
save v(vout)
tran 20u 2.01 2.0 10u
linearize v(vout)
wrdata thd_vout.txt v(vout)
meas tran vout_mean avg v(vout) from=2.0 to=2.01
let shift_mv = 1000 * (vout_mean - vout_dc_v)
echo "vout_shift_mv = $&shift_mv"
.endc
.end
