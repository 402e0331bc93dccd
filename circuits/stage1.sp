* AMP1 with its input network

.subckt stage1 vdd vss vin vref vcm vpr ib1 rst rstb out1 fb1

* bias reference
XMB ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=4u ng=1  $ 0.25 uA, a quarter of a tail unit; W/L 10 so the tail saturates near 0.1 V

* tail
XMT1 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ 13 units, 6.5 uA per side for the pair's thermal noise; L 4 um so ib1 charges within the bias start-up
XMT2 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT3 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT4 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT5 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT6 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT7 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT8 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT9 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT10 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT11 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT12 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XMT13 tail ib1 vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* input pair
XM1 fold_a inp tail tail sg13_hv_pmos w=3000u l=0.6u ng=300  $ thick oxide, no gate current; W/L 5000 keeps VSG at 0.56 V at ss 0 C and 6.5 uA
XM2 fold_b inn tail tail sg13_hv_pmos w=3000u l=0.6u ng=300

* folding sinks
* Resistors instead of NMOS sinks: across the 0.23 V that the folding node can
* spare, a resistor carries less current noise than an NMOS and no flicker.
XRSA1 fold_a rsa1 vss rppd w=0.5u l=13.4u  $ 4 resistor units, 7.5 uA
XRSA2 rsa1 rsa2 vss rppd w=0.5u l=13.4u
XRSA3 rsa2 rsa3 vss rppd w=0.5u l=13.4u
XRSA4 rsa3 vss vss rppd w=0.5u l=13.4u
XRSB1 fold_b rsb1 vss rppd w=0.5u l=13.4u
XRSB2 rsb1 rsb2 vss rppd w=0.5u l=13.4u
XRSB3 rsb2 rsb3 vss rppd w=0.5u l=13.4u
XRSB4 rsb3 vss vss rppd w=0.5u l=13.4u

* NMOS cascodes
XMCA mirror vcn fold_a vss sg13_hv_nmos w=160u l=16u ng=16  $ thick oxide for output resistance, weak inversion, large area for flicker
XMCB out1 vcn fold_b vss sg13_hv_nmos w=160u l=16u ng=16

* NMOS cascode gate
* The diode at the cascodes' current density over the chain puts the folding
* nodes at the chain's drop. The chain has 15 times the resistance of one sink,
* so each sink carries 15 times this leg's current and the cascode branch the
* rest after the pair's 6.5 uA.
XMV vcn ib1 vdd vdd sg13_lv_pmos w=20u l=4u ng=2  $ 0.5 uA; vcn's noise is common to both cascodes and cancels in the mirror
XMV0 vcn vcn rep vss sg13_hv_nmos w=80u l=16u ng=8  $ half a cascode at half its current
XRV1 rep rv1 vss rppd w=0.5u l=54.4u  $ four sink units; not 4 x 13.4 um, because the heads of each unit add a fixed resistance
XRV2 rv1 rv2 vss rppd w=0.5u l=54.4u
XRV3 rv2 rv3 vss rppd w=0.5u l=54.4u
XRV4 rv3 rv4 vss rppd w=0.5u l=54.4u
XRV5 rv4 rv5 vss rppd w=0.5u l=54.4u
XRV6 rv5 rv6 vss rppd w=0.5u l=54.4u
XRV7 rv6 rv7 vss rppd w=0.5u l=54.4u
XRV8 rv7 rv8 vss rppd w=0.5u l=54.4u
XRV9 rv8 rv9 vss rppd w=0.5u l=54.4u
XRV10 rv9 rv10 vss rppd w=0.5u l=54.4u
XRV11 rv10 rv11 vss rppd w=0.5u l=54.4u
XRV12 rv11 rv12 vss rppd w=0.5u l=54.4u
XRV13 rv12 rv13 vss rppd w=0.5u l=54.4u
XRV14 rv13 rv14 vss rppd w=0.5u l=54.4u
XRV15 rv14 vss vss rppd w=0.5u l=54.4u

