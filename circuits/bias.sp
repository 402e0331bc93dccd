* Bias, common level and fast settle

.subckt bias vdd vss ibias settle vcm rst rstb ib1 ib2 idac ib3

* input diode
XMP0 ibias ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=8 ; 125 nA per 2 um finger, long L so the copies track over drain voltage

* pmos copies
XMP1 nref ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=4 ; 0.5 uA into the nmos reference

* nmos reference, stacked diodes
XMN0 ng ng vss vss sg13_lv_nmos w=12u l=12u ng=40 ; 40 fingers of 12.5 nA, narrow and long so VGS stays above 4 Ut at fast
XMNC0 nref nref ng vss sg13_lv_nmos w=12u l=1u ng=40 ; cascode diode, puts the sinks' lower devices at the VDS of XMN0

* ib1 sink
XMN1 a1 ng vss vss sg13_lv_nmos w=6u l=12u ng=20 ; 20 fingers, 0.25 uA
XMNC1 ib1 nref a1 vss sg13_lv_nmos w=6u l=1u ng=20

* ib2 sink
XMN2 a2 ng vss vss sg13_lv_nmos w=6u l=12u ng=20 ; 20 fingers, 0.25 uA
XMNC2 ib2 nref a2 vss sg13_lv_nmos w=6u l=1u ng=20

* ib3 sink
* The reference buffer opens this branch while it is off, so the sink then
* carries nothing.
XMN5 a5 ng vss vss sg13_lv_nmos w=6u l=12u ng=20 ; 20 fingers, 0.25 uA into the buffer's diode
XMNC5 ib3 nref a5 vss sg13_lv_nmos w=6u l=1u ng=20

* idac sink
XMN3 a3 ng vss vss sg13_lv_nmos w=0.3u l=12u ; one finger, 12.5 nA
XMNC3 idac nref a3 vss sg13_lv_nmos w=0.3u l=1u

* timer reference branch
XMN4 a4 ng vss vss sg13_lv_nmos w=0.3u l=12u ; one finger, 12.5 nA
XMNC4 pt nref a4 vss sg13_lv_nmos w=0.3u l=1u
XMPT pt pt vdd vdd sg13_lv_pmos w=6u l=4u ng=12 ; 12 fingers of about 1 nA

* level ladder
* Each diode sits in its own n-well tied to its source, so the eight drops are
* equal and the taps are exact fractions of the supply. The ladder runs deep in
* weak inversion (0.13 nA at slow, 0.12 uA at fast), so it is loaded only by hv gates.
XML1 l7 l7 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ; W/L 20 keeps the ladder under 0.2 uA at fast, 1.32 V
XML2 l6 l6 l7 l7 sg13_lv_pmos w=20u l=1u ng=2
XML3 l5 l5 l6 l6 sg13_lv_pmos w=20u l=1u ng=2
XML4 l4 l4 l5 l5 sg13_lv_pmos w=20u l=1u ng=2
XML5 l3 l3 l4 l4 sg13_lv_pmos w=20u l=1u ng=2
XML6 l2 l2 l3 l3 sg13_lv_pmos w=20u l=1u ng=2
XML7 l1 l1 l2 l2 sg13_lv_pmos w=20u l=1u ng=2
XML8 vss vss l1 l1 sg13_lv_pmos w=20u l=1u ng=2

* supply-good comparator
* The pair balances against its 19:1 load when the drop of the top ladder diode,
* vdd/8, equals n Ut ln 19, so the level is 8 n Ut ln 19: about 0.8 V at 27 C,
* rising with absolute temperature, with no threshold or resistor in it. The ratio
* sits in the load, not in the pair, so that the tap carries one small gate and
* follows a ramped supply. Both pair devices are thick oxide, so the tap sees no
* gate current, and they must match each other.
XMG1 go vdd gs vss sg13_hv_nmos w=16u l=4u ng=2 ; weak inversion at 25 nA; larger devices match better but load the tap more
XMG2 gd l7 gs vss sg13_hv_nmos w=16u l=4u ng=2
XMG3 gd gd vdd vdd sg13_lv_pmos w=2u l=2u ; one unit, its mismatch reaches the level eight times
XMG4 go gd vdd vdd sg13_lv_pmos w=38u l=2u ng=19 ; nineteen units of XMG3
XMG5 gs ng vss vss sg13_lv_nmos w=0.6u l=12u ng=2 ; two fingers of the reference, 25 nA, so go slews fast enough to follow a ramped supply

* supply-good gain stage
XMH0 gh pt vdd vdd sg13_lv_pmos w=12u l=4u ng=24 ; 25 nA limit, twice the pull-down
XMH1 good go gh vdd sg13_lv_pmos w=4u l=1u ; wide, so good switches on a small fall of go
XMH2 good ng vss vss sg13_lv_nmos w=0.3u l=12u ; 12.5 nA pull-down
XCH good vss cap_cmim w=6u l=6u ; 60 fF, edges of about 5 us

