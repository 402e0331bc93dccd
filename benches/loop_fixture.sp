* the channel's blocks with each feedback loop open to a probe

* electrode, reference and trim code as in the channel fixture
rsig sig vin 1k
rref refsig vref 1k
vrefsig refsig 0 0
vsig sig 0 0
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
vsettle setsig 0 0
rsettle setsig settle 1k
.param gain_pin=0 band_pin=0 refbuf_pin=0
vgain gainsig 0 {gain_pin*vdd}
rgain gainsig gain 1k
vband bandsig 0 {band_pin*vdd}
rband bandsig band 1k
vrefbuf refbufsig 0 {refbuf_pin*vdd}
rrefbuf refbufsig refbuf 1k

* blocks as in the channel, each output apart from its feedback network
xbias vdd 0 ibias settle vcm rst rstb ib1 ib2 idac ib3 bias
xdac vdd 0 idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vpr trimdac
xrb vdd 0 vref vcm ib3 rst rstb refbuf vrefb refbuf
xs1 vdd 0 vin vrefb vcm vpr ib1 rst rstb out1 fb1 stage1
xs2 vdd 0 out1 vcm vpr ib2 rst rstb gain band vout fb2 stage2
cload vout 0 2p
