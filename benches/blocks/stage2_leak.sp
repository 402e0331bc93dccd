stage2 leakage into inn against the forward current of one PR unit

vdd vdd 0 {vdd}
vcm vcm 0 {0.375*vdd}
vlo lo 0 {0.375*vdd-0.005}
vrst rst 0 0

* trim bias at the 1 Hz code, 0.65 pA per unit
irep vpr 0 50p
xrep vpr vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u m=77

* reset switch across PR2, off
vsr vcm sr 0
xsr sr rst lo 0 sg13_hv_nmos w=0.3u l=0.45u

* inverting input device, gate current
vgi vcm gi 0
vtail tail 0 {0.375*vdd+0.45}
vdrain drain 0 0.26
xm2 drain gi tail tail sg13_hv_pmos w=200u l=0.5u ng=20

.control
op
let ifwd = 50p/77
let isw = i(vsr)*1e15
let igate = i(vgi)*1e15
let itot = (abs(isw) + abs(igate))*1e-15
let share_pct = 100*itot/ifwd
let dv_mv = -192*8.617e-5*($temp + 273.15)*ln(1 - itot/ifwd)*1000
let ifwd_pa = ifwd*1e12
echo "ifwd_pa = $&ifwd_pa"
echo "switch_leak_fa = $&isw"
echo "gate_leak_fa = $&igate"
echo "leak_share_pct = $&share_pct"
echo "pr2_drop_mv = $&dv_mv"
.endc
.end
