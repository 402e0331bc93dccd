* channel recovery through the settle pin after a 50 mV input step
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/trimdac.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.include $ROOT/circuits/refbuf.sp
.include $ROOT/circuits/channel.sp
.param code=96

* supply ramp, tester sink and fixture as in the channel benches
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/sink.sp
vsig sig 0 pwl(0 0 5.5m 0 5.501m 50m)
.include $ROOT/benches/fixture.sp

* settle raised with the step, for 0.5 ms
.param settle_rise=5.5m settle_fall=6m
.csparam settle_fall={settle_fall}
.csparam check={settle_fall + 2m}

.option method=gear reltol=1e-4
.control
save v(vdd) v(settle) v(xdut.rst) v(xdut.rstb) v(xdut.xs1.inn) v(xdut.xs1.inp) v(xdut.out1) v(vout)
tran 1u 8.5m 0 1u uic

* levels before the step
meas tran out1_before find v(xdut.out1) at=5.49m
meas tran vout_before find v(vout) at=5.49m
meas tran inn_before find v(xdut.xs1.inn) at=5.49m

* reset asserted through the pulse
meas tran t_rst_up when v(xdut.rst)={0.9*vdd} rise=last
let rst_up_us = 1e6 * (t_rst_up - 5.5e-3)
meas tran out1_peak max v(xdut.out1) from=5.5m to=6m
print rst_up_us out1_peak

* return after the fall
let vout_error = abs(v(vout) - vout_before)
let out1_error = abs(v(xdut.out1) - out1_before)
meas tran t_vout_back when vout_error=10m cross=last
meas tran t_out1_back when out1_error=10m cross=last
let vout_back_ms = 1e3 * (t_vout_back - settle_fall)
let out1_back_ms = 1e3 * (t_out1_back - settle_fall)
print vout_back_ms out1_back_ms
meas tran vout_check find v(vout) at=$&check
meas tran out1_check find v(xdut.out1) at=$&check
meas tran inn_check find v(xdut.xs1.inn) at=$&check
let vout_shift_mv = 1e3 * (vout_check - vout_before)
let out1_shift_mv = 1e3 * (out1_check - out1_before)
let inn_shift_mv = 1e3 * (inn_check - inn_before)
print vout_shift_mv out1_shift_mv inn_shift_mv
.endc
.end
