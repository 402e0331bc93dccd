* vcm buffer output impedance
.include $ROOT/circuits/bias.sp

* supply and tester sink
vdd vdd 0 {vdd}
giib ibias 0 vdd 0 {1u/vdd}

* receiving diodes
xd1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=4u ng=1
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=2.5u l=1u
xd3 idac idac vdd vdd sg13_lv_pmos w=36u l=4u ng=240

* test current into vcm
itest 0 vcm dc 0 ac 1

* settle pin low through 1 kOhm
vsettle setsig 0 0
rsettle setsig settle 1k

xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias

.control
ac dec 20 10 100meg
let z = mag(v(vcm))
let zc = 1 / (2 * pi * frequency * 6e-12)
let ratio = z / zc
meas ac ratio_peak max ratio
meas ac z_10hz find z at=10
let z_dc_mohm = z_10hz / 1e6
let peaking_db = 20 * log10(ratio_peak)
print z_dc_mohm peaking_db
.endc
.end
