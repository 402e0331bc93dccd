* channel power-up from supply ramps of 10 us, 1 ms and 10 ms
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/trimdac.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.include $ROOT/circuits/refbuf.sp
.include $ROOT/circuits/channel.sp
.param code=96
.param tramp=10u

* supply ramp, tester sink and fixture as in the channel benches
vsup vdd 0 pwl(0 0 {tramp} {vdd})
.include $ROOT/benches/sink.sp
vsig sig 0 0
.include $ROOT/benches/fixture.sp

.option method=gear reltol=1e-4
.control
save v(vdd) i(vsup) v(xdut.rst) v(xdut.xbias.goodb) v(xdut.vcm) v(xdut.xs1.inn) v(xdut.xs1.inp) v(xdut.out1) v(vout)
foreach ramp 10e-6 1e-3 10e-3
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 6e-3
  let tcheck = $ramp + 5e-3
  echo "ramp $ramp s"
  tran 1u $&tstop 0 1u uic

  * supply-good and the release
  let goodb_over = v(xdut.xbias.goodb) - v(vdd) / 2
  meas tran t_good when goodb_over=0 fall=last
  meas tran t_release when v(xdut.rst)={0.9*vdd} fall=last
  meas tran sg_ramp_v find v(vdd) at=t_good
  let good_to_release_ms = 1e3 * (t_release - t_good)
  let release_after_ramp_ms = 1e3 * (t_release - $ramp)
  print sg_ramp_v good_to_release_ms release_after_ramp_ms

  * levels 5 ms after the end of the ramp, and their drift over the next 1 ms
  meas tran inn_check find v(xdut.xs1.inn) at=$&tcheck
  meas tran inp_check find v(xdut.xs1.inp) at=$&tcheck
  meas tran out1_check find v(xdut.out1) at=$&tcheck
  meas tran vout_check find v(vout) at=$&tcheck
  meas tran vcm_check find v(xdut.vcm) at=$&tcheck
  meas tran inn_end find v(xdut.xs1.inn) at=$&tstop
  meas tran inp_end find v(xdut.xs1.inp) at=$&tstop
  meas tran out1_end find v(xdut.out1) at=$&tstop
  meas tran vout_end find v(vout) at=$&tstop
  let inn_drift_mv = 1e3 * (inn_end - inn_check)
  let inp_drift_mv = 1e3 * (inp_end - inp_check)
  let out1_drift_mv = 1e3 * (out1_end - out1_check)
  let vout_drift_mv = 1e3 * (vout_end - vout_check)
  print inn_check inp_check out1_check vout_check vcm_check
  print inn_drift_mv inp_drift_mv out1_drift_mv vout_drift_mv
  meas tran idd_check find i(vsup) at=$&tcheck
  print idd_check
end
.endc
.end
