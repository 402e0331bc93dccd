ilotrimfrontend input-referred noise, 100 Hz to 12 kHz
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
.control
op
noise v(vout) vsig dec 50 100 12k
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* supply current for the noise efficiency factor
tran 1u 100u
meas tran idd avg i(vsup) from=50u to=100u
let itot = -idd
let kt4 = 4 * 1.380649e-23 * 300.15
let ut = 1.380649e-23 * 300.15 / 1.602176634e-19
let nef = noise2.inoise_total * sqrt(2 * itot / (pi * ut * kt4 * 11.9e3))
echo "nef = $&nef"
let itot_ua = itot * 1e6
echo "itot_ua = $&itot_ua"
.endc
.end
