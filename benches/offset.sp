ilotrimfrontend output offset
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp
.option method=gear
.control
save v(vout) v(xdut.vcm)
tran 1u 200u
meas tran vout_dc avg v(vout) from=100u to=200u
meas tran vcm_dc avg v(xdut.vcm) from=100u to=200u
let vos_mv = (vout_dc - vcm_dc) * 1000
echo "vos_mv = $&vos_mv"
echo "vcm_v = $&vcm_dc"
.endc
.end