* supply-good inverter
XMK0 goodb pt vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; 4 nA load
XMK1 goodb good mk1 vss sg13_lv_nmos w=0.15u l=0.13u
XMK2 mk1 good mk2 vss sg13_lv_nmos w=0.15u l=0.13u
XMK3 mk2 good mk3 vss sg13_lv_nmos w=0.15u l=0.13u
XMK4 mk3 ng vss vss sg13_lv_nmos w=0.3u l=12u ; 12.5 nA limit on the fall
XCK goodb vdd cap_cmim w=10u l=10u ; 0.16 pF to vdd, so goodb rises with the supply

* vcm buffer
* Symmetrical OTA with a small input pair, so the 1 GOhm ladder tap sees little
* capacitance, and outputs at ten times the branch current to charge the
* 48 pF input node of AMP1 through its reset switch within 0.1 ms.
XMA0 tail pt vdd vdd sg13_lv_pmos w=24u l=4u ng=48 ; 50 nA
XMA1 da l3 tail tail sg13_hv_pmos w=40u l=1u ng=4 ; hv gate takes no tunnelling current from the tap
XMA2 db vcm tail tail sg13_hv_pmos w=40u l=1u ng=4
XMA3 na na vss vss sg13_lv_nmos w=2u l=2u ; stacked diodes set the sink's cascode
XMA4 da da na vss sg13_lv_nmos w=2u l=0.5u
XMA5 sa na vss vss sg13_lv_nmos w=20u l=2u ng=10 ; sink, ten times the branch
XMA6 vcm da sa vss sg13_lv_nmos w=20u l=0.5u ng=10
XMA7 nb nb vss vss sg13_lv_nmos w=2u l=2u
XMA8 db db nb vss sg13_lv_nmos w=2u l=0.5u
XMA9 sb nb vss vss sg13_lv_nmos w=2u l=2u
XMA10 pc db sb vss sg13_lv_nmos w=2u l=0.5u
XMA11 pc pc vdd vdd sg13_lv_pmos w=2u l=4u
XMA12 vcm pc vdd vdd sg13_lv_pmos w=20u l=4u ng=10 ; source, ten times the branch

* vcm decoupling
XCV1 vcm vss cap_cmim w=20u l=20u ; 7.2 pF in twelve units, sets the buffer's dominant pole
XCV2 vcm vss cap_cmim w=20u l=20u
XCV3 vcm vss cap_cmim w=20u l=20u
XCV4 vcm vss cap_cmim w=20u l=20u
XCV5 vcm vss cap_cmim w=20u l=20u
XCV6 vcm vss cap_cmim w=20u l=20u
XCV7 vcm vss cap_cmim w=20u l=20u
XCV8 vcm vss cap_cmim w=20u l=20u
XCV9 vcm vss cap_cmim w=20u l=20u
XCV10 vcm vss cap_cmim w=20u l=20u
XCV11 vcm vss cap_cmim w=20u l=20u
XCV12 vcm vss cap_cmim w=20u l=20u

* timing capacitor
* Held discharged until supply-good, then charged at 0.5 nA to vcm.
XMT0 vt pt mt0 vdd sg13_lv_pmos w=0.5u l=4u ; two fingers of the pt diode in series, about 0.5 nA
XMT3 mt0 pt vdd vdd sg13_lv_pmos w=0.5u l=4u
XMT1 vt doneb kv vdd sg13_lv_pmos w=0.15u l=1u ; keeps vt at vdd once the timer has expired, so vt has a firm DC level
XMT2 kv pt vdd vdd sg13_lv_pmos w=6u l=4u ng=12 ; limits the keeper to 12.5 nA, so the supply current moves by under 1 % at the release
XMT4 vt goodb mt4 vss sg13_lv_nmos w=0.15u l=0.13u ; hold, three short devices leak under 1 pA at fast
XMT5 mt4 goodb mt5 vss sg13_lv_nmos w=0.15u l=0.13u
XMT6 mt5 goodb vss vss sg13_lv_nmos w=0.15u l=0.13u
XCT1 vt vss cap_cmim w=20u l=20u ; 4.6 pF, 3.5 to 4.5 ms to vcm over the corners
XCT2 vt vss cap_cmim w=20u l=20u
XCT3 vt vss cap_cmim w=20u l=20u
XCT4 vt vss cap_cmim w=20u l=20u
XCT5 vt vss cap_cmim w=20u l=20u
XCT6 vt vss cap_cmim w=20u l=20u
XCT7 vt vss cap_cmim w=20u l=20u
XCT8 vt vss cap_cmim w=16u l=16u

