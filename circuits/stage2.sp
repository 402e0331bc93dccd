* AMP2 with its feedback network

.subckt stage2 vdd vss out1 vcm vpr ib2 rst rstb gain band vout fb2

* bias from ib2
XMB0 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=2u ng=10  $ 250 nA diode, ten 25 nA units of 1u/2u
XMT tail ib2 vdd vdd sg13_lv_pmos w=9u l=2u ng=9  $ nine units, 225 nA tail sets the upper corner, moderate inversion for 0.1 V of headroom
XMB1 bn ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2  $ two units into the sink diode
XMB2 bcn ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2  $ two units into the NMOS cascode bias
XMB3 otail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the gpr follower
XMB4 ptail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the midpoint follower
XMB5 ktail ib2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ one unit, tail of the inn follower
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
XCF1 vss inp cap_cmim w=8.165u l=8.165u  $ 0.1 pF unit
XCF2 vss inp cap_cmim w=8.165u l=8.165u
XCF3 vss inp cap_cmim w=8.165u l=8.165u
XCF4 vss inp cap_cmim w=8.165u l=8.165u
XCF5 vss inp cap_cmim w=8.165u l=8.165u
XCF6 vss inp cap_cmim w=8.165u l=8.165u
XCF7 vss inp cap_cmim w=8.165u l=8.165u
XCF8 vss inp cap_cmim w=8.165u l=8.165u
XCF9 vss inp cap_cmim w=8.165u l=8.165u
XCF10 vss inp cap_cmim w=8.165u l=8.165u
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
XCB4 fb2 inn cap_cmim w=8.165u l=8.165u
XCB5 fb2 inn cap_cmim w=8.165u l=8.165u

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

.ends stage2
