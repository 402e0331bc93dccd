* stage1 reset switches closed
.include $ROOT/circuits/stage1.sp
.option abstol=1e-14 itl1=2000 itl6=500
.param vcmv={3*vdd/8}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
iib ib1 0 0.25u
vrst rst 0 {vdd}
vrstb rstb 0 0

* replica of the PR unit at 50 pA
xrep vpr vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u ng=1
bpr vpr 0 i=25p*8.617e-5*(273.15+temper)

* sources through the tester's 1 kOhm
vsig sig 0 {vcmv}
rin sig vin 1k
rref vref sig 1k

xs vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1 stage1
vfb out1 fb1 0
cload out1 lref 6.3p
vlref lref 0 {vcmv}

.nodeset v(out1)={vcmv} v(xs.inn)={vcmv} v(xs.inp)={vcmv} v(xs.tail)={vdd-0.12}
.nodeset v(xs.fold_a)=0.2 v(xs.fold_b)=0.2 v(xs.rep)=0.2 v(xs.mirror)={vdd-0.5} v(xs.src_a)={vdd-0.19} v(xs.src_b)={vdd-0.19} v(ib1)={vdd-0.33}

.control
op

* on-conductance of each switch pair and the time constant it gives C1 and the whole input node
let g_inn = @n.xs.xrn.nsg13_hv_pmos[gds] + @n.xs.xrnn.nsg13_hv_nmos[gds]
let g_inp = @n.xs.xrp.nsg13_hv_pmos[gds] + @n.xs.xrpn.nsg13_hv_nmos[gds]
let ron_inn_mohm = 1e-6/g_inn
let ron_inp_mohm = 1e-6/g_inp
let tau_inn_us = 1e6*4e-12/g_inn
let tau_inp_us = 1e6*4e-12/g_inp
echo "ron_inn_mohm = $&ron_inn_mohm"
echo "ron_inp_mohm = $&ron_inp_mohm"
echo "tau_inn_us = $&tau_inn_us"
echo "tau_inp_us = $&tau_inp_us"
let tau_node_inp_us = 1e6*48e-12/g_inp
echo "tau_node_inp_us = $&tau_node_inp_us"
.endc
.end
