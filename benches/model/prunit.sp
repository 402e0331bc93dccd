ilotrimfrontend model: pseudo-resistor unit conductance against VSG

* the unit of PR1, PR2 and the replica, source and well at the common level
vs s 0 {vcmv}
vsg s g 0
vds s d 0.5m
xunit d g s s sg13_hv_pmos w=0.3u l=1.5u ng=1

.control
* conductance at VDS = 0 from the drain 0.5 mV either side of the source
dc vsg -0.1 0.7 0.005
alter vds dc = -0.5m
dc vsg -0.1 0.7 0.005
let g_ps = 1e12 * (dc2.i(vds) - dc1.i(vds)) / 1m
set wr_singlescale
wrdata prunit.txt g_ps
let points = length(g_ps)
echo "points = $&points"
.endc
.end
