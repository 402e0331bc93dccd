ilotrimfrontend AMP1 loop gain, Tian probe
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
.include benches/loop_fixture.sp

* AMP1's output to its feedback network through the probe; AMP2 closed
vprobe fb1 out1 dc 0 ac 0
iprobe 0 fb1 dc 0 ac 0
vclose2 fb2 vout 0

.control
* inject voltage, then current
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg

* combine the two runs
let v1 = ac1.v(fb1)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(fb1)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k_db find loop_db at=1e3
let pm = 180 + ph_ugf
if pm > 180
  let pm = pm - 360
end
let ugf_khz = ugf / 1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_1khz_db = $&t1k_db"
.endc
.end
