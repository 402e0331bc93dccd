ilotrimfrontend model: capacitor units at the corner

* one unit of each size in the netlist, from a 1 V, 1 kHz source
vac a 0 dc 0 ac 1
.include units.inc

.control
ac lin 1 1k 1k
.include units.ctl
.endc
.end
