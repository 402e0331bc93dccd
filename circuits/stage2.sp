* AMP2 with its feedback network

.subckt stage2 vdd vss out1 vcm vpr ib2 rst rstb gain band vout fb2

* mode pins and their complements
XIG1 gainb gain vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XIG2 gainb gain vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XIB1 bandb band vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XIB2 bandb band vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XIH1 wideb gain vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  $ wideb low only with gain high and band low
XIH2 wideb bandb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XIH3 wideb gain nand vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XIH4 nand bandb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XIW1 wide wideb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XIW2 wide wideb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* bias from ib2
XMB0 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=2u ng=10  $ 250 nA diode, ten 25 nA units of 1u/2u
XMB1 bn ib2 vdd vdd sg13_lv_pmos w=3u l=2u ng=3  $ three units into the sink diode
XMB2 bcn ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2  $ two units into the NMOS cascode bias
XMB3 otail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the gpr follower
XMB4 ptail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the midpoint follower
XMB5 ktail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the inn follower

* sink reference
* The diode, the PMOS cascode feed, the NMOS cascode diode and the vfb sink
* share one degeneration, 200 nA through three resistor units, so bn sits one
* sink VGS above the 0.12 V that every slice's own degeneration carries.
XMN0 bn bn sref vss sg13_lv_nmos w=9u l=4u ng=9  $ nine sink fingers, 8.3 nA each
XMN5 bcp bn sref vss sg13_lv_nmos w=9u l=4u ng=9  $ matched to XMN0, 75 nA out of the PMOS cascode bias
XMN6 bcn bcn sref vss sg13_lv_nmos w=0.5u l=5u ng=1  $ weak diode, folding nodes one sink VDS above the degeneration
XMP5 bcp bcp vdd vdd sg13_lv_pmos w=1.5u l=12u ng=1  $ loads 0.14 V below vdd at ff, 70 C and 0.12 V at ss, 0 C, room above the 1100 mode's raised vout
XRS1 sref rs1 vss rppd w=0.5u l=340u  $ 177 kOhm unit of every degeneration
XRS2 rs1 rs2 vss rppd w=0.5u l=340u
XRS3 rs2 vss vss rppd w=0.5u l=340u

* input pair
XM1 f1 inp tail tail sg13_hv_pmos w=400u l=0.5u ng=40  $ wide and short for tail headroom at the 1100 mode's 2.8 uA
XM2 f2 inn tail tail sg13_hv_pmos w=400u l=0.5u ng=40  $ matched to XM1

* slice a, always on: 175 nA tail, 100 nA sinks
XTa tail ib2 vdd vdd sg13_lv_pmos w=7u l=2u ng=7  $ 7 tail units, 175 nA
XKa1 f1 bn sa1 vss sg13_lv_nmos w=12u l=4u ng=12  $ 12 sink fingers
XRa1_1 sa1 sa1_1 vss rppd w=0.5u l=340u
XRa1_2 sa1_1 sa1_2 vss rppd w=0.5u l=340u
XRa1_3 sa1_2 sa1_3 vss rppd w=0.5u l=340u
XRa1_4 sa1_3 sa1_4 vss rppd w=0.5u l=340u
XRa1_5 sa1_4 sa1_5 vss rppd w=0.5u l=340u
XRa1_6 sa1_5 vss vss rppd w=0.5u l=340u
XKa2 f2 bn sa2 vss sg13_lv_nmos w=12u l=4u ng=12
XRa2_1 sa2 sa2_1 vss rppd w=0.5u l=340u
XRa2_2 sa2_1 sa2_2 vss rppd w=0.5u l=340u
XRa2_3 sa2_2 sa2_3 vss rppd w=0.5u l=340u
XRa2_4 sa2_3 sa2_4 vss rppd w=0.5u l=340u
XRa2_5 sa2_4 sa2_5 vss rppd w=0.5u l=340u
XRa2_6 sa2_5 vss vss rppd w=0.5u l=340u

