* stage1 loop and closed-loop response
.include $ROOT/circuits/stage1.sp
.option abstol=1e-14 itl1=2000 itl6=500
.param vcmv={3*vdd/8}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
iib ib1 0 0.25u
vrst rst 0 0
vrstb rstb 0 {vdd}

* replica of the PR unit at the 1 Hz point (25 pS at VDS = 0)
xrep vpr vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u ng=1
bpr vpr 0 i=25p*8.617e-5*(273.15+temper)

* sources through the tester's 1 kOhm
vsig sig 0 {vcmv} ac 0
vrefsig refsig 0 {vcmv}
rin sig vin 1k
rref vref refsig 1k

* Tian probe between the OTA output and the feedback network
xs vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1 stage1
vprobe fb1 out1 dc 0 ac 0
iprobe 0 fb1 dc 0 ac 0

* AMP2's input capacitance into its virtual ground
cload out1 lref 6.3p
vlref lref 0 {vcmv}

.nodeset v(out1)={vcmv} v(fb1)={vcmv} v(xs.inn)={vcmv} v(xs.inp)={vcmv} v(xs.tail)={vdd-0.12}
.nodeset v(xs.fold_a)=0.2 v(xs.fold_b)=0.2 v(xs.rep)=0.2 v(xs.mirror)={vdd-0.5} v(xs.src_a)={vdd-0.19} v(xs.src_b)={vdd-0.19} v(ib1)={vdd-0.33}

.control
* loop at out1 = vcm (mid) and 25 mV above and below it, set by the probe's DC
alter vprobe dc = 0
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
let v1 = ac1.v(fb1)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(fb1)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k find loop_db at=1e3
meas ac t10 find loop_db at=10
let pm = 180 + ph_ugf
let ugf_khz = ugf/1e3
echo "pm_deg_mid = $&pm"
echo "ugf_khz_mid = $&ugf_khz"
echo "loop_gain_1khz_db_mid = $&t1k"
echo "loop_gain_10hz_db_mid = $&t10"

alter vprobe dc = -0.025
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
let v1 = ac3.v(fb1)
let i1 = ac3.i(vprobe)
let v2 = ac4.v(fb1)
let i2 = ac4.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k find loop_db at=1e3
meas ac t10 find loop_db at=10
let pm = 180 + ph_ugf
let ugf_khz = ugf/1e3
echo "pm_deg_high = $&pm"
echo "ugf_khz_high = $&ugf_khz"
echo "loop_gain_1khz_db_high = $&t1k"
echo "loop_gain_10hz_db_high = $&t10"

alter vprobe dc = 0.025
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
let v1 = ac5.v(fb1)
let i1 = ac5.i(vprobe)
let v2 = ac6.v(fb1)
let i2 = ac6.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k find loop_db at=1e3
meas ac t10 find loop_db at=10
let pm = 180 + ph_ugf
let ugf_khz = ugf/1e3
echo "pm_deg_low = $&pm"
echo "ugf_khz_low = $&ugf_khz"
echo "loop_gain_1khz_db_low = $&t1k"
echo "loop_gain_10hz_db_low = $&t10"

* closed loop from vin with the probe idle
alter vprobe dc = 0
alter vprobe ac = 0
alter iprobe ac = 0
alter vsig ac = 1
ac dec 20 1 10meg
let gain = mag(v(out1))
meas ac g1k find gain at=1e3
let g3 = g1k/sqrt(2)
meas ac bw_hz when gain=g3 fall=last
let bw_khz = bw_hz/1e3
echo "gain_1khz = $&g1k"
echo "bw_khz = $&bw_khz"
.endc
.end
