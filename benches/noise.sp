ilotrimfrontend input-referred noise, 100 Hz to 12 kHz
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
.option keepopinfo
.control
noise v(vout) vsig dec 20 100 12k 1

* per-device densities for the block shares
setplot noise1
set filetype=ascii
write noise_devices.raw

* total, and the noise efficiency factor on the whole supply current at 27 C
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
let itot = -op1.i(vsup)
let kt4 = 4 * 1.380649e-23 * 300.15
let ut = 1.380649e-23 * 300.15 / 1.602176634e-19
let nef = inoise_total * sqrt(2 * itot / (pi * ut * kt4 * 11.9e3))
let itot_ua = itot * 1e6
echo "nef = $&nef"
echo "itot_ua = $&itot_ua"
.endc
.end
