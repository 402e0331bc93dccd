* AMP1 loop gain, Tian probe

.option abstol=1e-14 itl1=2000 itl6=500
.include circuits/stage1.sp
.param vcmv=0.5 vprv=0.27
vdd vdd 0 {vdd}
vss vss 0 0
iib ib1 0 1u
vcm vcm 0 {vcmv}
vpr vpr 0 {vprv}
vsig sig 0 {vcmv}
rin sig vin 1k
rref vref sig 1k

* stage1 split at the OTA output, probe between the OTA and its feedback network
xota vdd vss inp inn ib1 ota stage1_ota
xnet vdd vss vin vref vcm vpr inp inn out1 stage1_network
vprobe out1 ota dc 0 ac 0
iprobe 0 out1 dc 0 ac 0

* stage2 input capacitance into its virtual ground
vload lref 0 {vcmv}
cload out1 lref 3.15p

.nodeset v(out1)={vcmv} v(inn)={vcmv+0.05} v(inp)={vcmv+0.05} v(xnet.prp)={vcmv+0.03} v(xnet.prn)={vcmv+0.03}
.nodeset v(xota.tail)={vdd-0.2} v(xota.fold_a)=0.27 v(xota.fold_b)=0.27 v(xota.nleg)=0.27 v(xota.vcn)=0.5 v(xota.nbias)=0.32 v(xota.mirror)={vdd-0.68} v(xota.vcp)={vdd-0.8} v(ib1)={vdd-0.45} v(xota.top_a)={vdd-0.35} v(xota.top_b)={vdd-0.35}

.control
* inject voltage, then current
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg

* combine the two runs
let v1 = ac1.v(out1)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out1)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac t1k_db find loop_db at=1e3
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_1khz_db = $&t1k_db"
.endc
.end
