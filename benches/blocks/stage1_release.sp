* stage1 reset release
.include $ROOT/circuits/stage1.sp
.option abstol=1e-14 itl1=2000 itl6=500
.param vcmv={3*vdd/8}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
iib ib1 0 0.25u
vrst rst 0 pwl(0 {vdd} 1m {vdd} 1.1m 0)
vrstb rstb 0 pwl(0 0 1m 0 1.1m {vdd})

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
.option method=gear reltol=1e-4

.control
save v(out1) v(xs.inn) v(xs.inp) v(vcm) v(rstb)
tran 2u 3m 0 5u

* print out1 and the input nodes before the release and 1.9 ms after it
meas tran out1_before find v(out1) at=0.9m
meas tran out1_after find v(out1) at=3m
meas tran inn_before find v(xs.inn) at=0.9m
meas tran inn_after find v(xs.inn) at=3m
meas tran inp_before find v(xs.inp) at=0.9m
meas tran inp_after find v(xs.inp) at=3m
let step_out1_mv = 1e3*(out1_after - out1_before)
let step_inn_mv = 1e3*(inn_after - inn_before)
let step_inp_mv = 1e3*(inp_after - inp_before)
echo "release_step_out1_mv = $&step_out1_mv"
echo "release_step_inn_mv = $&step_inn_mv"
echo "release_step_inp_mv = $&step_inp_mv"
.endc
.end
