* AMP1 folded-cascode stage

.subckt stage1_ota vdd vss inp inn ib1 out

* bias reference
XMB ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ 1 uA diode, unit of every PMOS mirror

* tail source
XMT1 tail ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ 4 units, 4 uA, long L for mirror accuracy
XMT2 tail ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ tail unit
XMT3 tail ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ tail unit
XMT4 tail ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ tail unit

* input pair
* Gate current grows with W and VSG, flicker falls with W*L. 150 um2 at 2 uA
* per device balances the two.
XM1 fold_a inp tail tail sg13_lv_pmos w=100u l=1.5u ng=10  $ 150 um2, VSG 0.31 V, about 17 pA gate current at typical
XM2 fold_b inn tail tail sg13_lv_pmos w=100u l=1.5u ng=10  $ matched to XM1

* folding sinks
XMSA1 fold_a nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ 3 units, 3 uA, strong inversion and long L, low gm and flicker
XMSA2 fold_a nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ sink unit
XMSA3 fold_a nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ sink unit
XMSB1 fold_b nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ sink unit
XMSB2 fold_b nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ sink unit
XMSB3 fold_b nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ sink unit

* NMOS cascodes
XMCA mirror vcn fold_a vss sg13_lv_nmos w=40u l=8u ng=4  $ weak inversion for low VGS, long L for output resistance
XMCB out vcn fold_b vss sg13_lv_nmos w=40u l=8u ng=4  $ matched to XMCA

* PMOS cascode mirror
XMPA top_a mirror vdd vdd sg13_lv_pmos w=8u l=24u ng=1  $ strong inversion, long L for flicker, mirror node near out1
XMPB top_b mirror vdd vdd sg13_lv_pmos w=8u l=24u ng=1  $ matched to XMPA
XMQA mirror vcp top_a vdd sg13_lv_pmos w=8u l=1u ng=1  $ cascode, weak inversion
XMQB out vcp top_b vdd sg13_lv_pmos w=8u l=1u ng=1  $ matched to XMQA

* sink gate
XMN1 nbias ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ 1 uA
XMN2 nbias vcn nleg vss sg13_lv_nmos w=40u l=8u ng=4  $ copies the cascode so nleg tracks the folding node
XMN3 nleg nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ one sink unit

* gate-current null
* The overlap tunnelling of these devices (gate above diffusion) returns the pair's
* gate current to vss, so PR1 carries almost none at typical.
XLA vss inp vss vdd sg13_lv_pmos w=34u l=0.13u ng=4  $ minimum L, width nulls the input-node current at typical
XLB vss inn vss vdd sg13_lv_pmos w=34u l=0.13u ng=4  $ matched to XLA

* NMOS cascode gate
XMV1 vcn ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1  $ 1 uA
XMV2 vcn vcn vss vss sg13_lv_nmos w=0.8u l=10u ng=1  $ puts the folding node near 0.28 V for sink headroom

* PMOS cascode gate
XMW1 vcp vcp vdd vdd sg13_lv_pmos w=1.5u l=12u ng=1  $ strong inversion, one VSG plus margin below vdd
XMW2 vcp vcn wleg vss sg13_lv_nmos w=40u l=8u ng=4  $ cascode
XMW3 wleg nbias vss vss sg13_lv_nmos w=8u l=32u ng=1  $ one sink unit, 1 uA

* wire loads
CW_tail tail vss 10f
CW_fold_a fold_a vss 5f
CW_fold_b fold_b vss 5f
CW_mirror mirror vss 5f
CW_top_a top_a vss 3f
CW_top_b top_b vss 3f
CW_out out vss 10f
CW_ib1 ib1 vss 5f
CW_nbias nbias vss 5f
CW_vcn vcn vss 5f
CW_vcp vcp vss 5f

.ends stage1_ota

.subckt stage1_network vdd vss vin vref vcm vpr inp inn out1

* input capacitors C0, 44 units per side
XC0N1 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N2 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N3 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N4 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N5 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N6 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N7 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N8 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N9 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N10 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N11 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N12 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N13 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N14 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N15 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N16 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N17 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N18 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N19 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N20 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N21 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N22 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N23 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N24 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N25 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N26 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N27 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N28 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N29 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N30 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N31 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N32 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N33 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N34 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N35 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N36 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N37 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N38 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N39 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N40 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N41 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N42 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N43 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0N44 inn vin cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P1 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P2 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P3 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P4 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P5 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P6 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P7 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P8 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P9 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P10 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P11 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P12 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P13 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P14 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P15 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P16 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P17 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P18 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P19 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P20 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P21 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P22 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P23 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P24 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P25 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P26 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P27 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P28 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P29 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P30 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P31 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P32 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P33 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P34 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P35 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P36 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P37 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P38 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P39 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P40 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P41 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P42 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P43 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node
XC0P44 inp vref cap_cmim w=12.9u l=12.9u  $ C0 unit, top plate on the input node

* feedback capacitors C1, 4 units per side
XC1N1 inn out1 cap_cmim w=12.9u l=12.9u  $ C1 unit, gain 11
XC1N2 inn out1 cap_cmim w=12.9u l=12.9u  $ C1 unit, gain 11
XC1N3 inn out1 cap_cmim w=12.9u l=12.9u  $ C1 unit, gain 11
XC1N4 inn out1 cap_cmim w=12.9u l=12.9u  $ C1 unit, gain 11
XC1P1 inp vss cap_cmim w=12.9u l=12.9u  $ C1 unit to ground, so vcm noise reaches inp only through PR1
XC1P2 inp vss cap_cmim w=12.9u l=12.9u  $ C1 unit to ground, so vcm noise reaches inp only through PR1
XC1P3 inp vss cap_cmim w=12.9u l=12.9u  $ C1 unit to ground, so vcm noise reaches inp only through PR1
XC1P4 inp vss cap_cmim w=12.9u l=12.9u  $ C1 unit to ground, so vcm noise reaches inp only through PR1

* pseudo-resistors PR1, two units in series per side
XPRN1 inn vpr prn vdd sg13_lv_pmos w=0.15u l=1u ng=1  $ PR1 unit, same as the replica
XPRN2 prn vpr out1 vdd sg13_lv_pmos w=0.15u l=1u ng=1  $ PR1 unit, same as the replica
XPRP1 inp vpr prp vdd sg13_lv_pmos w=0.15u l=1u ng=1  $ PR1 unit, same as the replica
XPRP2 prp vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ng=1  $ PR1 unit, same as the replica

* wire loads
CW_inn inn vss 60f
CW_inp inp vss 60f
CW_out1 out1 vss 10f
CW_prn prn vss 1f
CW_prp prp vss 1f

.ends stage1_network

.subckt stage1 vdd vss vin vref vcm vpr ib1 out1
XA vdd vss inp inn ib1 out1 stage1_ota
XN vdd vss vin vref vcm vpr inp inn out1 stage1_network
.ends stage1
