* stage1 input noise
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
vsig sig 0 {vcmv} ac 1
vrefsig refsig 0 {vcmv}
rin sig vin 1k
rref vref refsig 1k

* stage1 closed on itself, AMP2's input as load
xs vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1 stage1
vfb out1 fb1 0
cload out1 lref 6.3p
vlref lref 0 {vcmv}

.nodeset v(out1)={vcmv} v(xs.inn)={vcmv} v(xs.inp)={vcmv} v(xs.tail)={vdd-0.12}
.nodeset v(xs.fold_a)=0.2 v(xs.fold_b)=0.2 v(xs.rep)=0.2 v(xs.mirror)={vdd-0.5} v(xs.src_a)={vdd-0.19} v(xs.src_b)={vdd-0.19} v(ib1)={vdd-0.33}

.control
noise v(out1) vsig dec 20 100 12k 1
setplot noise2

* print the total, then every device's share in V
let vn = 1e6*inoise_total
echo "vn_uvrms = $&vn"
print all
.endc
.end
