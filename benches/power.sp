ilotrimfrontend supply power
.include circuits/channel.sp
.param code=96

* power-up through the fast settle
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp
.option method=gear reltol=1e-4
.control
save i(vsup) v(vdd)
tran 0.5u 6m 5.5m 0.5u uic
meas tran idd avg i(vsup) from=5.6m to=6m
meas tran supply avg v(vdd) from=5.6m to=6m
let p_uw = -idd * supply * 1e6
echo "p_uw = $&p_uw"
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
