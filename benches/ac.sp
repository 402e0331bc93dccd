ilotrimfrontend ac response and operating point at code 96
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
btemp temp 0 v=temper
.option keepopinfo
.control

ac dec 20 0.001 1meg

* mid-band gain and corners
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
let pr1_pr2_ratio = flo1 / flo2
echo "gain_db = $&gain_db"
echo "fhi_khz = $&fhi_khz"
echo "flo_hz = $&flo"
echo "flo_stage1_hz = $&flo1"
echo "flo_stage2_hz = $&flo2"
echo "pr1_pr2_ratio = $&pr1_pr2_ratio"

* operating point
let vdd_v = op1.v(vdd)
let vcm_v = op1.v(xdut.vcm)
let vpr_v = op1.v(xdut.vpr)
let vsg_replica_v = vcm_v - vpr_v
let out1_v = op1.v(xdut.out1)
let vout_v = op1.v(vout)
let tail_headroom_v = vdd_v - op1.v(xdut.xs1.tail)
let idd_ua = -1e6 * op1.i(vsup)
echo "vcm_v = $&vcm_v"
echo "vpr_v = $&vpr_v"
echo "vsg_replica_v = $&vsg_replica_v"
echo "out1_v = $&out1_v"
echo "vout_v = $&vout_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "idd_ua = $&idd_ua"
.endc
.end