* threshold comparator
* The comparator and the inverters after it are current starved, so the supply
* current moves by no more than 12.5 nA while vt creeps through the threshold.
XMC0 ct pt vdd vdd sg13_lv_pmos w=6u l=4u ng=12 ; 12.5 nA tail
XMC1 cm vt ct ct sg13_hv_pmos w=4u l=1u ng=2 ; twice XMC2, so equal inputs at power-up read as running
XMC2 done vcm ct ct sg13_hv_pmos w=2u l=1u ; on vcm, not on a ladder tap, because the tail's step at the release would kick a 1 GOhm tap
XMC3 cm cm vss vss sg13_lv_nmos w=1u l=4u
XMC4 done cm vss vss sg13_lv_nmos w=1u l=4u
XCD done vss cap_cmim w=5u l=5u ; holds done low while the supply ramps

* done inverters
XMI0 doneb pt vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; 4 nA load
XMI1 doneb done mi1 vss sg13_lv_nmos w=0.15u l=0.13u ; three short devices leak under 1 pA at fast, a long one 40 pA
XMI2 mi1 done mi2 vss sg13_lv_nmos w=0.15u l=0.13u
XMI3 mi2 done mi3 vss sg13_lv_nmos w=0.15u l=0.13u
XMI4 mi3 ng vss vss sg13_lv_nmos w=0.3u l=12u ; one finger of the reference, limits the pull-down to 12.5 nA
XMJ0 release pt vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; 4 nA load, drawn while XMI0 is idle so the supply current stays put
XMJ1 release doneb mj1 vss sg13_lv_nmos w=0.15u l=0.13u
XMJ2 mj1 doneb mj2 vss sg13_lv_nmos w=0.15u l=0.13u
XMJ3 mj2 doneb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMJ4 release settle mj4 vss sg13_lv_nmos w=0.15u l=0.13u ; the settle pin pulls release down whatever the timer's state
XMJ5 mj4 settle mj5 vss sg13_lv_nmos w=0.15u l=0.13u
XMJ6 mj5 settle vss vss sg13_lv_nmos w=0.15u l=0.13u

* edge capacitors
* Without them doneb and release switch within 1 us on a few fF at a gain of
* thousands, and the channel transient stops on that edge at a 2 us step. doneb
* falls at the 12.5 nA of XMI4, release rises at the 4 nA of XMJ0, so each edge
* takes about 15 us. doneb's capacitor goes to vdd because doneb must follow the
* supply ramp up.
XCDB doneb vdd cap_cmim w=10u l=10u ; 0.16 pF
XCR release vss cap_cmim w=6u l=6u ; 60 fF

* rst ramp
XMS0 rst release vdd vdd sg13_lv_pmos w=0.15u l=10u ; holds rst at vdd until release; leaks 4 pA when off at fast
XMS1 rst release rs vss sg13_lv_nmos w=0.3u l=0.5u
XMS2 rs nref rs2 vss sg13_lv_nmos w=0.3u l=1u ; 12.5 nA discharges rst
XMS3 rs2 ng vss vss sg13_lv_nmos w=0.3u l=12u
XCS1 rst vss cap_cmim w=20u l=20u ; 2.4 pF in four units, rst falls in about 0.2 ms
XCS2 rst vss cap_cmim w=20u l=20u
XCS3 rst vss cap_cmim w=20u l=20u
XCS4 rst vss cap_cmim w=20u l=20u

* rstb ramp
XMB0 rstb doneb mb1 vss sg13_lv_nmos w=0.15u l=0.13u ; holds rstb at vss while doneb is high; three short devices leak under 1 pA at fast
XMB3 mb1 doneb mb2 vss sg13_lv_nmos w=0.15u l=0.13u
XMB4 mb2 doneb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMB5 rstb settle mb5 vss sg13_lv_nmos w=0.15u l=0.13u ; the settle pin holds rstb at vss too
XMB6 mb5 settle mb6 vss sg13_lv_nmos w=0.15u l=0.13u
XMB7 mb6 settle vss vss sg13_lv_nmos w=0.15u l=0.13u
XMB1 rstb doneb rc vdd sg13_lv_pmos w=0.3u l=0.5u
XMB8 rc settle rb vdd sg13_lv_pmos w=0.3u l=0.5u
XMB2 rb pt vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; 4 nA charges rstb, a third of the rst ramp current, against a third of its capacitance
XCB rstb vss cap_cmim w=23u l=23u ; 0.8 pF, rstb rises in about 0.2 ms

* wire loads
Cw_ibias ibias vss 2f
Cw_ng ng vss 2f
Cw_nref nref vss 2f
Cw_pt pt vss 2f
Cw_l3 l3 vss 2f
Cw_tail tail vss 2f
Cw_da da vss 2f
Cw_db db vss 2f
Cw_pc pc vss 2f
Cw_vt vt vss 2f
Cw_cm cm vss 2f
Cw_ct ct vss 2f
Cw_release release vss 2f
Cw_go go vss 2f
Cw_gd gd vss 2f
Cw_gs gs vss 2f
Cw_settle settle vss 2f
Cw_a5 a5 vss 1f
Cw_ib3 ib3 vss 3f

.ends bias
