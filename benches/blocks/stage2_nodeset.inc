* starting point at the end of the fast settle, chain and filter at vcm
.nodeset v(x1.r1)={0.375*vdd} v(x1.r2)={0.375*vdd} v(x1.r3)={0.375*vdd} v(x1.q1)={0.375*vdd}
.nodeset v(x1.q2)={0.375*vdd} v(x1.q3)={0.375*vdd} v(x1.inp)={0.375*vdd} v(x1.inn)={0.375*vdd} v(x1.vfb)={0.375*vdd} v(vpr)={0.375*vdd-0.2}
.nodeset v(x1.gpr)={0.375*vdd-0.2} v(vout)={0.375*vdd+0.19} v(x1.tail)={0.375*vdd+0.42} v(x1.f1)=0.26 v(x1.f2)=0.26 v(x1.d1)={vdd-0.32}
.nodeset v(x1.a1)={vdd-0.25} v(x1.a2)={vdd-0.25} v(x1.bcn)=0.4 v(x1.bcp)={vdd-0.56} v(x1.bn)=0.3 v(ib2)={vdd-0.32}
.nodeset v(x1.gdrv)={0.375*vdd-0.2} v(x1.otail)={0.375*vdd+0.4} v(x1.oa)={0.375*vdd+0.2} v(x1.ob)={0.375*vdd+0.2}
.nodeset v(x1.od)=0.2 v(x1.hn)=0.25
.nodeset v(x1.inns)={0.375*vdd} v(x1.mid)={0.375*vdd} v(x1.ktail)={0.375*vdd+0.4} v(x1.ptail)={0.375*vdd+0.4}
.nodeset v(x1.sref)=0.125 v(x1.gp1)={0.375*vdd} v(x1.gp2)={0.375*vdd+0.19} v(x1.gw)={0.375*vdd}
