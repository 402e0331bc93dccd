* stage1 operating point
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
vsig sig 0 {vcmv}
rin sig vin 1k
rref vref sig 1k

* stage1 closed on itself, AMP2's input as load
xs vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1 stage1
vfb out1 fb1 0
cload out1 lref 6.3p
vlref lref 0 {vcmv}

.nodeset v(out1)={vcmv} v(xs.inn)={vcmv} v(xs.inp)={vcmv} v(xs.tail)={vdd-0.12}
.nodeset v(xs.fold_a)=0.2 v(xs.fold_b)=0.2 v(xs.rep)=0.2 v(xs.mirror)={vdd-0.5} v(xs.src_a)={vdd-0.19} v(xs.src_b)={vdd-0.19} v(ib1)={vdd-0.33}
.control
op

* print each device: current, VGS, VDS, VDSAT, VDS - VDSAT and gm/ID (magnitudes)
let id = 1e6*abs(@n.xs.xmb.nsg13_lv_pmos[ids])
let vgs = abs(@n.xs.xmb.nsg13_lv_pmos[vgs])
let vds = abs(@n.xs.xmb.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xs.xmb.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmb.nsg13_lv_pmos[gm]/abs(@n.xs.xmb.nsg13_lv_pmos[ids])
echo "xmb_id_ua = $&id"
echo "xmb_vgs = $&vgs"
echo "xmb_vds = $&vds"
echo "xmb_vdsat = $&vdsat"
echo "xmb_margin = $&margin"
echo "xmb_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmt1.nsg13_lv_pmos[ids])
let vgs = abs(@n.xs.xmt1.nsg13_lv_pmos[vgs])
let vds = abs(@n.xs.xmt1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xs.xmt1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmt1.nsg13_lv_pmos[gm]/abs(@n.xs.xmt1.nsg13_lv_pmos[ids])
echo "xmt1_id_ua = $&id"
echo "xmt1_vgs = $&vgs"
echo "xmt1_vds = $&vds"
echo "xmt1_vdsat = $&vdsat"
echo "xmt1_margin = $&margin"
echo "xmt1_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xm1.nsg13_hv_pmos[ids])
let vgs = abs(@n.xs.xm1.nsg13_hv_pmos[vgs])
let vds = abs(@n.xs.xm1.nsg13_hv_pmos[vds])
let vdsat = abs(@n.xs.xm1.nsg13_hv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xm1.nsg13_hv_pmos[gm]/abs(@n.xs.xm1.nsg13_hv_pmos[ids])
echo "xm1_id_ua = $&id"
echo "xm1_vgs = $&vgs"
echo "xm1_vds = $&vds"
echo "xm1_vdsat = $&vdsat"
echo "xm1_margin = $&margin"
echo "xm1_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xm2.nsg13_hv_pmos[ids])
let vgs = abs(@n.xs.xm2.nsg13_hv_pmos[vgs])
let vds = abs(@n.xs.xm2.nsg13_hv_pmos[vds])
let vdsat = abs(@n.xs.xm2.nsg13_hv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xm2.nsg13_hv_pmos[gm]/abs(@n.xs.xm2.nsg13_hv_pmos[ids])
echo "xm2_id_ua = $&id"
echo "xm2_vgs = $&vgs"
echo "xm2_vds = $&vds"
echo "xm2_vdsat = $&vdsat"
echo "xm2_margin = $&margin"
echo "xm2_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmca.nsg13_hv_nmos[ids])
let vgs = abs(@n.xs.xmca.nsg13_hv_nmos[vgs])
let vds = abs(@n.xs.xmca.nsg13_hv_nmos[vds])
let vdsat = abs(@n.xs.xmca.nsg13_hv_nmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmca.nsg13_hv_nmos[gm]/abs(@n.xs.xmca.nsg13_hv_nmos[ids])
echo "xmca_id_ua = $&id"
echo "xmca_vgs = $&vgs"
echo "xmca_vds = $&vds"
echo "xmca_vdsat = $&vdsat"
echo "xmca_margin = $&margin"
echo "xmca_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmcb.nsg13_hv_nmos[ids])
let vgs = abs(@n.xs.xmcb.nsg13_hv_nmos[vgs])
let vds = abs(@n.xs.xmcb.nsg13_hv_nmos[vds])
let vdsat = abs(@n.xs.xmcb.nsg13_hv_nmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmcb.nsg13_hv_nmos[gm]/abs(@n.xs.xmcb.nsg13_hv_nmos[ids])
echo "xmcb_id_ua = $&id"
echo "xmcb_vgs = $&vgs"
echo "xmcb_vds = $&vds"
echo "xmcb_vdsat = $&vdsat"
echo "xmcb_margin = $&margin"
echo "xmcb_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmpa.nsg13_lv_pmos[ids])
let vgs = abs(@n.xs.xmpa.nsg13_lv_pmos[vgs])
let vds = abs(@n.xs.xmpa.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xs.xmpa.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmpa.nsg13_lv_pmos[gm]/abs(@n.xs.xmpa.nsg13_lv_pmos[ids])
echo "xmpa_id_ua = $&id"
echo "xmpa_vgs = $&vgs"
echo "xmpa_vds = $&vds"
echo "xmpa_vdsat = $&vdsat"
echo "xmpa_margin = $&margin"
echo "xmpa_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmpb.nsg13_lv_pmos[ids])
let vgs = abs(@n.xs.xmpb.nsg13_lv_pmos[vgs])
let vds = abs(@n.xs.xmpb.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xs.xmpb.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmpb.nsg13_lv_pmos[gm]/abs(@n.xs.xmpb.nsg13_lv_pmos[ids])
echo "xmpb_id_ua = $&id"
echo "xmpb_vgs = $&vgs"
echo "xmpb_vds = $&vds"
echo "xmpb_vdsat = $&vdsat"
echo "xmpb_margin = $&margin"
echo "xmpb_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmv.nsg13_lv_pmos[ids])
let vgs = abs(@n.xs.xmv.nsg13_lv_pmos[vgs])
let vds = abs(@n.xs.xmv.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xs.xmv.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmv.nsg13_lv_pmos[gm]/abs(@n.xs.xmv.nsg13_lv_pmos[ids])
echo "xmv_id_ua = $&id"
echo "xmv_vgs = $&vgs"
echo "xmv_vds = $&vds"
echo "xmv_vdsat = $&vdsat"
echo "xmv_margin = $&margin"
echo "xmv_gm_id = $&gmid"
let id = 1e6*abs(@n.xs.xmv0.nsg13_hv_nmos[ids])
let vgs = abs(@n.xs.xmv0.nsg13_hv_nmos[vgs])
let vds = abs(@n.xs.xmv0.nsg13_hv_nmos[vds])
let vdsat = abs(@n.xs.xmv0.nsg13_hv_nmos[vdss])
let margin = vds - vdsat
let gmid = @n.xs.xmv0.nsg13_hv_nmos[gm]/abs(@n.xs.xmv0.nsg13_hv_nmos[ids])
echo "xmv0_id_ua = $&id"
echo "xmv0_vgs = $&vgs"
echo "xmv0_vds = $&vds"
echo "xmv0_vdsat = $&vdsat"
echo "xmv0_margin = $&margin"
echo "xmv0_gm_id = $&gmid"

* print the headroom, supply current, input capacitance and output level
let tail_vsd = v(vdd) - v(xs.tail)
let sink_a_ua = 1e6*(abs(@n.xs.xm1.nsg13_hv_pmos[ids]) + abs(@n.xs.xmca.nsg13_hv_nmos[ids]))
let idd = -1e6*i(vdd)
let cin_pf = 1e12*(@n.xs.xm2.nsg13_hv_pmos[cgg] + abs(@n.xs.xprn.nsg13_hv_pmos[cdd]) + @n.xs.xprn.nsg13_hv_pmos[cjd] + abs(@n.xs.xrn.nsg13_hv_pmos[cdd]) + @n.xs.xrn.nsg13_hv_pmos[cjd] + 20e-15)
let out1_offset_mv = 1e3*(v(out1) - v(vcm))
echo "tail_vsd = $&tail_vsd"
echo "sink_a_ua = $&sink_a_ua"
echo "idd_ua = $&idd"
echo "cin_pf = $&cin_pf"
echo "out1_offset_mv = $&out1_offset_mv"
print v(xs.tail) v(xs.fold_a) v(xs.fold_b) v(xs.mirror) v(out1) v(xs.inn) v(xs.inp) v(vcm) v(vpr) v(ib1) v(xs.vcn) v(xs.rep) v(xs.src_a) v(xs.src_b)
.endc
.end
