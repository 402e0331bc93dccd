* Bias, common level and fast settle

.subckt bias vdd vss ibias vcm vpr settle ib1 ib2 idac

* input diode
XMP0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ; 1 uA, long L so copies track within 1 % over drain voltage

* pmos copies
XMP1 nref ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=2 ; 0.5 uA into the nmos reference
XMP2 vcm ibias vdd vdd sg13_lv_pmos w=1u l=4u ; 0.25 uA through the level resistor
XMP3 tail ibias vdd vdd sg13_lv_pmos w=1u l=4u ; 0.25 uA tail of the vcm amplifier
XMP5 nv ibias vdd vdd sg13_lv_pmos w=1u l=4u ; 0.25 uA into the sink diode of the level resistor

* nmos reference, stacked diodes
XMN0 ng ng vss vss sg13_lv_nmos w=10u l=4u ng=10 ; 10 units of 50 nA, long L for matching
XMNC0 nref nref ng vss sg13_lv_nmos w=10u l=1u ng=10 ; cascode diode, sets the cascode gates

* ib1 sink
XMN1 a1 ng vss vss sg13_lv_nmos w=20u l=4u ng=20 ; 20 units, 1 uA
XMNC1 ib1 nref a1 vss sg13_lv_nmos w=20u l=1u ng=20 ; cascode holds the ratio over the pin range

* ib2 sink
XMN2 a2 ng vss vss sg13_lv_nmos w=5u l=4u ng=5 ; 5 units, 0.25 uA
XMNC2 ib2 nref a2 vss sg13_lv_nmos w=5u l=1u ng=5 ; cascode

* idac sink
XMN3 a3 ng vss vss sg13_lv_nmos w=0.5u l=16u ; about 12.5 nA DAC reference, 12.2 to 13.3 nA over corners
XMNC3 idac nref a3 vss sg13_lv_nmos w=0.5u l=1u ; cascode

* quarter-supply divider
XMS1 s1 s1 vdd vdd sg13_lv_pmos w=0.5u l=2u ; four equal diodes with own wells split vdd exactly
XMS2 s2 s2 s1 s1 sg13_lv_pmos w=0.5u l=2u ; divider
XMS3 s3 s3 s2 s2 sg13_lv_pmos w=0.5u l=2u ; divider
XMS4 vss vss s3 s3 sg13_lv_pmos w=0.5u l=2u ; divider, s3 = vdd/4

* vcm amplifier
XMA da s3 tail tail sg13_lv_pmos w=1u l=4u ; input pair, high VSG keeps XMB saturated with its drain 0.2 V above the inputs
XMB vcm fb tail tail sg13_lv_pmos w=1u l=4u ; input pair
XMLA1 da da mla_1 vss sg13_lv_nmos w=1u l=0.13u ; mirror load, short stack keeps DIBL low and puts da near vcm
XMLA2 mla_1 da mla_2 vss sg13_lv_nmos w=1u l=0.13u
XMLA3 mla_2 da mla_3 vss sg13_lv_nmos w=1u l=0.13u
XMLA4 mla_3 da vss vss sg13_lv_nmos w=1u l=0.13u
XMLB1 vcm da mlb_1 vss sg13_lv_nmos w=1u l=0.13u ; mirror load
XMLB2 mlb_1 da mlb_2 vss sg13_lv_nmos w=1u l=0.13u
XMLB3 mlb_2 da mlb_3 vss sg13_lv_nmos w=1u l=0.13u
XMLB4 mlb_3 da vss vss sg13_lv_nmos w=1u l=0.13u

