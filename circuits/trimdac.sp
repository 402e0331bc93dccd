* Trim DAC and replica

.subckt trimdac vdd vss idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 settle vcm vpr

* reference diode
XMPD idac idac vdd vdd sg13_lv_pmos w=37.5u l=4u ng=250 ; 12.5 nA over 250 fingers of 0.15 um, 50 pA per finger

* binary cells and switches
XMC0 c0 idac vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; 1 fingers of the LSB cell, 50 pA
XMS0_1 c0 trim0 ms0_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS0_2 ms0_1 trim0 ms0_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_3 ms0_2 trim0 ms0_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_4 ms0_3 trim0 ms0_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_5 ms0_4 trim0 ms0_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_6 ms0_5 trim0 ms0_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_7 ms0_6 trim0 ms0_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_8 ms0_7 trim0 ms0_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_9 ms0_8 trim0 ms0_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS0_10 ms0_9 trim0 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC1 c1 idac vdd vdd sg13_lv_pmos w=0.30u l=4u ng=2 ; 2 fingers of the LSB cell, 100 pA
XMS1_1 c1 trim1 ms1_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS1_2 ms1_1 trim1 ms1_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_3 ms1_2 trim1 ms1_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_4 ms1_3 trim1 ms1_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_5 ms1_4 trim1 ms1_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_6 ms1_5 trim1 ms1_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_7 ms1_6 trim1 ms1_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_8 ms1_7 trim1 ms1_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_9 ms1_8 trim1 ms1_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS1_10 ms1_9 trim1 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC2 c2 idac vdd vdd sg13_lv_pmos w=0.60u l=4u ng=4 ; 4 fingers of the LSB cell, 200 pA
XMS2_1 c2 trim2 ms2_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS2_2 ms2_1 trim2 ms2_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_3 ms2_2 trim2 ms2_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_4 ms2_3 trim2 ms2_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_5 ms2_4 trim2 ms2_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_6 ms2_5 trim2 ms2_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_7 ms2_6 trim2 ms2_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_8 ms2_7 trim2 ms2_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_9 ms2_8 trim2 ms2_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS2_10 ms2_9 trim2 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC3 c3 idac vdd vdd sg13_lv_pmos w=1.20u l=4u ng=8 ; 8 fingers of the LSB cell, 400 pA
XMS3_1 c3 trim3 ms3_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS3_2 ms3_1 trim3 ms3_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_3 ms3_2 trim3 ms3_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_4 ms3_3 trim3 ms3_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_5 ms3_4 trim3 ms3_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_6 ms3_5 trim3 ms3_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_7 ms3_6 trim3 ms3_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_8 ms3_7 trim3 ms3_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_9 ms3_8 trim3 ms3_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS3_10 ms3_9 trim3 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC4 c4 idac vdd vdd sg13_lv_pmos w=2.40u l=4u ng=16 ; 16 fingers of the LSB cell, 800 pA
XMS4_1 c4 trim4 ms4_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS4_2 ms4_1 trim4 ms4_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_3 ms4_2 trim4 ms4_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_4 ms4_3 trim4 ms4_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_5 ms4_4 trim4 ms4_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_6 ms4_5 trim4 ms4_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_7 ms4_6 trim4 ms4_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_8 ms4_7 trim4 ms4_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_9 ms4_8 trim4 ms4_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS4_10 ms4_9 trim4 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC5 c5 idac vdd vdd sg13_lv_pmos w=4.80u l=4u ng=32 ; 32 fingers of the LSB cell, 1600 pA
XMS5_1 c5 trim5 ms5_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS5_2 ms5_1 trim5 ms5_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_3 ms5_2 trim5 ms5_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_4 ms5_3 trim5 ms5_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_5 ms5_4 trim5 ms5_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_6 ms5_5 trim5 ms5_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_7 ms5_6 trim5 ms5_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_8 ms5_7 trim5 ms5_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_9 ms5_8 trim5 ms5_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS5_10 ms5_9 trim5 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC6 c6 idac vdd vdd sg13_lv_pmos w=9.60u l=4u ng=64 ; 64 fingers of the LSB cell, 3200 pA
XMS6_1 c6 trim6 ms6_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS6_2 ms6_1 trim6 ms6_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_3 ms6_2 trim6 ms6_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_4 ms6_3 trim6 ms6_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_5 ms6_4 trim6 ms6_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_6 ms6_5 trim6 ms6_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_7 ms6_6 trim6 ms6_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_8 ms6_7 trim6 ms6_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_9 ms6_8 trim6 ms6_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS6_10 ms6_9 trim6 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC7 c7 idac vdd vdd sg13_lv_pmos w=19.20u l=4u ng=128 ; 128 fingers of the LSB cell, 6400 pA
XMS7_1 c7 trim7 ms7_1 vss sg13_lv_nmos w=0.15u l=0.13u ; switch, stack of short devices keeps the off current near 1 pA at 70 C
XMS7_2 ms7_1 trim7 ms7_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_3 ms7_2 trim7 ms7_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_4 ms7_3 trim7 ms7_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_5 ms7_4 trim7 ms7_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_6 ms7_5 trim7 ms7_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_7 ms7_6 trim7 ms7_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_8 ms7_7 trim7 ms7_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_9 ms7_8 trim7 ms7_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMS7_10 ms7_9 trim7 isum vss sg13_lv_nmos w=0.15u l=0.13u

