ilotrimfrontend output level
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp
.control
op

* vout above vcm; its spread over mismatch samples is the output offset
let vos_mv = 1000 * (v(vout) - v(xdut.vcm))
let vout_v = v(vout)
let out1_mv = 1000 * (v(xdut.out1) - v(xdut.vcm))
echo "vos_mv = $&vos_mv"
echo "vout_v = $&vout_v"
echo "out1_mv = $&out1_mv"
.endc
.end
