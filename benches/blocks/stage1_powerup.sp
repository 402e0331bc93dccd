* stage1 in the channel through the power-up
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/trimdac.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.include $ROOT/circuits/refbuf.sp
.include $ROOT/circuits/channel.sp
.param code=96
vsup vdd 0 pwl(0 0 10u {vdd})
iib ibias 0 pwl(0 0 10u 1u)
vsig sig 0 0
.include $ROOT/benches/fixture.sp
.option method=gear reltol=1e-4

.control
save v(xdut.xs1.inn) v(xdut.xs1.inp) v(xdut.out1) v(xdut.vcm)
* Limit the step to 0.5 us: with 2 us the run stops with "timestep too small"
* at the comparator edge of the fast settle at some corners.
tran 1u 3m 0 0.5u uic

* gap of each input node to its reset level
let gap_inn = 1e3*(v(xdut.xs1.inn) - v(xdut.out1))
let gap_inp = 1e3*(v(xdut.xs1.inp) - v(xdut.vcm))
meas tran gap_inp_200us_mv find gap_inp at=0.2m
meas tran gap_inp_500us_mv find gap_inp at=0.5m
meas tran gap_inn_1ms_mv find gap_inn at=1m
meas tran gap_inp_1ms_mv find gap_inp at=1m
meas tran gap_inn_3ms_mv find gap_inn at=3m
meas tran gap_inp_3ms_mv find gap_inp at=3m
meas tran out1_1ms find v(xdut.out1) at=1m
meas tran out1_3ms find v(xdut.out1) at=3m
let release_step_out1_mv = 1e3*(out1_3ms - out1_1ms)
echo "gap_inp_200us_mv = $&gap_inp_200us_mv"
echo "gap_inp_500us_mv = $&gap_inp_500us_mv"
echo "gap_inn_1ms_mv = $&gap_inn_1ms_mv"
echo "gap_inp_1ms_mv = $&gap_inp_1ms_mv"
echo "gap_inn_3ms_mv = $&gap_inn_3ms_mv"
echo "gap_inp_3ms_mv = $&gap_inp_3ms_mv"
echo "release_step_out1_mv = $&release_step_out1_mv"
.endc
.end
