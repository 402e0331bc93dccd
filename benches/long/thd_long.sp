ilotrimfrontend distortion after 2 s of the tone
.include circuits/bias.sp
.include circuits/trimdac.sp
.include circuits/stage1.sp
.include circuits/stage2.sp
.include circuits/refbuf.sp
.include circuits/channel.sp
.param code=96

* power-up, then 2 s of the tone from the end of the fast settle
vsup vdd 0 pwl(0 0 10u {vdd})
.include benches/sink.sp
vsig sig 0 dc 0 sin(0 1.5m 1k 5.5m)
.include benches/fixture.sp
.option method=gear reltol=1e-4
.control
save v(vout)
* A 4 us step keeps each case under an hour. 5 us stalls at the release of the
* fast settle at fast, 0 C, and 10 us moves the 12 ms THD by 10 %.
tran 4u 2.0155 5m 4u uic
meas tran vout_before avg v(vout) from=5m to=5.5m
meas tran vout_mean avg v(vout) from=2.0055 to=2.0155
let shift_mv = 1000 * (vout_mean - vout_before)
echo "vout_shift_mv = $&shift_mv"
wrdata thd_vout.txt v(vout)
.endc
.end
