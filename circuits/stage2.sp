* AMP2 with its feedback network

.subckt stage2 vdd vss out1 vcm vpr ib2 rst rstb vout fb2

* bias from ib2
XMB0 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=2u ng=10  $ 250 nA diode, ten 25 nA units of 1u/2u
XMT tail ib2 vdd vdd sg13_lv_pmos w=9u l=2u ng=9  $ nine units, 225 nA tail sets the upper corner, moderate inversion for 0.1 V of headroom
XMB1 bn ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2  $ two units into the sink diode
XMB2 bcn ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2  $ two units into the NMOS cascode bias
XMB3 otail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the gpr follower
XMN0 bn bn vss vss sg13_lv_nmos w=1u l=4u ng=1  $ sink diode, 50 nA unit of every NMOS sink
XMN5 bcp bn vss vss sg13_lv_nmos w=1u l=4u ng=1  $ one unit out of the PMOS cascode bias
XMN6 bcn bcn vss vss sg13_lv_nmos w=0.3u l=12u ng=1  $ weak diode, folding nodes one sink VDS above vss
XMP5 bcp bcp vdd vdd sg13_lv_pmos w=0.3u l=12u ng=1  $ weak diode, PMOS loads one VSD below vdd

* input pair
XM1 f1 inp tail tail sg13_hv_pmos w=100u l=0.5u ng=10  $ wide and short for tail headroom, 50 um2 for offset
XM2 f2 inn tail tail sg13_hv_pmos w=100u l=0.5u ng=10  $ matched to XM1

* folding sinks and cascodes
XMN1 f1 bn vss vss sg13_lv_nmos w=3u l=4u ng=3  $ three units, 150 nA
XMN2 f2 bn vss vss sg13_lv_nmos w=3u l=4u ng=3  $ matched to XMN1
XMN3 d1 bcn f1 vss sg13_lv_nmos w=10u l=1u ng=1  $ weak inversion for a low VGS
XMN4 vout bcn f2 vss sg13_lv_nmos w=10u l=1u ng=1  $ matched to XMN3

* cascoded PMOS load
XMP1 a1 d1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ one unit, 50 nA
XMP2 a2 d1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ matched to XMP1
XMP3 d1 bcp a1 vdd sg13_lv_pmos w=10u l=1u ng=1  $ weak inversion for headroom
XMP4 vout bcp a2 vdd sg13_lv_pmos w=10u l=1u ng=1  $ matched to XMP3

* follower and its sink
XMF vdd fb2 vfb vss sg13_lv_nmos w=2u l=2u ng=1  $ vfb one VGS below fb2
XMS vfb bn vss vss sg13_lv_nmos w=1u l=10u ng=1  $ about 20 nA

* non-inverting input filter
XF1 vcm vpr q1 vcm sg13_hv_pmos w=0.3u l=1.5u  $ PR unit, well at vcm
XF2 q1 vpr q2 vcm sg13_hv_pmos w=0.3u l=1.5u
XF3 q2 vpr q3 vcm sg13_hv_pmos w=0.3u l=1.5u
XF4 q3 vpr inp vcm sg13_hv_pmos w=0.3u l=1.5u
XCF1 inp vss cap_cmim w=8.165u l=8.165u  $ 0.1 pF unit
XCF2 inp vss cap_cmim w=8.165u l=8.165u
XCF3 inp vss cap_cmim w=8.165u l=8.165u
XCF4 inp vss cap_cmim w=8.165u l=8.165u
XCF5 inp vss cap_cmim w=8.165u l=8.165u
XCF6 inp vss cap_cmim w=8.165u l=8.165u
XCF7 inp vss cap_cmim w=8.165u l=8.165u
XCF8 inp vss cap_cmim w=8.165u l=8.165u
XCF9 inp vss cap_cmim w=8.165u l=8.165u
XCF10 inp vss cap_cmim w=8.165u l=8.165u
XSF inp rst vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ reset, thick oxide and minimum size for low leakage

