* starting point at the end of the fast settle, chain and filter at vcm
.nodeset v(x1.r1)={0.375*vdd} v(x1.r2)={0.375*vdd} v(x1.r3)={0.375*vdd} v(x1.r4)={0.375*vdd} v(x1.r5)={0.375*vdd} v(x1.r6)={0.375*vdd}
.nodeset v(x1.r7)={0.375*vdd} v(x1.r8)={0.375*vdd} v(x1.r9)={0.375*vdd} v(x1.r10)={0.375*vdd} v(x1.r11)={0.375*vdd} v(x1.r12)={0.375*vdd}
.nodeset v(x1.r13)={0.375*vdd} v(x1.r14)={0.375*vdd} v(x1.r15)={0.375*vdd} v(x1.r16)={0.375*vdd} v(x1.r17)={0.375*vdd} v(x1.r18)={0.375*vdd}
.nodeset v(x1.r19)={0.375*vdd} v(x1.r20)={0.375*vdd} v(x1.r21)={0.375*vdd} v(x1.r22)={0.375*vdd} v(x1.r23)={0.375*vdd} v(x1.r24)={0.375*vdd}
.nodeset v(x1.r25)={0.375*vdd} v(x1.r26)={0.375*vdd} v(x1.r27)={0.375*vdd} v(x1.r28)={0.375*vdd} v(x1.r29)={0.375*vdd} v(x1.r30)={0.375*vdd}
.nodeset v(x1.r31)={0.375*vdd} v(x1.r32)={0.375*vdd} v(x1.r33)={0.375*vdd} v(x1.r34)={0.375*vdd} v(x1.r35)={0.375*vdd} v(x1.r36)={0.375*vdd}
.nodeset v(x1.r37)={0.375*vdd} v(x1.r38)={0.375*vdd} v(x1.r39)={0.375*vdd} v(x1.r40)={0.375*vdd} v(x1.r41)={0.375*vdd} v(x1.r42)={0.375*vdd}
.nodeset v(x1.r43)={0.375*vdd} v(x1.r44)={0.375*vdd} v(x1.r45)={0.375*vdd} v(x1.r46)={0.375*vdd} v(x1.r47)={0.375*vdd} v(x1.r48)={0.375*vdd}
.nodeset v(x1.r49)={0.375*vdd} v(x1.r50)={0.375*vdd} v(x1.r51)={0.375*vdd} v(x1.r52)={0.375*vdd} v(x1.r53)={0.375*vdd} v(x1.r54)={0.375*vdd}
.nodeset v(x1.r55)={0.375*vdd} v(x1.r56)={0.375*vdd} v(x1.r57)={0.375*vdd} v(x1.r58)={0.375*vdd} v(x1.r59)={0.375*vdd} v(x1.r60)={0.375*vdd}
.nodeset v(x1.r61)={0.375*vdd} v(x1.r62)={0.375*vdd} v(x1.r63)={0.375*vdd} v(x1.r64)={0.375*vdd} v(x1.r65)={0.375*vdd} v(x1.r66)={0.375*vdd}
.nodeset v(x1.r67)={0.375*vdd} v(x1.r68)={0.375*vdd} v(x1.r69)={0.375*vdd} v(x1.r70)={0.375*vdd} v(x1.r71)={0.375*vdd} v(x1.r72)={0.375*vdd}
.nodeset v(x1.r73)={0.375*vdd} v(x1.r74)={0.375*vdd} v(x1.r75)={0.375*vdd} v(x1.r76)={0.375*vdd} v(x1.r77)={0.375*vdd} v(x1.r78)={0.375*vdd}
.nodeset v(x1.r79)={0.375*vdd} v(x1.r80)={0.375*vdd} v(x1.r81)={0.375*vdd} v(x1.r82)={0.375*vdd} v(x1.r83)={0.375*vdd} v(x1.r84)={0.375*vdd}
.nodeset v(x1.r85)={0.375*vdd} v(x1.r86)={0.375*vdd} v(x1.r87)={0.375*vdd} v(x1.r88)={0.375*vdd} v(x1.r89)={0.375*vdd} v(x1.r90)={0.375*vdd}
.nodeset v(x1.r91)={0.375*vdd} v(x1.r92)={0.375*vdd} v(x1.r93)={0.375*vdd} v(x1.r94)={0.375*vdd} v(x1.r95)={0.375*vdd} v(x1.r96)={0.375*vdd}
.nodeset v(x1.r97)={0.375*vdd} v(x1.r98)={0.375*vdd} v(x1.r99)={0.375*vdd} v(x1.r100)={0.375*vdd} v(x1.r101)={0.375*vdd} v(x1.r102)={0.375*vdd}
.nodeset v(x1.r103)={0.375*vdd} v(x1.r104)={0.375*vdd} v(x1.r105)={0.375*vdd} v(x1.r106)={0.375*vdd} v(x1.r107)={0.375*vdd} v(x1.r108)={0.375*vdd}
.nodeset v(x1.r109)={0.375*vdd} v(x1.r110)={0.375*vdd} v(x1.r111)={0.375*vdd} v(x1.r112)={0.375*vdd} v(x1.r113)={0.375*vdd} v(x1.r114)={0.375*vdd}
.nodeset v(x1.r115)={0.375*vdd} v(x1.r116)={0.375*vdd} v(x1.r117)={0.375*vdd} v(x1.r118)={0.375*vdd} v(x1.r119)={0.375*vdd} v(x1.r120)={0.375*vdd}
.nodeset v(x1.r121)={0.375*vdd} v(x1.r122)={0.375*vdd} v(x1.r123)={0.375*vdd} v(x1.r124)={0.375*vdd} v(x1.r125)={0.375*vdd} v(x1.r126)={0.375*vdd}
.nodeset v(x1.r127)={0.375*vdd} v(x1.r128)={0.375*vdd} v(x1.r129)={0.375*vdd} v(x1.r130)={0.375*vdd} v(x1.r131)={0.375*vdd} v(x1.r132)={0.375*vdd}
.nodeset v(x1.r133)={0.375*vdd} v(x1.r134)={0.375*vdd} v(x1.r135)={0.375*vdd} v(x1.r136)={0.375*vdd} v(x1.r137)={0.375*vdd} v(x1.r138)={0.375*vdd}
.nodeset v(x1.r139)={0.375*vdd} v(x1.r140)={0.375*vdd} v(x1.r141)={0.375*vdd} v(x1.r142)={0.375*vdd} v(x1.r143)={0.375*vdd} v(x1.r144)={0.375*vdd}
.nodeset v(x1.r145)={0.375*vdd} v(x1.r146)={0.375*vdd} v(x1.r147)={0.375*vdd} v(x1.r148)={0.375*vdd} v(x1.r149)={0.375*vdd} v(x1.r150)={0.375*vdd}
.nodeset v(x1.r151)={0.375*vdd} v(x1.r152)={0.375*vdd} v(x1.r153)={0.375*vdd} v(x1.r154)={0.375*vdd} v(x1.r155)={0.375*vdd} v(x1.r156)={0.375*vdd}
.nodeset v(x1.r157)={0.375*vdd} v(x1.r158)={0.375*vdd} v(x1.r159)={0.375*vdd} v(x1.r160)={0.375*vdd} v(x1.r161)={0.375*vdd} v(x1.r162)={0.375*vdd}
.nodeset v(x1.r163)={0.375*vdd} v(x1.r164)={0.375*vdd} v(x1.r165)={0.375*vdd} v(x1.r166)={0.375*vdd} v(x1.r167)={0.375*vdd} v(x1.r168)={0.375*vdd}
.nodeset v(x1.r169)={0.375*vdd} v(x1.r170)={0.375*vdd} v(x1.r171)={0.375*vdd} v(x1.r172)={0.375*vdd} v(x1.r173)={0.375*vdd} v(x1.r174)={0.375*vdd}
.nodeset v(x1.r175)={0.375*vdd} v(x1.r176)={0.375*vdd} v(x1.r177)={0.375*vdd} v(x1.r178)={0.375*vdd} v(x1.r179)={0.375*vdd} v(x1.r180)={0.375*vdd}
.nodeset v(x1.r181)={0.375*vdd} v(x1.r182)={0.375*vdd} v(x1.r183)={0.375*vdd} v(x1.r184)={0.375*vdd} v(x1.r185)={0.375*vdd} v(x1.r186)={0.375*vdd}
.nodeset v(x1.r187)={0.375*vdd} v(x1.r188)={0.375*vdd} v(x1.r189)={0.375*vdd} v(x1.r190)={0.375*vdd} v(x1.r191)={0.375*vdd} v(x1.q1)={0.375*vdd}
.nodeset v(x1.q2)={0.375*vdd} v(x1.q3)={0.375*vdd} v(x1.inp)={0.375*vdd} v(x1.inn)={0.375*vdd} v(x1.vfb)={0.375*vdd} v(vpr)={0.375*vdd-0.2}
.nodeset v(x1.gpr)={0.375*vdd-0.2} v(vout)={0.375*vdd+0.19} v(x1.tail)={0.375*vdd+0.42} v(x1.f1)=0.19 v(x1.f2)=0.19 v(x1.d1)={vdd-0.32}
.nodeset v(x1.a1)={vdd-0.25} v(x1.a2)={vdd-0.25} v(x1.bcn)=0.285 v(x1.bcp)={vdd-0.56} v(x1.bn)=0.2 v(ib2)={vdd-0.32}
.nodeset v(x1.gdrv)={0.375*vdd-0.2} v(x1.otail)={0.375*vdd+0.4} v(x1.oa)={0.375*vdd+0.2} v(x1.ob)={0.375*vdd+0.2}
.nodeset v(x1.od)=0.2 v(x1.hn)=0.25