* PMOS mirror
* Source resistors take most of the mirror's flicker out of the output current.
XRPA1 vdd rpa1 vss rppd w=0.5u l=80u  $ 5 units, 0.21 V at 1 uA
XRPA2 rpa1 rpa2 vss rppd w=0.5u l=80u
XRPA3 rpa2 rpa3 vss rppd w=0.5u l=80u
XRPA4 rpa3 rpa4 vss rppd w=0.5u l=80u
XRPA5 rpa4 src_a vss rppd w=0.5u l=80u
XRPB1 vdd rpb1 vss rppd w=0.5u l=80u
XRPB2 rpb1 rpb2 vss rppd w=0.5u l=80u
XRPB3 rpb2 rpb3 vss rppd w=0.5u l=80u
XRPB4 rpb3 rpb4 vss rppd w=0.5u l=80u
XRPB5 rpb4 src_b vss rppd w=0.5u l=80u
XMPA mirror mirror src_a src_a sg13_lv_pmos w=64u l=8u ng=8  $ own well at the source, moderate inversion
XMPB out1 mirror src_b src_b sg13_lv_pmos w=64u l=8u ng=8

* input capacitors C0
XC0N1 inn vin cap_cmim w=25.8u l=25.8u  $ 1.0 pF unit of the whole array, top plate on the input node
XC0N2 inn vin cap_cmim w=25.8u l=25.8u
XC0N3 inn vin cap_cmim w=25.8u l=25.8u
XC0N4 inn vin cap_cmim w=25.8u l=25.8u
XC0N5 inn vin cap_cmim w=25.8u l=25.8u
XC0N6 inn vin cap_cmim w=25.8u l=25.8u
XC0N7 inn vin cap_cmim w=25.8u l=25.8u
XC0N8 inn vin cap_cmim w=25.8u l=25.8u
XC0N9 inn vin cap_cmim w=25.8u l=25.8u
XC0N10 inn vin cap_cmim w=25.8u l=25.8u
XC0N11 inn vin cap_cmim w=25.8u l=25.8u
XC0N12 inn vin cap_cmim w=25.8u l=25.8u
XC0N13 inn vin cap_cmim w=25.8u l=25.8u
XC0N14 inn vin cap_cmim w=25.8u l=25.8u
XC0N15 inn vin cap_cmim w=25.8u l=25.8u
XC0N16 inn vin cap_cmim w=25.8u l=25.8u
XC0N17 inn vin cap_cmim w=25.8u l=25.8u
XC0N18 inn vin cap_cmim w=25.8u l=25.8u
XC0N19 inn vin cap_cmim w=25.8u l=25.8u
XC0N20 inn vin cap_cmim w=25.8u l=25.8u
XC0N21 inn vin cap_cmim w=25.8u l=25.8u
XC0N22 inn vin cap_cmim w=25.8u l=25.8u
XC0N23 inn vin cap_cmim w=25.8u l=25.8u
XC0N24 inn vin cap_cmim w=25.8u l=25.8u
XC0N25 inn vin cap_cmim w=25.8u l=25.8u
XC0N26 inn vin cap_cmim w=25.8u l=25.8u
XC0N27 inn vin cap_cmim w=25.8u l=25.8u
XC0N28 inn vin cap_cmim w=25.8u l=25.8u
XC0N29 inn vin cap_cmim w=25.8u l=25.8u
XC0N30 inn vin cap_cmim w=25.8u l=25.8u
XC0N31 inn vin cap_cmim w=25.8u l=25.8u
XC0N32 inn vin cap_cmim w=25.8u l=25.8u
XC0N33 inn vin cap_cmim w=25.8u l=25.8u
XC0N34 inn vin cap_cmim w=25.8u l=25.8u
XC0N35 inn vin cap_cmim w=25.8u l=25.8u
XC0N36 inn vin cap_cmim w=25.8u l=25.8u
XC0N37 inn vin cap_cmim w=25.8u l=25.8u
XC0N38 inn vin cap_cmim w=25.8u l=25.8u
XC0N39 inn vin cap_cmim w=25.8u l=25.8u
XC0N40 inn vin cap_cmim w=25.8u l=25.8u
XC0N41 inn vin cap_cmim w=25.8u l=25.8u
XC0N42 inn vin cap_cmim w=25.8u l=25.8u
XC0N43 inn vin cap_cmim w=25.8u l=25.8u
XC0N44 inn vin cap_cmim w=25.8u l=25.8u
XC0P1 inp vref cap_cmim w=25.8u l=25.8u
XC0P2 inp vref cap_cmim w=25.8u l=25.8u
XC0P3 inp vref cap_cmim w=25.8u l=25.8u
XC0P4 inp vref cap_cmim w=25.8u l=25.8u
XC0P5 inp vref cap_cmim w=25.8u l=25.8u
XC0P6 inp vref cap_cmim w=25.8u l=25.8u
XC0P7 inp vref cap_cmim w=25.8u l=25.8u
XC0P8 inp vref cap_cmim w=25.8u l=25.8u
XC0P9 inp vref cap_cmim w=25.8u l=25.8u
XC0P10 inp vref cap_cmim w=25.8u l=25.8u
XC0P11 inp vref cap_cmim w=25.8u l=25.8u
XC0P12 inp vref cap_cmim w=25.8u l=25.8u
XC0P13 inp vref cap_cmim w=25.8u l=25.8u
XC0P14 inp vref cap_cmim w=25.8u l=25.8u
XC0P15 inp vref cap_cmim w=25.8u l=25.8u
XC0P16 inp vref cap_cmim w=25.8u l=25.8u
XC0P17 inp vref cap_cmim w=25.8u l=25.8u
XC0P18 inp vref cap_cmim w=25.8u l=25.8u
XC0P19 inp vref cap_cmim w=25.8u l=25.8u
XC0P20 inp vref cap_cmim w=25.8u l=25.8u
XC0P21 inp vref cap_cmim w=25.8u l=25.8u
XC0P22 inp vref cap_cmim w=25.8u l=25.8u
XC0P23 inp vref cap_cmim w=25.8u l=25.8u
XC0P24 inp vref cap_cmim w=25.8u l=25.8u
XC0P25 inp vref cap_cmim w=25.8u l=25.8u
XC0P26 inp vref cap_cmim w=25.8u l=25.8u
XC0P27 inp vref cap_cmim w=25.8u l=25.8u
XC0P28 inp vref cap_cmim w=25.8u l=25.8u
XC0P29 inp vref cap_cmim w=25.8u l=25.8u
XC0P30 inp vref cap_cmim w=25.8u l=25.8u
XC0P31 inp vref cap_cmim w=25.8u l=25.8u
XC0P32 inp vref cap_cmim w=25.8u l=25.8u
XC0P33 inp vref cap_cmim w=25.8u l=25.8u
XC0P34 inp vref cap_cmim w=25.8u l=25.8u
XC0P35 inp vref cap_cmim w=25.8u l=25.8u
XC0P36 inp vref cap_cmim w=25.8u l=25.8u
XC0P37 inp vref cap_cmim w=25.8u l=25.8u
XC0P38 inp vref cap_cmim w=25.8u l=25.8u
XC0P39 inp vref cap_cmim w=25.8u l=25.8u
XC0P40 inp vref cap_cmim w=25.8u l=25.8u
XC0P41 inp vref cap_cmim w=25.8u l=25.8u
XC0P42 inp vref cap_cmim w=25.8u l=25.8u
XC0P43 inp vref cap_cmim w=25.8u l=25.8u
XC0P44 inp vref cap_cmim w=25.8u l=25.8u