* C2in and C2fb
XCI1 out1 inn cap_cmim w=8.165u l=8.165u  $ 0.1 pF unit
XCI2 out1 inn cap_cmim w=8.165u l=8.165u
XCI3 out1 inn cap_cmim w=8.165u l=8.165u
XCI4 out1 inn cap_cmim w=8.165u l=8.165u
XCI5 out1 inn cap_cmim w=8.165u l=8.165u
XCI6 out1 inn cap_cmim w=8.165u l=8.165u
XCI7 out1 inn cap_cmim w=8.165u l=8.165u
XCI8 out1 inn cap_cmim w=8.165u l=8.165u
XCI9 out1 inn cap_cmim w=8.165u l=8.165u
XCI10 out1 inn cap_cmim w=8.165u l=8.165u
XCI11 out1 inn cap_cmim w=8.165u l=8.165u
XCI12 out1 inn cap_cmim w=8.165u l=8.165u
XCI13 out1 inn cap_cmim w=8.165u l=8.165u
XCI14 out1 inn cap_cmim w=8.165u l=8.165u
XCI15 out1 inn cap_cmim w=8.165u l=8.165u
XCI16 out1 inn cap_cmim w=8.165u l=8.165u
XCI17 out1 inn cap_cmim w=8.165u l=8.165u
XCI18 out1 inn cap_cmim w=8.165u l=8.165u
XCI19 out1 inn cap_cmim w=8.165u l=8.165u
XCI20 out1 inn cap_cmim w=8.165u l=8.165u
XCI21 out1 inn cap_cmim w=8.165u l=8.165u
XCI22 out1 inn cap_cmim w=8.165u l=8.165u
XCI23 out1 inn cap_cmim w=8.165u l=8.165u
XCI24 out1 inn cap_cmim w=8.165u l=8.165u
XCI25 out1 inn cap_cmim w=8.165u l=8.165u
XCI26 out1 inn cap_cmim w=8.165u l=8.165u
XCI27 out1 inn cap_cmim w=8.165u l=8.165u
XCI28 out1 inn cap_cmim w=8.165u l=8.165u
XCI29 out1 inn cap_cmim w=8.165u l=8.165u
XCI30 out1 inn cap_cmim w=8.165u l=8.165u
XCI31 out1 inn cap_cmim w=8.165u l=8.165u
XCI32 out1 inn cap_cmim w=8.165u l=8.165u
XCI33 out1 inn cap_cmim w=8.165u l=8.165u
XCI34 out1 inn cap_cmim w=8.165u l=8.165u
XCI35 out1 inn cap_cmim w=8.165u l=8.165u
XCI36 out1 inn cap_cmim w=8.165u l=8.165u
XCI37 out1 inn cap_cmim w=8.165u l=8.165u
XCI38 out1 inn cap_cmim w=8.165u l=8.165u
XCI39 out1 inn cap_cmim w=8.165u l=8.165u
XCI40 out1 inn cap_cmim w=8.165u l=8.165u
XCI41 out1 inn cap_cmim w=8.165u l=8.165u
XCI42 out1 inn cap_cmim w=8.165u l=8.165u
XCI43 out1 inn cap_cmim w=8.165u l=8.165u
XCI44 out1 inn cap_cmim w=8.165u l=8.165u
XCI45 out1 inn cap_cmim w=8.165u l=8.165u
XCI46 out1 inn cap_cmim w=8.165u l=8.165u
XCI47 out1 inn cap_cmim w=8.165u l=8.165u
XCI48 out1 inn cap_cmim w=8.165u l=8.165u
XCI49 out1 inn cap_cmim w=8.165u l=8.165u
XCI50 out1 inn cap_cmim w=8.165u l=8.165u
XCI51 out1 inn cap_cmim w=8.165u l=8.165u
XCI52 out1 inn cap_cmim w=8.165u l=8.165u
XCI53 out1 inn cap_cmim w=8.165u l=8.165u
XCI54 out1 inn cap_cmim w=8.165u l=8.165u
XCI55 out1 inn cap_cmim w=8.165u l=8.165u
XCI56 out1 inn cap_cmim w=8.165u l=8.165u
XCI57 out1 inn cap_cmim w=8.165u l=8.165u
XCI58 out1 inn cap_cmim w=8.165u l=8.165u
XCI59 out1 inn cap_cmim w=8.165u l=8.165u
XCI60 out1 inn cap_cmim w=8.165u l=8.165u
XCI61 out1 inn cap_cmim w=8.165u l=8.165u
XCI62 out1 inn cap_cmim w=8.165u l=8.165u
XCI63 out1 inn cap_cmim w=8.165u l=8.165u
XCB1 fb2 inn cap_cmim w=8.165u l=8.165u
XCB2 fb2 inn cap_cmim w=8.165u l=8.165u
XCB3 fb2 inn cap_cmim w=8.165u l=8.165u
XCB4 fb2 inn cap_cmim w=8.165u l=8.165u
XCB5 fb2 inn cap_cmim w=8.165u l=8.165u

