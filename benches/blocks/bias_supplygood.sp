* bias block supply-good level
.include $ROOT/circuits/bias.sp

* swept supply and the tester's fixed 1 uA sink, which loses its current near vss
vdd vdd 0 {vdd}
bsink ibias 0 i = 1u * tanh(v(ibias) / 25m)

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
dc vdd 0.4 1.32 1m
let half = v(vdd) / 2
let good_over = v(xbias.good) - half
let goodb_under = half - v(xbias.goodb)
let balance = v(xbias.gd) - v(xbias.go)

* level on a rising supply
meas dc sg_level_v when good_over=0 rise=last
meas dc sg_goodb_v when goodb_under=0 rise=last
meas dc sg_balance_v when balance=0 rise=last
print sg_level_v sg_goodb_v sg_balance_v

* headroom of the comparator's tail at the level
meas dc tail_vds find v(xbias.gs) when balance=0 rise=last
print tail_vds
.endc
.end
