ilotrimfrontend supply power
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
* sink scales with the supply, exactly 1.00 uA at the set supply; it lets source stepping find the operating point
giib ibias 0 vdd 0 {1u/vdd}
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
