ilotrimfrontend model: bias and trim DAC against code

* supply and the tester's sink
vsup vdd 0 {vdd}
.include $ROOT/benches/sink.sp

* stage bias currents into diodes sized as the stages' own
vm1 ib1d ib1 0
vm2 ib2d ib2 0
xd1 ib1d ib1d vdd vdd sg13_lv_pmos w=10u l=4u ng=1
xd2 ib2d ib2d vdd vdd sg13_lv_pmos w=10u l=2u ng=10

* trim code at CMOS levels through 1 kOhm
.param code=0
et7 t7 0 vdd 0 {floor(code/128)-2*floor(code/256)}
et6 t6 0 vdd 0 {floor(code/64)-2*floor(code/128)}
et5 t5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
et4 t4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et3 t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 t0 0 vdd 0 {code-2*floor(code/2)}
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* settle pin low through 1 kOhm
vsettle setsig 0 0
rsettle setsig settle 1k

xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias
xdac vdd 0 idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vpr trimdac

* The supply-good and timer loops held in their working state (supply good,
* timer expired, reset open) through DC-only paths. From scratch the solver
* finds that state at some codes and not at others; the channel's own operating
* point, solved with the bias block free (freedc bench), shows that it exists.
lhold_good xbias.good hold_good 1e18
vhold_good hold_good 0 {vdd}
lhold_goodb xbias.goodb hold_goodb 1e18
vhold_goodb hold_goodb 0 0
lhold_vt xbias.vt hold_vt 1e18
vhold_vt hold_vt 0 {vdd}
lhold_done xbias.done hold_done 1e18
vhold_done hold_done 0 {vdd}
lhold_doneb xbias.doneb hold_doneb 1e18
vhold_doneb hold_doneb 0 0
lhold_release xbias.release hold_release 1e18
vhold_release hold_release 0 {vdd}
lhold_rst rst hold_rst 1e18
vhold_rst hold_rst 0 0
lhold_rstb rstb hold_rstb 1e18
vhold_rstb hold_rstb 0 {vdd}

.control
* common levels at code 0
op
let vcm_v = v(vcm)
let ib1_na = 1e9 * i(vm1)
let ib2_na = 1e9 * i(vm2)
echo "vcm_v = $&vcm_v"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
let irep0 = 1e12 * abs(@n.xdac.xmr.nsg13_hv_pmos[ids])
echo "irep_pa_0 = $&irep0"

* replica current and VSG at each single bit, and at high codes where the divider compresses
foreach code 1 2 4 8 16 32 64 128 160 192 224 255
  alterparam code = $code
  reset
  op
  let irep = 1e12 * abs(@n.xdac.xmr.nsg13_hv_pmos[ids])
  let vsg = v(vcm) - v(vpr)
  echo "irep_pa_$code = $&irep"
  echo "vsg_v_$code = $&vsg"
end
.endc
.end
