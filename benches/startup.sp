ilotrimfrontend power-up through the fast settle
.include circuits/channel.sp
.param code=96
vsup vdd 0 pwl(0 0 10u {vdd})
* the tester's sink comes up with the supply
.include benches/sink.sp
vsig sig 0 0
.include benches/fixture.sp
.option method=gear reltol=1e-4
.control
save i(vsup) v(vout) v(xdut.out1) v(xdut.vcm) v(xdut.vpr) v(xdut.rst)
tran 1u 5.5m 0 1u uic
linearize i(vsup) v(vout) v(xdut.out1) v(xdut.vcm) v(xdut.vpr) v(xdut.rst)
wrdata startup.txt i(vsup) v(xdut.out1) v(vout) v(xdut.vcm) v(xdut.vpr) v(xdut.rst)
.endc
.end