* slice b, on with band low
XTb tail tgb vdd vdd sg13_lv_pmos w=11u l=2u ng=11  $ 11 tail units, 275 nA
XTPb tgb band ib2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  $ passes the mirror gate when on
XTUb tgb bandb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  $ holds the units off, no floating drain for the solver
XKSb1 f1 bandb kb1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKb1 kb1 bn sb1 vss sg13_lv_nmos w=18u l=4u ng=18  $ 18 sink fingers
XRb1_1 sb1 sb1_1 vss rppd w=0.5u l=340u
XRb1_2 sb1_1 sb1_2 vss rppd w=0.5u l=340u
XRb1_3 sb1_2 sb1_3 vss rppd w=0.5u l=340u
XRb1_4 sb1_3 vss vss rppd w=0.5u l=340u
XKSb2 f2 bandb kb2 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKb2 kb2 bn sb2 vss sg13_lv_nmos w=18u l=4u ng=18
XRb2_1 sb2 sb2_1 vss rppd w=0.5u l=340u
XRb2_2 sb2_1 sb2_2 vss rppd w=0.5u l=340u
XRb2_3 sb2_2 sb2_3 vss rppd w=0.5u l=340u
XRb2_4 sb2_3 vss vss rppd w=0.5u l=340u

* slice g1, on with gain high
XTg1 tail tgg1 vdd vdd sg13_lv_pmos w=24u l=2u ng=24  $ 24 tail units, 600 nA
XTPg1 tgg1 gainb ib2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XTUg1 tgg1 gain vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XKSg11 f1 gain kg11 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg11 kg11 bn sg11 vss sg13_lv_nmos w=36u l=4u ng=36  $ 36 sink fingers
XRg11_1 sg11 sg11_1 vss rppd w=0.5u l=340u
XRg11_2 sg11_1 vss vss rppd w=0.5u l=340u
XKSg12 f2 gain kg12 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg12 kg12 bn sg12 vss sg13_lv_nmos w=36u l=4u ng=36
XRg12_1 sg12 sg12_1 vss rppd w=0.5u l=340u
XRg12_2 sg12_1 vss vss rppd w=0.5u l=340u

* slice g2, on with gain high and band low
XTg2 tail tgg2 vdd vdd sg13_lv_pmos w=24u l=2u ng=24  $ 24 tail units, 600 nA
XTPg2 tgg2 wideb ib2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XTUg2 tgg2 wide vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XKSg21 f1 wide kg21 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg21 kg21 bn sg21 vss sg13_lv_nmos w=36u l=4u ng=36  $ 36 sink fingers
XRg21_1 sg21 sg21_1 vss rppd w=0.5u l=340u
XRg21_2 sg21_1 vss vss rppd w=0.5u l=340u
XKSg22 f2 wide kg22 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg22 kg22 bn sg22 vss sg13_lv_nmos w=36u l=4u ng=36
XRg22_1 sg22 sg22_1 vss rppd w=0.5u l=340u
XRg22_2 sg22_1 vss vss rppd w=0.5u l=340u

* slice g3, on with gain high and band low
XTg3 tail tgg3 vdd vdd sg13_lv_pmos w=24u l=2u ng=24  $ 24 tail units, 600 nA
XTPg3 tgg3 wideb ib2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XTUg3 tgg3 wide vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XKSg31 f1 wide kg31 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg31 kg31 bn sg31 vss sg13_lv_nmos w=36u l=4u ng=36  $ 36 sink fingers
XRg31_1 sg31 sg31_1 vss rppd w=0.5u l=340u
XRg31_2 sg31_1 vss vss rppd w=0.5u l=340u
XKSg32 f2 wide kg32 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg32 kg32 bn sg32 vss sg13_lv_nmos w=36u l=4u ng=36
XRg32_1 sg32 sg32_1 vss rppd w=0.5u l=340u
XRg32_2 sg32_1 vss vss rppd w=0.5u l=340u

