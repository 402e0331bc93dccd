* bias block release after slow supply ramps
.include $ROOT/circuits/bias.sp
.param tramp=1m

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
save v(vdd) v(rst) v(vcm) v(xbias.goodb)
foreach ramp 1e-3 10e-3
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 5e-3
  echo "ramp $ramp s"
  tran 1u $&tstop 0 2u

  * supply-good on the rising supply, then the start of the release
  let goodb_over = v(xbias.goodb) - v(vdd) / 2
  meas tran t_good when goodb_over=0 fall=last
  meas tran sg_ramp_v find v(vdd) at=t_good
  meas tran t_release when v(rst)={0.9*vdd} fall=last
  let good_to_release_ms = 1e3 * (t_release - t_good)
  let release_after_ramp_ms = 1e3 * (t_release - $ramp)
  print sg_ramp_v good_to_release_ms release_after_ramp_ms

  * vcm from the start of the release on
  meas tran vcm_release find v(vcm) at=t_release
  meas tran vcm_end find v(vcm) at=$&tstop
  let vcm_rise_after_release_mv = 1e3 * (vcm_end - vcm_release)
  print vcm_rise_after_release_mv
end
.endc
.end
