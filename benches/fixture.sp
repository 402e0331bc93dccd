* channel test fixture

* electrode and reference through the tester's 1 kOhm
rsig sig vin 1k
rref refsig vref 1k
vrefsig refsig 0 0

* trim code at CMOS levels through 1 kOhm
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

* settle pin through 1 kOhm, low unless a bench sets its pulse after this file
.param settle_rise=1e3 settle_fall=2e3
vsettle setsig 0 pwl(0 0 {settle_rise} 0 {settle_rise+1u} {vdd} {settle_fall} {vdd} {settle_fall+1u} 0)
rsettle setsig settle 1k

* mode pins at CMOS levels through 1 kOhm, low unless a bench sets them before this file
.param gain_pin=0 band_pin=0 refbuf_pin=0
vgain gainsig 0 {gain_pin*vdd}
rgain gainsig gain 1k
vband bandsig 0 {band_pin*vdd}
rband bandsig band 1k
vrefbuf refbufsig 0 {refbuf_pin*vdd}
rrefbuf refbufsig refbuf 1k

* sampling load
cload vout 0 2p

xdut vdd 0 ibias vin vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 settle gain band refbuf vout channel