* PR2 chain
XR1 inn gpr r1 vcm sg13_hv_pmos w=0.3u l=1.5u  $ PR unit, well at vcm
XR2 r1 gpr r2 vcm sg13_hv_pmos w=0.3u l=1.5u
XR3 r2 gpr r3 vcm sg13_hv_pmos w=0.3u l=1.5u
XR4 r3 gpr r4 vcm sg13_hv_pmos w=0.3u l=1.5u
XR5 r4 gpr r5 vcm sg13_hv_pmos w=0.3u l=1.5u
XR6 r5 gpr r6 vcm sg13_hv_pmos w=0.3u l=1.5u
XR7 r6 gpr r7 vcm sg13_hv_pmos w=0.3u l=1.5u
XR8 r7 gpr r8 vcm sg13_hv_pmos w=0.3u l=1.5u
XR9 r8 gpr r9 vcm sg13_hv_pmos w=0.3u l=1.5u
XR10 r9 gpr r10 vcm sg13_hv_pmos w=0.3u l=1.5u
XR11 r10 gpr r11 vcm sg13_hv_pmos w=0.3u l=1.5u
XR12 r11 gpr r12 vcm sg13_hv_pmos w=0.3u l=1.5u
XR13 r12 gpr r13 vcm sg13_hv_pmos w=0.3u l=1.5u
XR14 r13 gpr r14 vcm sg13_hv_pmos w=0.3u l=1.5u
XR15 r14 gpr r15 vcm sg13_hv_pmos w=0.3u l=1.5u
XR16 r15 gpr r16 vcm sg13_hv_pmos w=0.3u l=1.5u
XR17 r16 gpr r17 vcm sg13_hv_pmos w=0.3u l=1.5u
XR18 r17 gpr r18 vcm sg13_hv_pmos w=0.3u l=1.5u
XR19 r18 gpr r19 vcm sg13_hv_pmos w=0.3u l=1.5u
XR20 r19 gpr r20 vcm sg13_hv_pmos w=0.3u l=1.5u
XR21 r20 gpr r21 vcm sg13_hv_pmos w=0.3u l=1.5u
XR22 r21 gpr r22 vcm sg13_hv_pmos w=0.3u l=1.5u
XR23 r22 gpr r23 vcm sg13_hv_pmos w=0.3u l=1.5u
XR24 r23 gpr r24 vcm sg13_hv_pmos w=0.3u l=1.5u
XR25 r24 gpr r25 vcm sg13_hv_pmos w=0.3u l=1.5u
XR26 r25 gpr r26 vcm sg13_hv_pmos w=0.3u l=1.5u
XR27 r26 gpr r27 vcm sg13_hv_pmos w=0.3u l=1.5u
XR28 r27 gpr r28 vcm sg13_hv_pmos w=0.3u l=1.5u
XR29 r28 gpr r29 vcm sg13_hv_pmos w=0.3u l=1.5u
XR30 r29 gpr r30 vcm sg13_hv_pmos w=0.3u l=1.5u
XR31 r30 gpr r31 vcm sg13_hv_pmos w=0.3u l=1.5u
XR32 r31 gpr r32 vcm sg13_hv_pmos w=0.3u l=1.5u
XR33 r32 gpr r33 vcm sg13_hv_pmos w=0.3u l=1.5u
XR34 r33 gpr r34 vcm sg13_hv_pmos w=0.3u l=1.5u
XR35 r34 gpr r35 vcm sg13_hv_pmos w=0.3u l=1.5u
XR36 r35 gpr r36 vcm sg13_hv_pmos w=0.3u l=1.5u
XR37 r36 gpr r37 vcm sg13_hv_pmos w=0.3u l=1.5u
XR38 r37 gpr r38 vcm sg13_hv_pmos w=0.3u l=1.5u
XR39 r38 gpr r39 vcm sg13_hv_pmos w=0.3u l=1.5u
XR40 r39 gpr r40 vcm sg13_hv_pmos w=0.3u l=1.5u
XR41 r40 gpr r41 vcm sg13_hv_pmos w=0.3u l=1.5u
XR42 r41 gpr r42 vcm sg13_hv_pmos w=0.3u l=1.5u
XR43 r42 gpr r43 vcm sg13_hv_pmos w=0.3u l=1.5u
XR44 r43 gpr r44 vcm sg13_hv_pmos w=0.3u l=1.5u
XR45 r44 gpr r45 vcm sg13_hv_pmos w=0.3u l=1.5u
XR46 r45 gpr r46 vcm sg13_hv_pmos w=0.3u l=1.5u
XR47 r46 gpr r47 vcm sg13_hv_pmos w=0.3u l=1.5u
XR48 r47 gpr r48 vcm sg13_hv_pmos w=0.3u l=1.5u
XR49 r48 gpr r49 vcm sg13_hv_pmos w=0.3u l=1.5u
XR50 r49 gpr r50 vcm sg13_hv_pmos w=0.3u l=1.5u
XR51 r50 gpr r51 vcm sg13_hv_pmos w=0.3u l=1.5u
XR52 r51 gpr r52 vcm sg13_hv_pmos w=0.3u l=1.5u
XR53 r52 gpr r53 vcm sg13_hv_pmos w=0.3u l=1.5u
XR54 r53 gpr r54 vcm sg13_hv_pmos w=0.3u l=1.5u
XR55 r54 gpr r55 vcm sg13_hv_pmos w=0.3u l=1.5u
XR56 r55 gpr r56 vcm sg13_hv_pmos w=0.3u l=1.5u
XR57 r56 gpr r57 vcm sg13_hv_pmos w=0.3u l=1.5u
XR58 r57 gpr r58 vcm sg13_hv_pmos w=0.3u l=1.5u
XR59 r58 gpr r59 vcm sg13_hv_pmos w=0.3u l=1.5u
XR60 r59 gpr r60 vcm sg13_hv_pmos w=0.3u l=1.5u
XR61 r60 gpr r61 vcm sg13_hv_pmos w=0.3u l=1.5u
XR62 r61 gpr r62 vcm sg13_hv_pmos w=0.3u l=1.5u
XR63 r62 gpr r63 vcm sg13_hv_pmos w=0.3u l=1.5u
XR64 r63 gpr r64 vcm sg13_hv_pmos w=0.3u l=1.5u
XR65 r64 gpr r65 vcm sg13_hv_pmos w=0.3u l=1.5u
XR66 r65 gpr r66 vcm sg13_hv_pmos w=0.3u l=1.5u
XR67 r66 gpr r67 vcm sg13_hv_pmos w=0.3u l=1.5u
XR68 r67 gpr r68 vcm sg13_hv_pmos w=0.3u l=1.5u
XR69 r68 gpr r69 vcm sg13_hv_pmos w=0.3u l=1.5u
XR70 r69 gpr r70 vcm sg13_hv_pmos w=0.3u l=1.5u
XR71 r70 gpr r71 vcm sg13_hv_pmos w=0.3u l=1.5u
XR72 r71 gpr r72 vcm sg13_hv_pmos w=0.3u l=1.5u
XR73 r72 gpr r73 vcm sg13_hv_pmos w=0.3u l=1.5u
XR74 r73 gpr r74 vcm sg13_hv_pmos w=0.3u l=1.5u
XR75 r74 gpr r75 vcm sg13_hv_pmos w=0.3u l=1.5u
XR76 r75 gpr r76 vcm sg13_hv_pmos w=0.3u l=1.5u
XR77 r76 gpr r77 vcm sg13_hv_pmos w=0.3u l=1.5u
XR78 r77 gpr r78 vcm sg13_hv_pmos w=0.3u l=1.5u
XR79 r78 gpr r79 vcm sg13_hv_pmos w=0.3u l=1.5u
XR80 r79 gpr r80 vcm sg13_hv_pmos w=0.3u l=1.5u
XR81 r80 gpr r81 vcm sg13_hv_pmos w=0.3u l=1.5u
XR82 r81 gpr r82 vcm sg13_hv_pmos w=0.3u l=1.5u
XR83 r82 gpr r83 vcm sg13_hv_pmos w=0.3u l=1.5u
XR84 r83 gpr r84 vcm sg13_hv_pmos w=0.3u l=1.5u
XR85 r84 gpr r85 vcm sg13_hv_pmos w=0.3u l=1.5u
XR86 r85 gpr r86 vcm sg13_hv_pmos w=0.3u l=1.5u
XR87 r86 gpr r87 vcm sg13_hv_pmos w=0.3u l=1.5u
XR88 r87 gpr r88 vcm sg13_hv_pmos w=0.3u l=1.5u
XR89 r88 gpr r89 vcm sg13_hv_pmos w=0.3u l=1.5u
XR90 r89 gpr r90 vcm sg13_hv_pmos w=0.3u l=1.5u
XR91 r90 gpr r91 vcm sg13_hv_pmos w=0.3u l=1.5u
XR92 r91 gpr r92 vcm sg13_hv_pmos w=0.3u l=1.5u
XR93 r92 gpr r93 vcm sg13_hv_pmos w=0.3u l=1.5u
XR94 r93 gpr r94 vcm sg13_hv_pmos w=0.3u l=1.5u
XR95 r94 gpr r95 vcm sg13_hv_pmos w=0.3u l=1.5u
XR96 r95 gpr r96 vcm sg13_hv_pmos w=0.3u l=1.5u
XR97 r96 gpr r97 vcm sg13_hv_pmos w=0.3u l=1.5u
XR98 r97 gpr r98 vcm sg13_hv_pmos w=0.3u l=1.5u
XR99 r98 gpr r99 vcm sg13_hv_pmos w=0.3u l=1.5u
XR100 r99 gpr r100 vcm sg13_hv_pmos w=0.3u l=1.5u
XR101 r100 gpr r101 vcm sg13_hv_pmos w=0.3u l=1.5u
XR102 r101 gpr r102 vcm sg13_hv_pmos w=0.3u l=1.5u
XR103 r102 gpr r103 vcm sg13_hv_pmos w=0.3u l=1.5u
XR104 r103 gpr r104 vcm sg13_hv_pmos w=0.3u l=1.5u
XR105 r104 gpr r105 vcm sg13_hv_pmos w=0.3u l=1.5u
XR106 r105 gpr r106 vcm sg13_hv_pmos w=0.3u l=1.5u
XR107 r106 gpr r107 vcm sg13_hv_pmos w=0.3u l=1.5u
XR108 r107 gpr r108 vcm sg13_hv_pmos w=0.3u l=1.5u
XR109 r108 gpr r109 vcm sg13_hv_pmos w=0.3u l=1.5u
XR110 r109 gpr r110 vcm sg13_hv_pmos w=0.3u l=1.5u
XR111 r110 gpr r111 vcm sg13_hv_pmos w=0.3u l=1.5u
XR112 r111 gpr r112 vcm sg13_hv_pmos w=0.3u l=1.5u
XR113 r112 gpr r113 vcm sg13_hv_pmos w=0.3u l=1.5u
XR114 r113 gpr r114 vcm sg13_hv_pmos w=0.3u l=1.5u
XR115 r114 gpr r115 vcm sg13_hv_pmos w=0.3u l=1.5u
XR116 r115 gpr r116 vcm sg13_hv_pmos w=0.3u l=1.5u
XR117 r116 gpr r117 vcm sg13_hv_pmos w=0.3u l=1.5u
XR118 r117 gpr r118 vcm sg13_hv_pmos w=0.3u l=1.5u
XR119 r118 gpr r119 vcm sg13_hv_pmos w=0.3u l=1.5u
XR120 r119 gpr r120 vcm sg13_hv_pmos w=0.3u l=1.5u
XR121 r120 gpr r121 vcm sg13_hv_pmos w=0.3u l=1.5u
XR122 r121 gpr r122 vcm sg13_hv_pmos w=0.3u l=1.5u
XR123 r122 gpr r123 vcm sg13_hv_pmos w=0.3u l=1.5u
XR124 r123 gpr r124 vcm sg13_hv_pmos w=0.3u l=1.5u
XR125 r124 gpr r125 vcm sg13_hv_pmos w=0.3u l=1.5u
XR126 r125 gpr r126 vcm sg13_hv_pmos w=0.3u l=1.5u
XR127 r126 gpr r127 vcm sg13_hv_pmos w=0.3u l=1.5u
XR128 r127 gpr r128 vcm sg13_hv_pmos w=0.3u l=1.5u
XR129 r128 gpr r129 vcm sg13_hv_pmos w=0.3u l=1.5u
XR130 r129 gpr r130 vcm sg13_hv_pmos w=0.3u l=1.5u
XR131 r130 gpr r131 vcm sg13_hv_pmos w=0.3u l=1.5u
XR132 r131 gpr r132 vcm sg13_hv_pmos w=0.3u l=1.5u
XR133 r132 gpr r133 vcm sg13_hv_pmos w=0.3u l=1.5u
XR134 r133 gpr r134 vcm sg13_hv_pmos w=0.3u l=1.5u
XR135 r134 gpr r135 vcm sg13_hv_pmos w=0.3u l=1.5u
XR136 r135 gpr r136 vcm sg13_hv_pmos w=0.3u l=1.5u
XR137 r136 gpr r137 vcm sg13_hv_pmos w=0.3u l=1.5u
XR138 r137 gpr r138 vcm sg13_hv_pmos w=0.3u l=1.5u
XR139 r138 gpr r139 vcm sg13_hv_pmos w=0.3u l=1.5u
XR140 r139 gpr r140 vcm sg13_hv_pmos w=0.3u l=1.5u
XR141 r140 gpr r141 vcm sg13_hv_pmos w=0.3u l=1.5u
XR142 r141 gpr r142 vcm sg13_hv_pmos w=0.3u l=1.5u
XR143 r142 gpr r143 vcm sg13_hv_pmos w=0.3u l=1.5u
XR144 r143 gpr r144 vcm sg13_hv_pmos w=0.3u l=1.5u
XR145 r144 gpr r145 vcm sg13_hv_pmos w=0.3u l=1.5u
XR146 r145 gpr r146 vcm sg13_hv_pmos w=0.3u l=1.5u
XR147 r146 gpr r147 vcm sg13_hv_pmos w=0.3u l=1.5u
XR148 r147 gpr r148 vcm sg13_hv_pmos w=0.3u l=1.5u
XR149 r148 gpr r149 vcm sg13_hv_pmos w=0.3u l=1.5u
XR150 r149 gpr r150 vcm sg13_hv_pmos w=0.3u l=1.5u
XR151 r150 gpr r151 vcm sg13_hv_pmos w=0.3u l=1.5u
XR152 r151 gpr r152 vcm sg13_hv_pmos w=0.3u l=1.5u
XR153 r152 gpr r153 vcm sg13_hv_pmos w=0.3u l=1.5u
XR154 r153 gpr r154 vcm sg13_hv_pmos w=0.3u l=1.5u
XR155 r154 gpr r155 vcm sg13_hv_pmos w=0.3u l=1.5u
XR156 r155 gpr r156 vcm sg13_hv_pmos w=0.3u l=1.5u
XR157 r156 gpr r157 vcm sg13_hv_pmos w=0.3u l=1.5u
XR158 r157 gpr r158 vcm sg13_hv_pmos w=0.3u l=1.5u
XR159 r158 gpr r159 vcm sg13_hv_pmos w=0.3u l=1.5u
XR160 r159 gpr r160 vcm sg13_hv_pmos w=0.3u l=1.5u
XR161 r160 gpr r161 vcm sg13_hv_pmos w=0.3u l=1.5u
XR162 r161 gpr r162 vcm sg13_hv_pmos w=0.3u l=1.5u
XR163 r162 gpr r163 vcm sg13_hv_pmos w=0.3u l=1.5u
XR164 r163 gpr r164 vcm sg13_hv_pmos w=0.3u l=1.5u
XR165 r164 gpr r165 vcm sg13_hv_pmos w=0.3u l=1.5u
XR166 r165 gpr r166 vcm sg13_hv_pmos w=0.3u l=1.5u
XR167 r166 gpr r167 vcm sg13_hv_pmos w=0.3u l=1.5u
XR168 r167 gpr r168 vcm sg13_hv_pmos w=0.3u l=1.5u
XR169 r168 gpr r169 vcm sg13_hv_pmos w=0.3u l=1.5u
XR170 r169 gpr r170 vcm sg13_hv_pmos w=0.3u l=1.5u
XR171 r170 gpr r171 vcm sg13_hv_pmos w=0.3u l=1.5u
XR172 r171 gpr r172 vcm sg13_hv_pmos w=0.3u l=1.5u
XR173 r172 gpr r173 vcm sg13_hv_pmos w=0.3u l=1.5u
XR174 r173 gpr r174 vcm sg13_hv_pmos w=0.3u l=1.5u
XR175 r174 gpr r175 vcm sg13_hv_pmos w=0.3u l=1.5u
XR176 r175 gpr r176 vcm sg13_hv_pmos w=0.3u l=1.5u
XR177 r176 gpr r177 vcm sg13_hv_pmos w=0.3u l=1.5u
XR178 r177 gpr r178 vcm sg13_hv_pmos w=0.3u l=1.5u
XR179 r178 gpr r179 vcm sg13_hv_pmos w=0.3u l=1.5u
XR180 r179 gpr r180 vcm sg13_hv_pmos w=0.3u l=1.5u
XR181 r180 gpr r181 vcm sg13_hv_pmos w=0.3u l=1.5u
XR182 r181 gpr r182 vcm sg13_hv_pmos w=0.3u l=1.5u
XR183 r182 gpr r183 vcm sg13_hv_pmos w=0.3u l=1.5u
XR184 r183 gpr r184 vcm sg13_hv_pmos w=0.3u l=1.5u
XR185 r184 gpr r185 vcm sg13_hv_pmos w=0.3u l=1.5u
XR186 r185 gpr r186 vcm sg13_hv_pmos w=0.3u l=1.5u
XR187 r186 gpr r187 vcm sg13_hv_pmos w=0.3u l=1.5u
XR188 r187 gpr r188 vcm sg13_hv_pmos w=0.3u l=1.5u
XR189 r188 gpr r189 vcm sg13_hv_pmos w=0.3u l=1.5u
XR190 r189 gpr r190 vcm sg13_hv_pmos w=0.3u l=1.5u
XR191 r190 gpr r191 vcm sg13_hv_pmos w=0.3u l=1.5u
XR192 r191 gpr vfb vcm sg13_hv_pmos w=0.3u l=1.5u
XSR inn rst vfb vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ reset, thick oxide and minimum size, 0.4 fA off at 70 C