* slice g4, on with gain high and band low
XTg4 tail tgg4 vdd vdd sg13_lv_pmos w=24u l=2u ng=24  $ 24 tail units, 600 nA
XTPg4 tgg4 wideb ib2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XTUg4 tgg4 wide vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XKSg41 f1 wide kg41 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg41 kg41 bn sg41 vss sg13_lv_nmos w=36u l=4u ng=36  $ 36 sink fingers
XRg41_1 sg41 sg41_1 vss rppd w=0.5u l=340u
XRg41_2 sg41_1 vss vss rppd w=0.5u l=340u
XKSg42 f2 wide kg42 vss sg13_lv_nmos w=2u l=0.5u ng=1
XKg42 kg42 bn sg42 vss sg13_lv_nmos w=36u l=4u ng=36
XRg42_1 sg42 sg42_1 vss rppd w=0.5u l=340u
XRg42_2 sg42_1 vss vss rppd w=0.5u l=340u

* NMOS cascodes
XMN3 d1 bcn f1 vss sg13_lv_nmos w=20u l=2u ng=2  $ weak inversion for a low VGS, 2 um for the 1100 mode's loop gain
XMN4 vout bcn f2 vss sg13_lv_nmos w=20u l=2u ng=2  $ matched to XMN3

* cascoded PMOS load
XMP1 a1 d1 vdd vdd sg13_lv_pmos w=8u l=24u ng=1  $ 192 um2 for flicker; its VSG keeps XMP3 and XMP4 saturated at ff, 70 C
XMP2 a2 d1 vdd vdd sg13_lv_pmos w=8u l=24u ng=1  $ matched to XMP1
XMP3 d1 bcp a1 vdd sg13_lv_pmos w=20u l=2u ng=2  $ weak inversion for headroom, 2 um for the 1100 mode's loop gain
XMP4 vout bcp a2 vdd sg13_lv_pmos w=20u l=2u ng=2  $ matched to XMP3

* follower and its sink
XMF vdd fb2 vfb vss sg13_lv_nmos w=2u l=2u ng=1  $ vfb one VGS below fb2
XMS vfb bn sref vss sg13_lv_nmos w=2u l=4u ng=2  $ two sink fingers, 17 nA

* follower boost, on with gain high
* At ff, 70 C, 1.08 V the 1100 mode's negative peak left the NMOS cascode 75 mV,
* and THD reached 1.2 %. Six times the follower current lifts vout by about 60 mV
* in that mode alone, so the 139 mode keeps its upper headroom at ss, 0 C.
XKSf vfb gain kf vss sg13_lv_nmos w=1u l=4u ng=1  $ long, for little leakage when off at ff, 70 C
XKf kf bn sf vss sg13_lv_nmos w=12u l=4u ng=12  $ 12 sink fingers, 100 nA, as slice a
XRf_1 sf sf_1 vss rppd w=0.5u l=340u
XRf_2 sf_1 sf_2 vss rppd w=0.5u l=340u
XRf_3 sf_2 sf_3 vss rppd w=0.5u l=340u
XRf_4 sf_3 sf_4 vss rppd w=0.5u l=340u
XRf_5 sf_4 sf_5 vss rppd w=0.5u l=340u
XRf_6 sf_5 vss vss rppd w=0.5u l=340u

