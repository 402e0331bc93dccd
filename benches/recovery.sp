ilotrimfrontend recovery from a 50 mV input step
.include circuits/channel.sp
.param code=96

* power-up, then two 50 mV steps at vin: the first inside a 0.5 ms settle
* pulse, the second 3 ms later without one
.param first_step=6m second_step=9m
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 pwl(0 0 {first_step} 0 {first_step+1u} 50m {second_step} 50m {second_step+1u} 100m)
.include benches/fixture.sp
.param settle_rise={first_step-50u} settle_fall={first_step+450u}
.option method=gear reltol=1e-4
.control
save v(vout) v(settle) v(sig)
* A 2 us step keeps the 100 ms after the second step within a few minutes.
tran 2u 109.1m 5.5m 2u uic
linearize v(vout) v(settle) v(sig)
wrdata recovery.txt v(vout) v(settle) v(sig)
.endc
.end
