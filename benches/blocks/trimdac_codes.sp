* trim DAC law against code
.include $ROOT/circuits/trimdac.sp

* supply, common level and reference sink
vdd vdd 0 {vdd}
vcm vcm 0 {3*vdd/8}
iref idac 0 12.5n

* trim pins through 1 kOhm
vb7 b7 0 0
bt7 t7 0 v=v(b7)*v(vdd)
vb6 b6 0 0
bt6 t6 0 v=v(b6)*v(vdd)
vb5 b5 0 0
bt5 t5 0 v=v(b5)*v(vdd)
vb4 b4 0 0
bt4 t4 0 v=v(b4)*v(vdd)
vb3 b3 0 0
bt3 t3 0 v=v(b3)*v(vdd)
vb2 b2 0 0
bt2 t2 0 v=v(b2)*v(vdd)
vb1 b1 0 0
bt1 t1 0 v=v(b1)*v(vdd)
vb0 b0 0 0
bt0 t0 0 v=v(b0)*v(vdd)
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* test pseudo-resistor unit, drain 1 mV below its source
vtd td 0 {3*vdd/8 - 1m}
xtest td vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u

xdac vdd 0 idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vpr trimdac

.control
let codes = vector(9)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 64
let codes[4] = 96
let codes[5] = 128
let codes[6] = 160
let codes[7] = 192
let codes[8] = 255
let gps = vector(9)
let bits = vector(8)
let k = 0
while k < 9
  let c = codes[k]
  let b = 0
  while b < 8
    let bit = floor(c / 2^b) - 2 * floor(c / 2^(b + 1))
    let bits[b] = bit
    if b = 0
      alter vb0 dc = $&bit
    end
    if b = 1
      alter vb1 dc = $&bit
    end
    if b = 2
      alter vb2 dc = $&bit
    end
    if b = 3
      alter vb3 dc = $&bit
    end
    if b = 4
      alter vb4 dc = $&bit
    end
    if b = 5
      alter vb5 dc = $&bit
    end
    if b = 6
      alter vb6 dc = $&bit
    end
    if b = 7
      alter vb7 dc = $&bit
    end
    let b = b + 1
  end
  op
  let code = c
  let i_dac_na = 1e9 * @n.xdac.xmd0.nsg13_hv_nmos[ids]
  let i_div_pa = 1e12 * @n.xdac.xmd1.nsg13_hv_nmos[ids]
  let i_rep_pa = -1e12 * @n.xdac.xmr.nsg13_hv_pmos[ids]
  let vpr_v = v(vpr)
  let vsg_mv = 1e3 * (v(vcm) - v(vpr))
  let g_ps = 1e12 * i(vtd) / 1m
  let off_cells = (1 - bits[0]) * abs(@n.xdac.xmc0.nsg13_lv_pmos[ids])+(1 - bits[1]) * abs(@n.xdac.xmc1.nsg13_lv_pmos[ids])+(1 - bits[2]) * abs(@n.xdac.xmc2.nsg13_lv_pmos[ids])+(1 - bits[3]) * abs(@n.xdac.xmc3.nsg13_lv_pmos[ids])+(1 - bits[4]) * abs(@n.xdac.xmc4.nsg13_lv_pmos[ids])+(1 - bits[5]) * abs(@n.xdac.xmc5.nsg13_lv_pmos[ids])+(1 - bits[6]) * abs(@n.xdac.xmc6.nsg13_lv_pmos[ids])+(1 - bits[7]) * abs(@n.xdac.xmc7.nsg13_lv_pmos[ids])
  let isum_leak_pct = 100 * off_cells / @n.xdac.xmd0.nsg13_hv_nmos[ids]
  let idac_leak_pct = 100 * (12.5n - abs(@n.xdac.xmpd.nsg13_lv_pmos[ids])) / 12.5n
  let vpr_leak_pct = 100 * (i_div_pa + i_rep_pa) / i_div_pa
  let gps[k] = g_ps
  print code i_dac_na i_div_pa i_rep_pa vpr_v vsg_mv g_ps isum_leak_pct idac_leak_pct vpr_leak_pct
  let k = k + 1
end
* interpolate the code for 25 pS in log(g)
let code_25ps = -1
let k = 0
while k < 8
  if gps[k] < 25
    if gps[k + 1] >= 25
      let code_25ps = codes[k] + (codes[k + 1] - codes[k]) * ln(25 / gps[k]) / ln(gps[k + 1] / gps[k])
    end
  end
  let k = k + 1
end
print code_25ps
.endc
.end