* non-inverting input filter
XF1 vcm vpr q1 vcm sg13_hv_pmos w=0.3u l=1.5u  $ PR unit, well at vcm
XF2 q1 vpr q2 vcm sg13_hv_pmos w=0.3u l=1.5u
XF3 q2 vpr q3 vcm sg13_hv_pmos w=0.3u l=1.5u
XF4 q3 vpr inp vcm sg13_hv_pmos w=0.3u l=1.5u
XCF1 vss inp cap_cmim w=8.165u l=8.165u  $ 3 pF in 0.1 pF units, against the pair's Cgs and the PR units' noise
XCF2 vss inp cap_cmim w=8.165u l=8.165u
XCF3 vss inp cap_cmim w=8.165u l=8.165u
XCF4 vss inp cap_cmim w=8.165u l=8.165u
XCF5 vss inp cap_cmim w=8.165u l=8.165u
XCF6 vss inp cap_cmim w=8.165u l=8.165u
XCF7 vss inp cap_cmim w=8.165u l=8.165u
XCF8 vss inp cap_cmim w=8.165u l=8.165u
XCF9 vss inp cap_cmim w=8.165u l=8.165u
XCF10 vss inp cap_cmim w=8.165u l=8.165u
XCF11 vss inp cap_cmim w=8.165u l=8.165u
XCF12 vss inp cap_cmim w=8.165u l=8.165u
XCF13 vss inp cap_cmim w=8.165u l=8.165u
XCF14 vss inp cap_cmim w=8.165u l=8.165u
XCF15 vss inp cap_cmim w=8.165u l=8.165u
XCF16 vss inp cap_cmim w=8.165u l=8.165u
XCF17 vss inp cap_cmim w=8.165u l=8.165u
XCF18 vss inp cap_cmim w=8.165u l=8.165u
XCF19 vss inp cap_cmim w=8.165u l=8.165u
XCF20 vss inp cap_cmim w=8.165u l=8.165u
XCF21 vss inp cap_cmim w=8.165u l=8.165u
XCF22 vss inp cap_cmim w=8.165u l=8.165u
XCF23 vss inp cap_cmim w=8.165u l=8.165u
XCF24 vss inp cap_cmim w=8.165u l=8.165u
XCF25 vss inp cap_cmim w=8.165u l=8.165u
XCF26 vss inp cap_cmim w=8.165u l=8.165u
XCF27 vss inp cap_cmim w=8.165u l=8.165u
XCF28 vss inp cap_cmim w=8.165u l=8.165u
XCF29 vss inp cap_cmim w=8.165u l=8.165u
XCF30 vss inp cap_cmim w=8.165u l=8.165u
XSF inp rst vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ reset, thick oxide and minimum size for low leakage
XSFP inp rstb vcm vcm sg13_hv_pmos w=0.3u l=0.45u ng=1  $ takes back XSF's charge at the release, junctions at zero bias in the vcm well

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
XCB4 gp2 inn cap_cmim w=8.165u l=8.165u  $ off with gain high, so C2fb is 0.3 pF there
XCB5 gp2 inn cap_cmim w=8.165u l=8.165u
* With gain high gp2 floats and its switch's junctions sit in the vcm well at
* zero bias, which hold it at vcm.
XSFB fb2 gain gp2 vcm sg13_hv_pmos w=2u l=0.45u ng=1  $ thick oxide, its pole with 0.2 pF far above AMP2's crossover

* gain units
* Switched onto out1 with gain high. With gain low they float, so the 139 mode's
* noise gain stays near 14. 1 pF units, because with 0.1 pF ones the 55 mOhm on
* each of 440 plus pins left the floating plate's current balance so inexact that
* the power-up ended with vout 25 mV off.
XCGU1 gp1 inn cap_cmim w=25.8u l=25.8u  $ 1 pF unit, minus plate on inn
XCGU2 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU3 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU4 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU5 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU6 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU7 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU8 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU9 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU10 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU11 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU12 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU13 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU14 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU15 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU16 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU17 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU18 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU19 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU20 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU21 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU22 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU23 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU24 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU25 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU26 gp1 inn cap_cmim w=25.8u l=25.8u
XCGU27 gp1 inn cap_cmim w=25.8u l=25.8u
XSGP gp1 gainb out1 gw sg13_hv_pmos w=60u l=0.45u ng=6  $ gain switch, thick oxide, 22 kOhm at ss, 0 C with its well pulled down
* The switch's well (gw) sits at vcm with gain low, so the only junctions on gp1
* are at zero bias and hold it at vcm. With gain high it is pulled toward vss
* and forward-biases them, which lowers the threshold; one sink finger limits
* the well current at ff, 70 C, where the switch needs no help.
XSWC gw gainb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ thick oxide, no gate current into the well
XSWS gw gain ws vss sg13_lv_nmos w=1u l=0.5u ng=1
XSWN ws bn sref vss sg13_lv_nmos w=1u l=4u ng=1  $ one sink finger, 8 nA
XSGR gp1 rstb vcm vcm sg13_hv_pmos w=0.3u l=0.45u ng=1  $ reset to vcm, junctions at zero bias in the vcm well

