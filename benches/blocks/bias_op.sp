* bias block operating point
.include $ROOT/circuits/bias.sp

* supply and tester sink
vdd vdd 0 {vdd}
giib ibias 0 vdd 0 {1u/vdd}

* receiving diodes
vm1 ib1d ib1 0
vm2 ib2d ib2 0
vm3 idacd idac 0
xd1 ib1d ib1d vdd vdd sg13_lv_pmos w=10u l=4u ng=1
xd2 ib2d ib2d vdd vdd sg13_lv_pmos w=2.5u l=1u
xd3 idacd idacd vdd vdd sg13_lv_pmos w=36u l=4u ng=240

* settle pin low through 1 kOhm
vsettle setsig 0 0
rsettle setsig settle 1k

xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias

.control
op
let ivdd = -i(vdd)
let vsd1 = v(vdd) - v(ib1)
let vsd2 = v(vdd) - v(ib2)
let vsd3 = v(vdd) - v(idac)
let own = ivdd - i(vm1) - i(vm2) - i(vm3)
let vcm_ratio = v(vcm) / v(vdd)
let buffer_offset_mv = 1000 * (v(vcm) - v(xbias.l3))
let tail_headroom = v(vdd) - v(xbias.tail)
let sink_vds = v(vcm) - v(xbias.sa)
let ladder_na = 1e9 * (i(vdd) * 0 + @n.xbias.xml1.nsg13_lv_pmos[ids])
print i(vm1) i(vm2) i(vm3)
print vsd1 vsd2 vsd3
print v(vcm) vcm_ratio buffer_offset_mv
print v(xbias.pt) v(xbias.ct)
print v(rst) v(rstb) v(xbias.vt) v(xbias.done) v(xbias.doneb)
print ivdd own tail_headroom sink_vds v(xbias.l3)
print v(xbias.ng) v(xbias.nref) v(xbias.a1) v(xbias.a3)
.endc
.end