* 100:1 divider
XMDD_1 isum isum mdd_1 vss sg13_lv_nmos w=15u l=0.13u ng=100 ; input, 100 fingers of the output device
XMDD_2 mdd_1 isum mdd_2 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_3 mdd_2 isum mdd_3 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_4 mdd_3 isum mdd_4 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_5 mdd_4 isum mdd_5 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_6 mdd_5 isum mdd_6 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_7 mdd_6 isum mdd_7 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_8 mdd_7 isum mdd_8 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_9 mdd_8 isum mdd_9 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_10 mdd_9 isum mdd_10 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_11 mdd_10 isum mdd_11 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_12 mdd_11 isum mdd_12 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_13 mdd_12 isum mdd_13 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_14 mdd_13 isum mdd_14 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_15 mdd_14 isum mdd_15 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_16 mdd_15 isum mdd_16 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_17 mdd_16 isum mdd_17 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_18 mdd_17 isum mdd_18 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_19 mdd_18 isum mdd_19 vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDD_20 mdd_19 isum vss vss sg13_lv_nmos w=15u l=0.13u ng=100
XMDO_1 rd isum mdo_1 vss sg13_lv_nmos w=0.15u l=0.13u ; output on the replica drain, so vpr never carries the sink while settle is high
XMDO_2 mdo_1 isum mdo_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_3 mdo_2 isum mdo_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_4 mdo_3 isum mdo_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_5 mdo_4 isum mdo_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_6 mdo_5 isum mdo_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_7 mdo_6 isum mdo_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_8 mdo_7 isum mdo_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_9 mdo_8 isum mdo_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_10 mdo_9 isum mdo_10 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_11 mdo_10 isum mdo_11 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_12 mdo_11 isum mdo_12 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_13 mdo_12 isum mdo_13 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_14 mdo_13 isum mdo_14 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_15 mdo_14 isum mdo_15 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_16 mdo_15 isum mdo_16 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_17 mdo_16 isum mdo_17 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_18 mdo_17 isum mdo_18 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_19 mdo_18 isum mdo_19 vss sg13_lv_nmos w=0.15u l=0.13u
XMDO_20 mdo_19 isum vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica
XMR1 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR2 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR3 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR4 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR5 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR6 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR7 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR8 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR9 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR10 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR11 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR12 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR13 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR14 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR15 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR16 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR17 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR18 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR19 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR20 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR21 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR22 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR23 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR24 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR25 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR26 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR27 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR28 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR29 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR30 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR31 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR32 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR33 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR34 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR35 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR36 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR37 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR38 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR39 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR40 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR41 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR42 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR43 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR44 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR45 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR46 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR47 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR48 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR49 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR50 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR51 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR52 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR53 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR54 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR55 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR56 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR57 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR58 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR59 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR60 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR61 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR62 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR63 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR64 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR65 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR66 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR67 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR68 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR69 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR70 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR71 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR72 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR73 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR74 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR75 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR76 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR77 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR78 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR79 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR80 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR81 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR82 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR83 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR84 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR85 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR86 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR87 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR88 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR89 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR90 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR91 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR92 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR93 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR94 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR95 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR96 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR97 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR98 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR99 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR100 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR101 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR102 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR103 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR104 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR105 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR106 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR107 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR108 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR109 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR110 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR111 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR112 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR113 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR114 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR115 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR116 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR117 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR118 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR119 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR120 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR121 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR122 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR123 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR124 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR125 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR126 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR127 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR128 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR129 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR130 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR131 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR132 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR133 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR134 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR135 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR136 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR137 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR138 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR139 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR140 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR141 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR142 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR143 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR144 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR145 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR146 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR147 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR148 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR149 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit
XMR150 rd vpr vcm vdd sg13_lv_pmos w=0.15u l=1u ; pseudo-resistor unit

