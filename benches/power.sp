ilotrimfrontend supply power
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp
.option method=gear
.control
save i(vsup) v(vdd)
tran 1u 200u
meas tran idd avg i(vsup) from=100u to=200u
meas tran supply avg v(vdd) from=100u to=200u
let p_uw = -idd * supply * 1e6
echo "p_uw = $&p_uw"
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