* level resistor, 0.8 MOhm
XR1 vcm r1 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR2 r1 r2 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR3 r2 r3 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR4 r3 r4 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR5 r4 r5 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR6 r5 r6 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR7 r6 r7 vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XR8 r7 fb vss rppd w=0.5u l=200u ; vcm = vdd/4 + 0.25 uA x 0.8 MOhm
XMVD1 nv nv mvd_1 vss sg13_lv_nmos w=2.5u l=0.13u ; sink diode, stack of short devices has little DIBL
XMVD2 mvd_1 nv mvd_2 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD3 mvd_2 nv mvd_3 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD4 mvd_3 nv mvd_4 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD5 mvd_4 nv mvd_5 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD6 mvd_5 nv mvd_6 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD7 mvd_6 nv mvd_7 vss sg13_lv_nmos w=2.5u l=0.13u
XMVD8 mvd_7 nv vss vss sg13_lv_nmos w=2.5u l=0.13u
XMV1 fb nv mv_1 vss sg13_lv_nmos w=2.5u l=0.13u ; 0.25 uA sink, within 3 % from 0.27 to 0.33 V
XMV2 mv_1 nv mv_2 vss sg13_lv_nmos w=2.5u l=0.13u
XMV3 mv_2 nv mv_3 vss sg13_lv_nmos w=2.5u l=0.13u
XMV4 mv_3 nv mv_4 vss sg13_lv_nmos w=2.5u l=0.13u
XMV5 mv_4 nv mv_5 vss sg13_lv_nmos w=2.5u l=0.13u
XMV6 mv_5 nv mv_6 vss sg13_lv_nmos w=2.5u l=0.13u
XMV7 mv_6 nv mv_7 vss sg13_lv_nmos w=2.5u l=0.13u
XMV8 mv_7 nv vss vss sg13_lv_nmos w=2.5u l=0.13u

* vcm decoupling
XCV1 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV2 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV3 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV4 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV5 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV6 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV7 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise
XCV8 vcm vss cap_cmim w=12.9u l=12.9u ; 2 pF total, dominant pole and noise

* timer current
XMT0 pt1 ng vss vss sg13_lv_nmos w=1u l=4u ; one unit, about 60 nA
XMT1 pt1 pt1 vdd vdd sg13_lv_pmos w=7.5u l=4u ng=50 ; 50 fingers of XMT2
XMT2 vt pt1 vdd vdd sg13_lv_pmos w=0.15u l=4u ; 1/50, about 1.3 nA into the timing capacitor

* timing capacitor
XCT1 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT2 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT3 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT4 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT5 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT6 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT7 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT8 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT9 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT10 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT11 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold
XCT12 vt vss cap_cmim w=12.9u l=12.9u ; 3 pF, about 1 ms to the inverter threshold

* threshold and drivers
XMT7 ns1 vt vdd vdd sg13_lv_pmos w=0.3u l=20u ; threshold near vdd/2; long L keeps the crowbar current under 0.1 uA while vt creeps through it
XMT8 ns1 vt vss vss sg13_lv_nmos w=0.15u l=20u ; threshold, ratio of XMT7
XMT9 ns2 ns1 vdd vdd sg13_lv_pmos w=0.3u l=2u ; buffer, long L limits crowbar current
XMT13 ns2 ns1 vss vss sg13_lv_nmos w=0.15u l=2u ; buffer
XMT10 settle ns2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; settle driver
XMT11 settle ns2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; settle driver
XMT12 vt settle vdd vdd sg13_lv_pmos w=0.15u l=1u ; latches vt high once settle falls

* vpr pull-down
XMD1 vpr settle m vss sg13_lv_nmos w=0.3u l=0.13u ; pulls vpr to vss, source held at vcm when off
XMD2 m settle vss vss sg13_lv_nmos w=0.3u l=0.13u ; pull-down; its off current comes from vcm, not vpr
XMD31 m vss md3_1 vdd sg13_lv_pmos w=0.15u l=10u ; weak pull to vcm, about 1 nA while settle is high; m reaches vcm only after XMD1 is off
XMD32 md3_1 vss md3_2 vdd sg13_lv_pmos w=0.15u l=10u
XMD33 md3_2 vss md3_3 vdd sg13_lv_pmos w=0.15u l=10u
XMD34 md3_3 vss md3_4 vdd sg13_lv_pmos w=0.15u l=10u
XMD35 md3_4 vss md3_5 vdd sg13_lv_pmos w=0.15u l=10u
XMD36 md3_5 vss vcm vdd sg13_lv_pmos w=0.15u l=10u
XCM m vss cap_cmim w=7u l=7u ; 75 fF slows m after the settle edge, which also keeps the solver out of a stall there

* wire loads
Cw_ibias ibias vss 2f
Cw_ng ng vss 2f
Cw_nref nref vss 2f
Cw_tail tail vss 2f
Cw_da da vss 2f
Cw_fb fb vss 2f
Cw_nv nv vss 2f
Cw_s3 s3 vss 2f
Cw_vt vt vss 2f
Cw_ns1 ns1 vss 2f
Cw_ns2 ns2 vss 2f
Cw_settle settle vss 2f
Cw_m m vss 2f

.ends bias
