ilotrimfrontend gain and band modes at code 96
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
.csparam band_high = {band_pin}
.option keepopinfo
.control

* mid-band gain and corners
ac dec 20 0.1 100k
meas ac gain_db find vdb(vout) at=1k
let half = gain_db - 3.0103
meas ac fhi when vdb(vout)=$&half fall=last
meas ac flo when vdb(vout)=$&half rise=1
let fhi_khz = fhi / 1000
let idd_ua = -1e6 * op1.i(vsup)
echo "gain_db = $&gain_db"
echo "fhi_khz = $&fhi_khz"
echo "flo_hz = $&flo"
echo "idd_ua = $&idd_ua"

* headroom of AMP2's tail and of its folding sinks
let tail2_headroom_v = op1.v(vdd) - op1.v(xdut.xs2.tail)
let fold2_v = op1.v(xdut.xs2.f1)
echo "tail2_headroom_v = $&tail2_headroom_v"
echo "fold2_v = $&fold2_v"

* input-referred noise from 100 Hz to the mode's nominal upper corner
if band_high > 0.5
  noise v(vout) vsig dec 10 100 4.7k
else
  noise v(vout) vsig dec 10 100 12k
end
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
