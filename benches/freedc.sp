ilotrimfrontend operating point with every pseudo-resistor node free
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp

* 1 fA into AMP2's inverting input, for the DC margin
iinject 0 xdut.xs2.inn dc 0

.control
op

* level of each pseudo-resistor node and of the outputs
let inn1_v = v(xdut.xs1.inn)
let inp1_v = v(xdut.xs1.inp)
let out1_v = v(xdut.out1)
let inn2_v = v(xdut.xs2.inn)
let inp2_v = v(xdut.xs2.inp)
let vfb_v = v(xdut.xs2.vfb)
let ing_v = v(xdut.xrb.ing)
let vout_v = v(vout)
echo "inn1_v = $&inn1_v"
echo "inp1_v = $&inp1_v"
echo "out1_v = $&out1_v"
echo "inn2_v = $&inn2_v"
echo "inp2_v = $&inp2_v"
echo "vfb_v = $&vfb_v"
echo "ing_v = $&ing_v"
echo "vout_v = $&vout_v"

* vout with 1 fA more into AMP2's inverting input
alter iinject dc=1f
op
let vout_injected_v = v(vout)
echo "vout_injected_v = $&vout_injected_v"
.endc
.end
