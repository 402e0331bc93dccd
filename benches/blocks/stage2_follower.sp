stage2 gpr follower offset with the fast settle active
.include $ROOT/circuits/stage2.sp

* supply, common level and bias
vdd vdd 0 {vdd}
vcm vcm 0 {0.375*vdd}
iib ib2 0 250n
vrst rst 0 {vdd}
vrstb rstb 0 0
vgain gain 0 0
vband band 0 0

* trim bias at the 1 Hz code, 0.65 pA per unit
irep vpr 0 50p
xrep vpr vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u m=77

vo1 out1 0 0.6
x1 vdd 0 out1 vcm vpr ib2 rst rstb gain band vout vout stage2
cl vout 0 2p

.include $ROOT/benches/blocks/stage2_nodeset.inc

.control
echo "stage2_follower: operating point"
op
let vpr_v = v(vpr)
let offset_mv = (v(x1.gdrv) - v(vpr))*1000
let gpr_mv = (v(x1.gpr) - v(vpr))*1000
let od_v = v(x1.od)
let hn_v = v(x1.hn)
echo "vpr_v = $&vpr_v"
echo "follower_offset_mv = $&offset_mv"
echo "gpr_minus_vpr_mv = $&gpr_mv"
echo "od_v = $&od_v"
echo "hn_v = $&hn_v"
.endc
.end
