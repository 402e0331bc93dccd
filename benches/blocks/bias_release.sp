* bias block release inside the channel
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
vsig sig 0 0
.include $ROOT/benches/fixture.sp

.option method=gear reltol=1e-4
.control
save v(vdd) v(xdut.rst) v(xdut.rstb) v(xdut.xbias.doneb) v(xdut.xbias.release)
tran 1u 5m 0 2u uic

* edges of the timer chain
meas tran t_doneb90 when v(xdut.xbias.doneb)={0.9*vdd} fall=last
meas tran t_doneb10 when v(xdut.xbias.doneb)={0.1*vdd} fall=last
meas tran t_rel10 when v(xdut.xbias.release)={0.1*vdd} rise=last
meas tran t_rel90 when v(xdut.xbias.release)={0.9*vdd} rise=last
let doneb_fall_us = 1e6 * (t_doneb10 - t_doneb90)
let release_rise_us = 1e6 * (t_rel90 - t_rel10)
print doneb_fall_us release_rise_us

* reset ramps
meas tran t_rst90 when v(xdut.rst)={0.9*vdd} fall=last
meas tran t_rst10 when v(xdut.rst)={0.1*vdd} fall=last
meas tran t_rstb10 when v(xdut.rstb)={0.1*vdd} rise=last
meas tran t_rstb90 when v(xdut.rstb)={0.9*vdd} rise=last
let timer_ms = 1e3 * t_rst90
let rst_fall_us = 1e6 * (t_rst10 - t_rst90)
let rstb_rise_us = 1e6 * (t_rstb90 - t_rstb10)
print timer_ms rst_fall_us rstb_rise_us

* hold states during the supply ramp
meas tran rst_min_held min v(xdut.rst) from=20u to=500u
meas tran rstb_max_held max v(xdut.rstb) from=0 to=500u
meas tran release_max_held max v(xdut.xbias.release) from=0 to=500u

.endc
.end
