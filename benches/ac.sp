ilotrimfrontend ac response at code 96
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
.control
op
ac dec 50 0.001 1meg

* mid-band gain and upper corner
meas ac gain_db find vdb(vout) at=1k
let half = gain_db - 3.0103
meas ac fhi when vdb(vout)=$&half fall=last
meas ac flo when vdb(vout)=$&half rise=1

* corners of each stage alone
let stage1_db = vdb(xdut.out1)
let stage2_db = vdb(vout) - vdb(xdut.out1)
meas ac stage1_mid find stage1_db at=1k
meas ac stage2_mid find stage2_db at=1k
let stage1_half = stage1_mid - 3.0103
let stage2_half = stage2_mid - 3.0103
meas ac flo1 when stage1_db=$&stage1_half rise=1
meas ac flo2 when stage2_db=$&stage2_half rise=1

let fhi_khz = fhi / 1000
let pr2_pr1_ratio = flo2 / flo1
echo "gain_db = $&gain_db"
echo "fhi_khz = $&fhi_khz"
echo "flo_hz = $&flo"
echo "flo_stage1_hz = $&flo1"
echo "flo_stage2_hz = $&flo2"
echo "pr2_pr1_ratio = $&pr2_pr1_ratio"
.endc
.end
