* bias block power-up and fast settle
.include $ROOT/circuits/bias.sp
.param tramp=10u
.param tstop={tramp + 5.5m}
.csparam tstop={tstop}
.csparam tend={tstop - 10u}
.csparam tramp={tramp}

* supply ramp and tester sink
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdl vdl 0 pwl(0 0 {tramp} {vdd})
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

* settle pin low through 1 kOhm
vsettle setsig 0 0
rsettle setsig settle 1k

xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias

.option method=gear reltol=1e-4
.control
save v(vdd) i(vdd) i(vm1) i(vm2) i(vm3) v(vcm) v(rst) v(rstb) v(inp) v(xbias.vt) v(xbias.done) v(xbias.doneb) v(xbias.release) v(xbias.ct) v(xbias.goodb)
tran 0.5u $&tstop 0 1u
let ivdd = -i(vdd)
meas tran ib1_end find i(vm1) at=$&tend
meas tran ib2_end find i(vm2) at=$&tend
meas tran idac_end find i(vm3) at=$&tend
meas tran ivdd_end find ivdd at=$&tend
let e1 = abs(i(vm1) / ib1_end - 1)
let e2 = abs(i(vm2) / ib2_end - 1)
let e3 = abs(i(vm3) / idac_end - 1)
let e0 = abs(ivdd / ivdd_end - 1)
meas tran t1 when e1=0.05 cross=last
meas tran t2 when e2=0.05 cross=last
meas tran t3 when e3=0.05 cross=last
meas tran t0 when e0=0.05 cross=last
let t_start_us = 1e6 * max(max(t1, t2), max(t3, t0))
print t_start_us
meas tran rst_20us find v(rst) at=20u
meas tran rstb_20us find v(rstb) at=20u
meas tran rst_min_run min v(rst) from=10u to=500u
meas tran t_rst90 when v(rst)={0.9*vdd} fall=last
meas tran t_rst10 when v(rst)={0.1*vdd} fall=last
meas tran t_rstb10 when v(rstb)={0.1*vdd} rise=last
meas tran t_rstb90 when v(rstb)={0.9*vdd} rise=last
let timer_ms = 1e3 * t_rst90
let goodb_over = v(xbias.goodb) - v(vdd) / 2
meas tran t_good when goodb_over=0 fall=last
meas tran sg_ramp_v find v(vdd) at=t_good
let good_to_release_ms = 1e3 * (t_rst90 - t_good)
let after_ramp_ms = 1e3 * (t_rst90 - tramp)
print sg_ramp_v good_to_release_ms after_ramp_ms
let rst_fall_us = 1e6 * (t_rst10 - t_rst90)
let rstb_rise_us = 1e6 * (t_rstb90 - t_rstb10)
print timer_ms rst_fall_us rstb_rise_us
meas tran vcm_final find v(vcm) at=$&tend
meas tran vcm_max max v(vcm) from={t_rst90} to=$&tend
meas tran vcm_min min v(vcm) from={t_rst90} to=$&tend
meas tran inp_final find v(inp) at=$&tend
let vcm_kick_mv = 1e3 * max(vcm_max - vcm_final, vcm_final - vcm_min)
let inp_shift_mv = 1e3 * (inp_final - vcm_final)
print vcm_kick_mv inp_shift_mv
meas tran ivdd_max max ivdd from=100u to=$&tend
meas tran ivdd_min min ivdd from=100u to=$&tend
let ivdd_final = ivdd_end
let ivdd_dev_pct = 100 * max(ivdd_max / ivdd_end - 1, 1 - ivdd_min / ivdd_end)
print ivdd_final ivdd_dev_pct
.endc
.end
