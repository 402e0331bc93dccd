ilotrimfrontend model: AMP1 loop gain, offset and input noise

* supply, common level, bias and PR gate from the model's earlier runs
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcmv}
vvpr vpr 0 {vprv}
iib ib1 0 {ib1}
vrst rst 0 0
vrstb rstb 0 {vdd}

* sources through the tester's 1 kOhm
vsig sig 0 {vcmv} ac 0
vrefsig refsig 0 {vcmv}
rin sig vin 1k
rref vref refsig 1k

* Tian probe between the OTA output and the feedback network
xs vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1 stage1
vprobe fb1 out1 dc 0 ac 0
iprobe 0 fb1 dc 0 ac 0

* AMP2's input capacitor into its virtual ground
cload out1 lref {c2in}
vlref lref 0 {vcmv}

* DC-only ties across PR1 and from inp to vcm, open above a few uHz
* They give the operating point that PR1 reaches in hours, with no
* effect on the response or the noise from 1 Hz up.
ltie_n xs.inn fb1 1e18
ltie_p xs.inp vcm 1e18

.control
* input offset with AMP1's DC loop closed
op
let vos_mv = 1e3 * (v(xs.inn) - v(vcm))
let out1_v = v(out1)
echo "vos_mv = $&vos_mv"
echo "out1_v = $&out1_v"

* loop gain from the two probe runs
alter vprobe ac = 1
ac dec 10 0.1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 10 0.1 100meg
let v1 = ac1.v(fb1)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(fb1)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata stage1_loop.txt loop_re loop_im

* input-referred noise density, 1 kOhm source included
alter iprobe ac = 0
alter vsig ac = 1
noise v(out1) vsig dec 20 100 12k
setplot previous
wrdata stage1_noise.txt inoise_spectrum
.endc
.end