* feedback capacitors C1
XC1N1 inn fb1 cap_cmim w=25.8u l=25.8u
XC1N2 inn fb1 cap_cmim w=25.8u l=25.8u
XC1N3 inn fb1 cap_cmim w=25.8u l=25.8u
XC1N4 inn fb1 cap_cmim w=25.8u l=25.8u
XC1P1 inp vss cap_cmim w=25.8u l=25.8u
XC1P2 inp vss cap_cmim w=25.8u l=25.8u
XC1P3 inp vss cap_cmim w=25.8u l=25.8u
XC1P4 inp vss cap_cmim w=25.8u l=25.8u

* pseudo-resistors PR1
XPRN inn vpr fb1 vcm sg13_hv_pmos w=0.3u l=1.5u ng=1  $ unit of the replica, well at vcm
XPRP inp vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u ng=1

* reset switches
* Each side has a complementary pair. The hv PMOS sits in the PR units' well,
* so its junctions see no bias when off, but with rstb low its VSG is only vcm,
* which leaves it in weak inversion at ss, 0 C (about 1 nA, far too little to
* lift 48 pF from vss to vcm within the fast settle). The NMOS gate is on rst at
* vdd, so it is strong while a node sits far below vcm and fades near it.
* rst and rstb ramp in opposite directions at the release, so the overlap
* charges of the pair partly cancel.
XRN inn rstb fb1 vcm sg13_hv_pmos w=30u l=0.45u ng=3  $ 18 MOhm at ss 0 C, 70 us on C1
XRP inp rstb vcm vcm sg13_hv_pmos w=30u l=0.45u ng=3
XRNN inn rst fb1 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ thick oxide, 1 fA off at ff 70 C where a minimum lv NMOS leaks 59 fA (8 % of PR1)
XRPN inp rst vcm vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends stage1
