ilotrimfrontend leakage into the pseudo-resistor nodes at code 96
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 dc 0 ac 1
.include benches/fixture.sp
btemp temp 0 v=temper
.option keepopinfo
.control

ac dec 20 0.001 2k

* corner of each stage alone
let stage1_db = vdb(xdut.out1)
let stage2_db = vdb(vout) - vdb(xdut.out1)
meas ac stage1_mid find stage1_db at=1k
meas ac stage2_mid find stage2_db at=1k
let stage1_half = stage1_mid - 3.0103
let stage2_half = stage2_mid - 3.0103
meas ac flo1 when stage1_db=$&stage1_half rise=1
meas ac flo2 when stage2_db=$&stage2_half rise=1

* leakage into each pseudo-resistor node
* The bench holds these nodes at their settled levels through DC-only paths, so
* the current each hold carries is the node's leakage. PR1's share is taken of
* one unit's forward current, g Ut, with g from the corner of stage1 across
* C1 = 4 pF. PR2's share is taken of the chain's capacity n Ut/R2, with R2 from
* the corner of stage2 across C2fb = 0.5 pF and n from the hold diode of PR2's
* gate, a parallel of PR2's own unit at its working current (n = I/(gm Ut)).
* Each cap_cmim unit has 55 mOhm in series, so the current balance at AMP1's
* inputs sums terms of amperes and rounds to a few pA; with the 300 separate
* gate fingers of the extracted pair that rounding reaches 5 pA. The bench runs
* on the schematic of stage1, whose balance holds to a few fA.
let ut = 8.617333e-5 * (op1.v(temp) + 273.15)
let n_pr2 = abs(@n.xdut.xs2.xhd.nsg13_hv_pmos[ids]) / (abs(@n.xdut.xs2.xhd.nsg13_hv_pmos[gm]) * ut)
let pr1_forward = 2 * pi * flo1 * 4p * ut
let pr2_capacity = 2 * pi * flo2 * 0.5p * n_pr2 * ut
let leak_inn_pct = 100 * abs(op1.i(vhold_xdut_xs1_inn)) / pr1_forward
let leak_inp_pct = 100 * abs(op1.i(vhold_xdut_xs1_inp)) / pr1_forward
let leak_pr2_pct = 100 * abs(op1.i(vhold_xdut_xs2_inn)) / pr2_capacity
let pr2_capacity_fa = pr2_capacity * 1e15
echo "n_pr2 = $&n_pr2"
echo "pr2_capacity_fa = $&pr2_capacity_fa"
let pr1_forward_pa = pr1_forward * 1e12
echo "pr1_forward_pa = $&pr1_forward_pa"
echo "leak_inn_pct = $&leak_inn_pct"
echo "leak_inp_pct = $&leak_inp_pct"
echo "leak_pr2_pct = $&leak_pr2_pct"

* net current into the floating plate of the gain units
* With gain low it flows through the units into AMP2's inverting input. The 55
* mOhm on each unit's plus pin rounds this balance to about 10 fA, so the figure
* is read as the sum of the devices' currents only with ideal capacitors.
let leak_gp1_fa = 1e15 * op1.i(vhold_xdut_xs2_gp1)
echo "leak_gp1_fa = $&leak_gp1_fa"
.endc
.end
