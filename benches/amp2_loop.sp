* AMP2 loop gain, Tian probe
.include circuits/stage2.sp
vdd vdd 0 {vdd}
vcm vcm 0 0.5
iib ib2 0 250n
vo1 out1 0 dc 0.5

* replica of the trim bias at 0.33 pA per unit, copied to vpr by an ideal source
irep vrep 0 49.5p
xrep vrep vrep vcm vdd sg13_lv_pmos w=0.15u l=1u m=150
evpr vpr 0 vrep 0 1

* stage2 split at the OTA output, probe between the OTA and its network
xota vdd 0 vcm inn ib2 ota stage2_ota
xnet vdd 0 out1 vpr inn vout stage2_network
vprobe vout ota dc 0 ac 0
iprobe 0 vout dc 0 ac 0
cl vout 0 2p

.control
echo "amp2_loop: operating point"
op
let vpr_v = v(vpr)
let vout_dc = v(vout)
let inn_dc = v(inn)
echo "vpr_v = $&vpr_v"
echo "vout_dc = $&vout_dc"
echo "inn_dc = $&inn_dc"

* inject voltage, then current
echo "amp2_loop: ac sweeps"
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
let v1 = v(vout)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let v2 = v(vout)
let i2 = i(vprobe)

* combine the two runs
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k_db find loop_db at=1e3
let pm = 180 + ph_ugf
if pm > 180
  let pm = pm - 360
end
let ugf_khz = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_1khz_db = $&t1k_db"
.endc
.end
