ilotrimfrontend common-mode rejection at 50 Hz, common-mode range and noise, in one mode
.include circuits/channel.sp
.param code=96
vsup vdd 0 {vdd}
.include benches/sink.sp

* 50 mV peak common-mode tone at 50 Hz and a 1 mV differential tone at 1 kHz
* at vin, for the transient only
vcmtone cmt 0 dc 0 sin(0 50m 50)
vdmtone dmt cmt dc 0 sin(0 1m 1k)
vsig sig dmt dc 0 ac 0
.include benches/fixture.sp

* reference inputs of the 63 other channels on the same electrode
cothers vref 0 1e-18
rothers vref 0 1e18

.csparam buffer = {refbuf_pin}
.option keepopinfo
.control
set num_threads=1

* figure names of this mode
if buffer > 0.5
  set cmrr_name = cmrr_buf_db
  set cin_name = cin_buf_pf
  set gin_name = gin_buf_ns
  set vn_name = vn_refbuf_uvrms
  set nef_name = nef_refbuf
  set itot_name = itot_refbuf_ua
else
  set cmrr_name = cmrr_nobuf_db
  set cin_name = cin_nobuf_pf
  set gin_name = gin_nobuf_ns
  set vn_name = vn_nobuf_uvrms
  set nef_name = nef_nobuf
  set itot_name = itot_nobuf_ua
end

* noise through the tester's 1 kOhm, as the noise bench
alter @vsig[acmag] = 1
noise v(vout) vsig dec 20 100 12k 1
setplot noise1
set filetype=ascii
write noise_devices.raw
setplot noise2
let vn_uvrms = inoise_total * 1e6
let itot = -op1.i(vsup)
let kt4 = 4 * 1.380649e-23 * 300.15
let ut = 1.380649e-23 * 300.15 / 1.602176634e-19
let nef = inoise_total * sqrt(2 * itot / (pi * ut * kt4 * 11.9e3))
let itot_ua = itot * 1e6
echo "$vn_name = $&vn_uvrms"
echo "$nef_name = $&nef"
echo "$itot_name = $&itot_ua"

* reference gain at 1 kHz for the common-mode range
ac lin 1 1k 1k
let gain_1k = mag(v(vout))
echo "gain_1k = $&gain_1k" > cm_reference.txt
alter @vsig[acmag] = 0

* electrodes of 10 kOhm in series with the tester's 1 kOhm
alter rsig = 11e3
alter rref = 11e3

* the channel's reference-input admittance at 50 Hz, then 63 of it on vref
alter @vrefsig[acmag] = 1
ac lin 1 50 50
let yref = (v(refsig) - v(vref)) / 11e3 / v(vref)
let cin_pf = imag(yref) / (2 * pi * 50) * 1e12
let gin_ns = real(yref) * 1e9
let cload = 63 * cin_pf * 1e-12
echo "$cin_name = $&cin_pf"
echo "$gin_name = $&gin_ns"
alter cothers capacitance = $&cload
if gin_ns > 1e-6
  let rload = 1 / (63 * gin_ns * 1e-9)
  alter rothers resistance = $&rload
end

* common-mode gain, then differential gain
alter @vsig[acmag] = 1
ac lin 1 50 50
let cm_gain = mag(v(vout))
set cm_gain = "$&cm_gain"
alter @vrefsig[acmag] = 0
ac lin 1 50 50
let dm_gain = mag(v(vout))
let cmrr_db = 20 * log10(dm_gain / $cm_gain)
echo "$cmrr_name = $&cmrr_db"

alter rsig = 1e3
alter rref = 1e3
alter cothers capacitance = 1e-18
alter rothers resistance = 1e18
alter @vsig[acmag] = 0

* the same common-mode tone at vref, through the tester's 1 kOhm alone
alter @vrefsig[sin] = [ 0 50m 50 ]
save v(vout)
tran 20u 20m 0 20u
wrdata cm_vout.txt v(vout)

.endc
.end