* replica drain leakage cancel
XMJ1 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ2 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ3 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ4 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ5 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ6 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ7 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ8 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ9 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ10 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ11 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ12 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ13 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ14 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ15 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ16 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ17 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ18 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ19 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ20 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ21 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ22 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ23 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ24 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ25 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ26 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ27 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ28 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ29 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ30 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ31 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ32 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ33 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ34 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ35 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ36 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ37 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ38 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ39 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ40 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJ41 jl jl jl vdd sg13_lv_pmos w=0.15u l=1u ; two unit junctions, count trimmed for the higher reverse bias on jl
XMJD_1 jl jl mjd_1 vss sg13_lv_nmos w=0.15u l=0.13u ; takes the dummy junction current
XMJD_2 mjd_1 jl mjd_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_3 mjd_2 jl mjd_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_4 mjd_3 jl mjd_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_5 mjd_4 jl mjd_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_6 mjd_5 jl mjd_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_7 mjd_6 jl mjd_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_8 mjd_7 jl mjd_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_9 mjd_8 jl mjd_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_10 mjd_9 jl mjd_10 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_11 mjd_10 jl mjd_11 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_12 mjd_11 jl mjd_12 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_13 mjd_12 jl mjd_13 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_14 mjd_13 jl mjd_14 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_15 mjd_14 jl mjd_15 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_16 mjd_15 jl mjd_16 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_17 mjd_16 jl mjd_17 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_18 mjd_17 jl mjd_18 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_19 mjd_18 jl mjd_19 vss sg13_lv_nmos w=0.15u l=0.13u
XMJD_20 mjd_19 jl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_1 rd jl mjo_1 vss sg13_lv_nmos w=0.15u l=0.13u ; sinks the same current from the replica drain
XMJO_2 mjo_1 jl mjo_2 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_3 mjo_2 jl mjo_3 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_4 mjo_3 jl mjo_4 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_5 mjo_4 jl mjo_5 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_6 mjo_5 jl mjo_6 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_7 mjo_6 jl mjo_7 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_8 mjo_7 jl mjo_8 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_9 mjo_8 jl mjo_9 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_10 mjo_9 jl mjo_10 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_11 mjo_10 jl mjo_11 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_12 mjo_11 jl mjo_12 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_13 mjo_12 jl mjo_13 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_14 mjo_13 jl mjo_14 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_15 mjo_14 jl mjo_15 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_16 mjo_15 jl mjo_16 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_17 mjo_16 jl mjo_17 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_18 mjo_17 jl mjo_18 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_19 mjo_18 jl mjo_19 vss sg13_lv_nmos w=0.15u l=0.13u
XMJO_20 mjo_19 jl vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica switch and release ramp
XML rd gl vpr vss sg13_lv_nmos w=0.15u l=0.13u ; off while settle is high, then vpr follows gl up; smallest gate for least tunnelling
XMRP gl idac vdd vdd sg13_lv_pmos w=3u l=4u ng=20 ; 1 nA charges the ramp capacitor
XMRN gl settle vss vss sg13_lv_nmos w=0.15u l=0.13u ; holds gl at vss while settle is high; a single device because a switched stack stalls the transient solver
XMCL vcm vcm gl vdd sg13_lv_pmos w=0.15u l=1u ; clamps gl one VSG above vcm, 1 nA into vcm, so XML tunnels little current into vpr
XCR1 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR2 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR3 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR4 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR5 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR6 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR7 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR8 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR9 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms
XCR10 gl vss cap_cmim w=12.9u l=12.9u ; 2.5 pF, gl and vpr rise at about 0.4 V/ms

* wire loads
Cw_idac idac vss 2f
Cw_isum isum vss 2f
Cw_rd rd vss 2f
Cw_gl gl vss 2f
Cw_jl jl vss 2f
Cw_c0 c0 vss 2f
Cw_c1 c1 vss 2f
Cw_c2 c2 vss 2f
Cw_c3 c3 vss 2f
Cw_c4 c4 vss 2f
Cw_c5 c5 vss 2f
Cw_c6 c6 vss 2f
Cw_c7 c7 vss 2f
Cw_vpr vpr vss 5f

.ends trimdac