* PR2 gate bootstrap
XCG1 vfb gpr cap_cmim w=8.165u l=8.165u
XCG2 vfb gpr cap_cmim w=8.165u l=8.165u
XCG3 vfb gpr cap_cmim w=8.165u l=8.165u
XCG4 vfb gpr cap_cmim w=8.165u l=8.165u
XCG5 vfb gpr cap_cmim w=8.165u l=8.165u
XCG6 vfb gpr cap_cmim w=8.165u l=8.165u
XCG7 vfb gpr cap_cmim w=8.165u l=8.165u
XCG8 vfb gpr cap_cmim w=8.165u l=8.165u
XCG9 vfb gpr cap_cmim w=8.165u l=8.165u
XCG10 vfb gpr cap_cmim w=8.165u l=8.165u
XCD1 gpr vss cap_cmim w=8.165u l=8.165u
XCD2 gpr vss cap_cmim w=8.165u l=8.165u
XCD3 gpr vss cap_cmim w=8.165u l=8.165u

* gpr follower, drives gpr during the fast settle
* vpr cannot take this load itself: its 1.3 pF and the charge that vfb pumps in at
* power-up would drain through the 80 pA of the trim DAC for several ms.
XOA oa vpr otail otail sg13_hv_pmos w=3u l=4u ng=1  $ hv gate on vpr, small so the start of the follower kicks vpr little
XOB ob gdrv otail otail sg13_hv_pmos w=3u l=4u ng=1  $ matched to XOA
XOC od gdrv oa oa sg13_hv_pmos w=20u l=0.5u ng=2  $ cascode, holds both input drains at one level
XOD gdrv gdrv ob ob sg13_hv_pmos w=20u l=0.5u ng=2  $ matched to XOC, wide so the input pair keeps 0.1 V
XON1 od od vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ mirror load, narrow and long so od stays near gdrv
XON2 gdrv od vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ matched to XON1
XSG gpr rst gdrv vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ reset, thick oxide and minimum size, no DC drop across it when open