* output load of the 139 modes
* With gain low AMP2 runs more current than its band needs, for noise; this
* load brings its corner back. It floats with gain high.
XCL1 vout cl cap_cmim w=8.165u l=8.165u  $ 0.1 pF unit
XCL2 vout cl cap_cmim w=8.165u l=8.165u
XCL3 vout cl cap_cmim w=8.165u l=8.165u
XCL4 vout cl cap_cmim w=8.165u l=8.165u
XCL5 vout cl cap_cmim w=8.165u l=8.165u
XCL6 vout cl cap_cmim w=8.165u l=8.165u
XCL7 vout cl cap_cmim w=8.165u l=8.165u
XCL8 vout cl cap_cmim w=8.165u l=8.165u
XCL9 vout cl cap_cmim w=8.165u l=8.165u
XCL10 vout cl cap_cmim w=8.165u l=8.165u
XCL11 vout cl cap_cmim w=8.165u l=8.165u
XCL12 vout cl cap_cmim w=8.165u l=8.165u
XCL13 vout cl cap_cmim w=8.165u l=8.165u
XCL14 vout cl cap_cmim w=8.165u l=8.165u
XCL15 vout cl cap_cmim w=8.165u l=8.165u
XCL16 vout cl cap_cmim w=8.165u l=8.165u
XCL17 vout cl cap_cmim w=8.165u l=8.165u
XCL18 vout cl cap_cmim w=8.165u l=8.165u
XCL19 vout cl cap_cmim w=8.165u l=8.165u
XCL20 vout cl cap_cmim w=8.165u l=8.165u
XCL21 vout cl cap_cmim w=8.165u l=8.165u
XCL22 vout cl cap_cmim w=8.165u l=8.165u
XCL23 vout cl cap_cmim w=8.165u l=8.165u
XCL24 vout cl cap_cmim w=8.165u l=8.165u
XSL cl gainb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ thick oxide: a thin-oxide switch conducts about 50 nS when off at ff, 70 C, which kept the load on below 4 kHz

* PR2 chain
* Four long units rather than 192 short ones. Every inner node carries two
* p+ junctions to the vcm well, about 45 fS at ff, 70 C, and with 191 inner
* nodes the chain passed only 2.7 fS from end to end there.
XR1 inn gpr r1 vcm sg13_hv_pmos w=0.3u l=54u  $ PR2 unit, long so its VSG at fast stays above 2 Ut
XR2 r1 gpr r2 vcm sg13_hv_pmos w=0.3u l=54u
XR3 r2 gpr r3 vcm sg13_hv_pmos w=0.3u l=54u
XR4 r3 gpr vfb vcm sg13_hv_pmos w=0.3u l=54u

* inner node capacitors
* The units' gates kick the few fF of each inner node by 40 to 75 mV when gpr
* moves during the fast settle, and the nodes then relax only through the units,
* over several ms. 0.1 pF to vcm on each keeps the kick to a few mV and carries
* the nodes up with vcm at power-up.
XCR1 vcm r1 cap_cmim w=8.165u l=8.165u  $ 0.1 pF unit, bottom plate on the chain
XCR2 vcm r2 cap_cmim w=8.165u l=8.165u
XCR3 vcm r3 cap_cmim w=8.165u l=8.165u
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
XCD1 vss gpr cap_cmim w=8.165u l=8.165u
XCD2 vss gpr cap_cmim w=8.165u l=8.165u
XCD3 vss gpr cap_cmim w=8.165u l=8.165u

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

