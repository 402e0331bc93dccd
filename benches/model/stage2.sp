ilotrimfrontend model: AMP2 loop gain and input noise

* supply, common level, bias and PR gate from the model's earlier runs
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
vvpr vpr 0 {vprv}
iib ib2 0 {ib2}
vrst rst 0 0
vrstb rstb 0 {vdd}

* mode pins
vgain gain 0 {gain_pin*vdd}
vband band 0 {band_pin*vdd}

* AMP1's output at its DC level
vin1 out1 0 {vcmv} ac 0

* Tian probe between the output and the feedback network, sampling load
xs vdd vss out1 vcm vpr ib2 rst rstb gain band vout fb2 stage2
vprobe fb2 vout dc 0 ac 0
iprobe 0 fb2 dc 0 ac 0
cload vout 0 2p

* DC-only ties across PR2 and the input filter, open above a few uHz
ltie_n xs.inn xs.vfb 1e18
ltie_p xs.inp vcm 1e18

* PR2's gate held at its design level, vfb less the replica VSG, because at
* slow, 0 C the solver cannot find the hold's sub-pA levels on its own
ltie_g xs.gpr gtie 1e18
vgtie gtie 0 {vprv}

* start from the levels that the power-up reaches
.nodeset v(xs.inn)={vcmv} v(xs.vfb)={vcmv} v(vout)={vcmv + 0.19} v(fb2)={vcmv + 0.19}
.nodeset v(xs.gpr)={vprv} v(xs.gdrv)={vprv} v(xs.hn)=0.23

.control
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"

* loop gain from the two probe runs
alter vprobe ac = 1
ac dec 10 0.1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 10 0.1 100meg
let v1 = ac1.v(fb2)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(fb2)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata stage2_loop.txt loop_re loop_im

* input-referred noise density at AMP1's output
alter iprobe ac = 0
alter vin1 ac = 1
noise v(vout) vin1 dec 20 100 12k
setplot previous
wrdata stage2_noise.txt inoise_spectrum
.endc
.end