* gpr hold
* gpr settles at one unit VSG below vfb, which is vpr at DC, with 1/(2 pi 1.3 pF / 18 pS),
* about 2 Hz, as the corner of the bootstrap. The sink is hv NMOS because an lv NMOS
* conducts nA at fast, 70 C with its gate at vss.
XHS hn vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u  $ PR unit, copies the unit current
XHN hn hn vss vss sg13_hv_nmos w=0.3u l=3u ng=1  $ small gate, so hn charges within a few ms of power-up
XHM gpr hn vss vss sg13_hv_nmos w=0.3u l=3u ng=1  $ matched to XHN, sinks one unit current from gpr
XHD gpr gpr vfb vfb sg13_hv_pmos w=0.3u l=1.5u  $ diode-connected PR unit, well at vfb so it sees only the rest of the swing

* wire loads
CWtail tail vss 3f
CWf1 f1 vss 3f
CWf2 f2 vss 3f
CWd1 d1 vss 2f
CWa1 a1 vss 2f
CWa2 a2 vss 2f
CWbn bn vss 2f
CWbcn bcn vss 2f
CWbcp bcp vss 2f
CWib2 ib2 vss 3f
CWinn inn vss 5f
CWinp inp vss 3f
CWvfb vfb vss 3f
CWgpr gpr vss 5f
CWgdrv gdrv vss 3f
CWotail otail vss 2f
CWod od vss 2f
CWoa oa vss 1f
CWob ob vss 1f
CWhn hn vss 1f
CWvout vout vss 10f

.ends stage2
