* stage1 leakage into the input nodes
.include $ROOT/circuits/stage1.sp
.option abstol=1e-15 reltol=1e-5 vntol=1e-9 itl1=5000 itl6=1000
.param vcmv={3*vdd/8}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
iib ib1 0 0.25u
vrst rst 0 0
vrstb rstb 0 {vdd}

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

* thermal voltage at the run's temperature
but ut 0 v=8.617e-5*(273.15+temper)

.nodeset v(out1)={vcmv} v(xs.inn)={vcmv} v(xs.inp)={vcmv} v(xs.tail)={vdd-0.12}
.nodeset v(xs.fold_a)=0.2 v(xs.fold_b)=0.2 v(xs.rep)=0.2 v(xs.mirror)={vdd-0.5} v(xs.src_a)={vdd-0.19} v(xs.src_b)={vdd-0.19} v(ib1)={vdd-0.33}

.control
op

* leakage share from the DC drop across each PR unit
* The drop is only as good as the solver's voltage tolerance (reltol 1e-5, about
* 5 uV here), and on a 40 GOhm node the op stops with a residual of one to two
* millivolts, so this share is an upper bound.
let ut = v(ut)
let drop_inn_mv = 1e3*(v(xs.inn) - v(fb1))
let drop_inp_mv = 1e3*(v(xs.inp) - v(vcm))
let drop_share_inn_pct = 100*(1 - exp(-abs(v(xs.inn) - v(fb1))/ut))
let drop_share_inp_pct = 100*(1 - exp(-abs(v(xs.inp) - v(vcm))/ut))
echo "drop_inn_mv = $&drop_inn_mv"
echo "drop_inp_mv = $&drop_inp_mv"
echo "drop_share_inn_pct = $&drop_share_inn_pct"
echo "drop_share_inp_pct = $&drop_share_inp_pct"

* leakage share from the modelled currents of every device terminal on the node
let iforward = @n.xrep.nsg13_hv_pmos[ids]
let leak_inn = abs(@n.xs.xm2.nsg13_hv_pmos[igs] + @n.xs.xm2.nsg13_hv_pmos[igd] + @n.xs.xm2.nsg13_hv_pmos[igb]) + abs(@n.xs.xrn.nsg13_hv_pmos[ijd] + @n.xs.xrn.nsg13_hv_pmos[igd]) + abs(@n.xs.xrnn.nsg13_hv_nmos[ijd] + @n.xs.xrnn.nsg13_hv_nmos[igd]) + abs(@n.xs.xprn.nsg13_hv_pmos[ijd] + @n.xs.xprn.nsg13_hv_pmos[igd])
let leak_inp = abs(@n.xs.xm1.nsg13_hv_pmos[igs] + @n.xs.xm1.nsg13_hv_pmos[igd] + @n.xs.xm1.nsg13_hv_pmos[igb]) + abs(@n.xs.xrp.nsg13_hv_pmos[ijd] + @n.xs.xrp.nsg13_hv_pmos[igd]) + abs(@n.xs.xrpn.nsg13_hv_nmos[ijd] + @n.xs.xrpn.nsg13_hv_nmos[igd]) + abs(@n.xs.xprp.nsg13_hv_pmos[ijd] + @n.xs.xprp.nsg13_hv_pmos[igd])
let pr_forward_pa = 1e12*iforward
let leak_inn_fa = 1e15*leak_inn
let leak_inp_fa = 1e15*leak_inp
let leak_share_inn_pct = 100*leak_inn/iforward
let leak_share_inp_pct = 100*leak_inp/iforward
let pr_vsg_v = v(vcm) - v(vpr)
echo "pr_forward_pa = $&pr_forward_pa"
echo "pr_vsg_v = $&pr_vsg_v"
echo "leak_inn_fa = $&leak_inn_fa"
echo "leak_inp_fa = $&leak_inp_fa"
echo "leak_share_inn_pct = $&leak_share_inn_pct"
echo "leak_share_inp_pct = $&leak_share_inp_pct"
.endc
.end
