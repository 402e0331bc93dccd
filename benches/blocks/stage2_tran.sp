stage2 output tone from the end of the fast settle: gain, upper corner, THD, drift
.include $ROOT/circuits/stage2.sp
.param tone=15.4m probe=1.54m

* supply, common level and bias
vdd vdd 0 {vdd}
vcm vcm 0 {0.375*vdd}
iib ib2 0 250n

* fast settle released at 1 ms over 200 us
vrst rst 0 pwl(0 {vdd} 1m {vdd} 1.2m 0)
vrstb rstb 0 pwl(0 0 1m 0 1.2m {vdd})
vgain gain 0 0
vband band 0 0

* trim bias at the 1 Hz code, 0.65 pA per unit
irep vpr 0 50p
xrep vpr vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u m=77

* 1 kHz tone for 0.21 V peak at vout, 10 kHz probe for the upper corner
vo1 out1 mid dc 0 sin(0 {tone} 1k 2m)
vo2 mid 0 dc 0.6 sin(0 {probe} 10k 2m)
x1 vdd 0 out1 vcm vpr ib2 rst rstb gain band vout vout stage2
cl vout 0 2p

.include $ROOT/benches/blocks/stage2_nodeset.inc
.option method=gear

.control
save v(vdd) v(vout) v(out1) v(x1.inn) v(x1.vfb) v(x1.gpr) v(x1.inp) v(vpr) v(vcm) i(vdd)
echo "stage2_tran: 42 ms transient"
tran 2u 42m 0 2u
linearize v(vdd) v(vout) v(out1) v(x1.inn) v(x1.vfb) v(x1.gpr) v(x1.inp) v(vpr) v(vcm) i(vdd)

* level after the release, before the tone
meas tran vout_rel avg v(vout) from=1.6m to=2m
meas tran vcm_v avg v(vcm) from=1.6m to=2m
meas tran idd avg i(vdd) from=1.6m to=2m
let idd_ua = -idd*1e6
let vout_dc = vout_rel
let vout_to_vdd = mean(v(vdd)) - vout_rel
echo "vcm_v = $&vcm_v"
echo "vout_dc_v = $&vout_dc"
echo "vout_to_vdd_v = $&vout_to_vdd"
echo "idd_ua = $&idd_ua"

* drift from the cycle means of two 10 ms windows
meas tran m1 avg v(vout) from=12m to=22m
meas tran m2 avg v(vout) from=32m to=42m
meas tran g1 avg v(x1.gpr) from=32m to=42m
meas tran v1 avg v(vpr) from=32m to=42m
let shift_mv = (m2 - vout_rel)*1000
let rate_mv_s = (m2 - m1)/20m*1000
let drift_2s_mv = rate_mv_s*2
echo "vout_mean_v = $&m2"
echo "shift_mv = $&shift_mv"
echo "drift_rate_mv_per_s = $&rate_mv_s"
echo "drift_2s_linear_mv = $&drift_2s_mv"
let gpr_shift_mv = (g1 - v1)*1000
echo "gpr_minus_vpr_mv = $&gpr_shift_mv"

* harmonics over the last 10 ms
let t = time
let w = t ge 32m
let ph = 2*pi*1k*t
let n = mean(w)
let y = v(vout) - m2
let x = v(out1) - mean(v(out1))
let a1 = 2*mean(w*y*cos(ph))/n
let b1 = 2*mean(w*y*sin(ph))/n
let h1 = sqrt(a1*a1 + b1*b1)
let ai = 2*mean(w*x*cos(ph))/n
let bi = 2*mean(w*x*sin(ph))/n
let hi = sqrt(ai*ai + bi*bi)
let hsum = 0
foreach k 2 3 4 5 6 7
  let ak = 2*mean(w*y*cos($k*ph))/n
  let bk = 2*mean(w*y*sin($k*ph))/n
  let hsum = hsum + ak*ak + bk*bk
end
let thd_pct = 100*sqrt(hsum)/h1
let p10 = 2*pi*10k*t
let a10 = 2*mean(w*y*cos(p10))/n
let b10 = 2*mean(w*y*sin(p10))/n
let ai10 = 2*mean(w*x*cos(p10))/n
let bi10 = 2*mean(w*x*sin(p10))/n
let gain_1k = h1/hi
let gain_10k = sqrt(a10*a10 + b10*b10)/sqrt(ai10*ai10 + bi10*bi10)
let gain_db = 20*log10(gain_1k)
let r2 = (gain_1k/gain_10k)^2
let fhi_khz = sqrt((100 - r2)/(r2 - 1))
let vpeak = h1
echo "vout_peak_v = $&vpeak"
echo "gain_1k = $&gain_1k"
echo "gain_db = $&gain_db"
echo "gain_10k = $&gain_10k"
echo "fhi_khz = $&fhi_khz"
echo "thd_pct = $&thd_pct"
meas tran vmax max v(vout) from=32m to=42m
meas tran vmin min v(vout) from=32m to=42m
echo "vout_max_v = $&vmax"
echo "vout_min_v = $&vmin"
.endc
.end