* inn follower
* inns copies inn for the midpoint follower. The midpoint follower's own tail
* swings with vfb, so its gate on inn directly would couple that swing into inn,
* about 0.6 % of second harmonic at vout.
XKA ka inn ktail ktail sg13_hv_pmos w=3u l=4u ng=1  $ hv gate on inn, its tail follows inn
XKB kb inns ktail ktail sg13_hv_pmos w=3u l=4u ng=1  $ matched to XKA
XKC kd inns ka ka sg13_hv_pmos w=20u l=0.5u ng=2  $ cascode, as XOC
XKD inns inns kb kb sg13_hv_pmos w=20u l=0.5u ng=2  $ matched to XKC
XKN1 kd kd vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ mirror load, as XON1
XKN2 inns kd vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ matched to XKN1

* midpoint follower
* mid follows the average of inns and vfb. Built like the gdrv follower, with
* its sensing side split between the two inputs.
XPA pa inns ptail ptail sg13_hv_pmos w=3u l=4u ng=1  $ half of the sensing side
XPB pa vfb ptail ptail sg13_hv_pmos w=3u l=4u ng=1  $ matched to XPA
XPC pb mid ptail ptail sg13_hv_pmos w=6u l=4u ng=2  $ two fingers matched to XPA and XPB
XPD pd mid pa pa sg13_hv_pmos w=20u l=0.5u ng=2  $ cascode, as XOC
XPE mid mid pb pb sg13_hv_pmos w=20u l=0.5u ng=2  $ matched to XPD
XPN1 pd pd vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ mirror load, as XON1
XPN2 mid pd vss vss sg13_lv_nmos w=0.3u l=20u ng=1  $ matched to XPN1

* gpr hold
* gpr sits one PR2 unit VSG below mid, so the chain conducts exponentially for
* either sign of the net current at inn. The diode is 40 PR2 units in parallel
* fed one replica unit current, so each PR2 unit carries 1/40 of a replica
* unit's forward current and the chain conducts like 160 replica units. The
* sink is hv NMOS because an lv NMOS conducts nA at fast, 70 C with its gate at vss.
XHS hn vpr vcm vcm sg13_hv_pmos w=0.3u l=1.5u  $ PR unit, copies the replica unit's current
XHN hn hn vss vss sg13_hv_nmos w=0.3u l=3u ng=1  $ small gate, so hn charges within a few ms of power-up
XHM gpr hn vss vss sg13_hv_nmos w=0.3u l=3u ng=1  $ matched to XHN
XHD gpr gpr mid mid sg13_hv_pmos w=12u l=54u ng=40  $ 40 PR2 units in parallel, well at its own source, sets PR2's corner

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
CWptail ptail vss 2f
CWpd pd vss 2f
CWpa pa vss 1f
CWpb pb vss 1f
CWmid mid vss 3f
CWktail ktail vss 2f
CWkd kd vss 2f
CWka ka vss 1f
CWkb kb vss 1f
CWinns inns vss 3f
CWvout vout vss 10f
CWgp1 gp1 vss 40f
CWgain gain vss 2f
CWband band vss 2f
CWgainb gainb vss 2f
CWbandb bandb vss 2f
CWwide wide vss 2f
CWwideb wideb vss 2f
CWsref sref vss 2f
CWcl cl vss 5f
CWgw gw vss 5f
CWgp2 gp2 vss 3f
CWws ws vss 1f
CWsa1 sa1 vss 2f
CWsa2 sa2 vss 2f
CWtgb tgb vss 2f
CWsb1 sb1 vss 2f
CWsb2 sb2 vss 2f
CWtgg1 tgg1 vss 2f
CWsg11 sg11 vss 2f
CWsg12 sg12 vss 2f
CWtgg2 tgg2 vss 2f
CWsg21 sg21 vss 2f
CWsg22 sg22 vss 2f
CWtgg3 tgg3 vss 2f
CWsg31 sg31 vss 2f
CWsg32 sg32 vss 2f
CWtgg4 tgg4 vss 2f
CWsg41 sg41 vss 2f
CWsg42 sg42 vss 2f
CWkf kf vss 2f
CWsf sf vss 2f

.ends stage2
