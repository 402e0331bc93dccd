* bias block settle pin
.include $ROOT/circuits/bias.sp

* supply ramp and tester sink
vdd vdd 0 pwl(0 0 10u {vdd})
vdl vdl 0 pwl(0 0 10u {vdd})
giib ibias 0 vdd 0 {1u/vdd}

* receiving diodes on their own supply
vm1 ib1d ib1 0
vm2 ib2d ib2 0
vm3 idacd idac 0
xd1 ib1d ib1d vdl vdl sg13_lv_pmos w=10u l=4u ng=1
xd2 ib2d ib2d vdl vdl sg13_lv_pmos w=2.5u l=1u
xd3 idacd idacd vdl vdl sg13_lv_pmos w=36u l=4u ng=240

* reset switch from a 48 pF input node to vcm
xsn inp rst vcm 0 sg13_lv_nmos w=0.15u l=0.13u
xsp inp rstb vcm vdl sg13_lv_pmos w=0.15u l=0.13u
cinp inp 0 48p
crst rst 0 5f
crstb rstb 0 5f

* settle pin through 1 kOhm, pulsed while the timer runs and again after the release
.param first_rise=1m first_fall=1.5m second_rise=5.2m second_fall=5.7m
vsettle setsig 0 pwl(0 0 {first_rise} 0 {first_rise+1u} {vdd} {first_fall} {vdd} {first_fall+1u} 0
+ {second_rise} 0 {second_rise+1u} {vdd} {second_fall} {vdd} {second_fall+1u} 0)
rsettle setsig settle 1k
.csparam second_rise={second_rise}
.csparam second_fall={second_fall}

xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias

.option method=gear reltol=1e-4
.control
save v(vdd) i(vdd) v(settle) v(rst) v(rstb) v(vcm) v(inp) v(xbias.doneb) v(xbias.release)
tran 0.5u 6.4m 0 1u

* the first pulse falls while the timer runs, so rst stays at vdd
meas tran rst_min_timer min v(rst) from=20u to=3m
meas tran t_timer when v(rst)={0.9*vdd} fall=1 td=20u
let timer_ms = 1e3 * t_timer
print rst_min_timer timer_ms

* reset asserted after the second rise
meas tran t_rst_up when v(rst)={0.9*vdd} rise=last
meas tran t_rstb_down when v(rstb)={0.1*vdd} fall=last
let rst_up_us = 1e6 * (t_rst_up - second_rise)
let rstb_down_us = 1e6 * (t_rstb_down - second_rise)
print rst_up_us rstb_down_us

* slow release after the second fall
meas tran t_rst90 when v(rst)={0.9*vdd} fall=last
meas tran t_rst10 when v(rst)={0.1*vdd} fall=last
meas tran t_rstb10 when v(rstb)={0.1*vdd} rise=last
meas tran t_rstb90 when v(rstb)={0.9*vdd} rise=last
let release_delay_us = 1e6 * (t_rst90 - second_fall)
let rst_fall_us = 1e6 * (t_rst10 - t_rst90)
let rstb_rise_us = 1e6 * (t_rstb90 - t_rstb10)
print release_delay_us rst_fall_us rstb_rise_us

* vcm and the reset node through the second pulse
meas tran vcm_before find v(vcm) at={second_rise - 10u}
meas tran vcm_max max v(vcm) from={second_rise} to=6.39m
meas tran vcm_min min v(vcm) from={second_rise} to=6.39m
let vcm_excursion_mv = 1e3 * max(vcm_max - vcm_before, vcm_before - vcm_min)
meas tran ivdd_before find i(vdd) at={second_rise - 10u}
meas tran ivdd_after find i(vdd) at=6.39m
let ivdd_change_pct = 100 * (ivdd_after / ivdd_before - 1)
print vcm_excursion_mv ivdd_change_pct
.endc
.end
