* Reference buffer

.subckt refbuf vdd vss vref vcm ib3 rst rstb refbuf out

* mode inverter
XIP refbufb refbuf vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XIN refbufb refbuf vss vss sg13_lv_nmos w=0.3u l=0.5u

* bypass switch, closed while refbuf is low
* A thin-oxide NMOS would leak about 10 nA at ff 70 C with its gate and source
* at vss, and its channel conductance at that point would load vref about as
* much as 11 kOhm of electrode can bear, so the NMOS is thick oxide. Between the
* two thresholds the switch is weak: about 0.2 MOhm at 0.4 V at ss 0 C, under
* 6 kOhm at typical.
XBN vref refbufb out vss sg13_hv_nmos w=3u l=0.6u  $ 3 kOhm with vref near vss at ss 0 C; wider would leak more onto vref while off
XBP vref refbuf out vdd sg13_lv_pmos w=4u l=0.5u  $ carries the electrode levels above mid-supply; small, since its drain conductance loads vref while off

* input coupling
* vref sits below the buffer's input range, so it reaches the gate through Cs.
* Only minus plates go on ing.
* Cs is 40 pF because the tail's current noise reaches ing through the pair's
* bootstrapped gate capacitance, in the ratio of that capacitance to Cs. At
* 20 pF the tail and its bias diode added about 0.5 uVrms.
XCS1 vref ing cap_cmim w=25.8u l=25.8u  $ 1 pF unit, forty of them
XCS2 vref ing cap_cmim w=25.8u l=25.8u
XCS3 vref ing cap_cmim w=25.8u l=25.8u
XCS4 vref ing cap_cmim w=25.8u l=25.8u
XCS5 vref ing cap_cmim w=25.8u l=25.8u
XCS6 vref ing cap_cmim w=25.8u l=25.8u
XCS7 vref ing cap_cmim w=25.8u l=25.8u
XCS8 vref ing cap_cmim w=25.8u l=25.8u
XCS9 vref ing cap_cmim w=25.8u l=25.8u
XCS10 vref ing cap_cmim w=25.8u l=25.8u
XCS11 vref ing cap_cmim w=25.8u l=25.8u
XCS12 vref ing cap_cmim w=25.8u l=25.8u
XCS13 vref ing cap_cmim w=25.8u l=25.8u
XCS14 vref ing cap_cmim w=25.8u l=25.8u
XCS15 vref ing cap_cmim w=25.8u l=25.8u
XCS16 vref ing cap_cmim w=25.8u l=25.8u
XCS17 vref ing cap_cmim w=25.8u l=25.8u
XCS18 vref ing cap_cmim w=25.8u l=25.8u
XCS19 vref ing cap_cmim w=25.8u l=25.8u
XCS20 vref ing cap_cmim w=25.8u l=25.8u
XCS21 vref ing cap_cmim w=25.8u l=25.8u
XCS22 vref ing cap_cmim w=25.8u l=25.8u
XCS23 vref ing cap_cmim w=25.8u l=25.8u
XCS24 vref ing cap_cmim w=25.8u l=25.8u
XCS25 vref ing cap_cmim w=25.8u l=25.8u
XCS26 vref ing cap_cmim w=25.8u l=25.8u
XCS27 vref ing cap_cmim w=25.8u l=25.8u
XCS28 vref ing cap_cmim w=25.8u l=25.8u
XCS29 vref ing cap_cmim w=25.8u l=25.8u
XCS30 vref ing cap_cmim w=25.8u l=25.8u
XCS31 vref ing cap_cmim w=25.8u l=25.8u
XCS32 vref ing cap_cmim w=25.8u l=25.8u
XCS33 vref ing cap_cmim w=25.8u l=25.8u
XCS34 vref ing cap_cmim w=25.8u l=25.8u
XCS35 vref ing cap_cmim w=25.8u l=25.8u
XCS36 vref ing cap_cmim w=25.8u l=25.8u
XCS37 vref ing cap_cmim w=25.8u l=25.8u
XCS38 vref ing cap_cmim w=25.8u l=25.8u
XCS39 vref ing cap_cmim w=25.8u l=25.8u
XCS40 vref ing cap_cmim w=25.8u l=25.8u

* pseudo-resistor to vcm
* No trimmed gate level reaches this block, so both devices sit at VSG = 0 and
* the pair conducts exponentially whichever way ing leaves vcm. The reset NMOS
* pulls ing down by its junction leakage, which a single device with its gate on
* vcm could not return at ss, 0 C.
XPRA ing vcm vcm wb sg13_hv_pmos w=0.3u l=32u  $ about 3 TOhm each at ff 70 C, 2.5 mHz with Cs
XPRB vcm ing ing wb sg13_hv_pmos w=0.3u l=32u

* reset to vcm during settle
XRP ing rstb vcm wb sg13_hv_pmos w=0.3u l=0.45u  $ minimum thick oxide, junctions in the bootstrapped well
XRN ing rst vcm vss sg13_hv_nmos w=0.3u l=0.45u  $ charges ing within the settle, 0.5 fA off at ff 70 C

* well of the ing devices
* It follows out while the buffer runs and sits at vcm while out carries vref,
* which can lie anywhere between the rails and would forward-bias the junctions.
XWO wb refbufb out vdd sg13_lv_pmos w=0.3u l=0.5u
XWC wb refbuf vcm vdd sg13_lv_pmos w=0.3u l=0.5u

* bias from ib3, opened while off so that the sink carries nothing
XMD bp bp vdd vdd sg13_lv_pmos w=20u l=8u ng=2  $ 0.25 uA, 0.1 uA per square as the tail
XSD bp refbufb ib3 vdd sg13_lv_pmos w=2u l=0.5u
XPU bp refbuf vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ turns the tail off

* tail
XMT tail bp vdd vdd sg13_lv_pmos w=560u l=8u ng=56  $ 7 uA, saturated at 0.1 V; long for output resistance, since the tail must follow ing
XTD tail refbufb vss vss sg13_hv_nmos w=0.3u l=0.45u  $ takes the off tail's leakage, 6 nA at ff 70 C, to vss rather than to out

* input pair
* The wells sit at the tail, which follows the gates, so the pair's gate
* capacitance is bootstrapped. Twice the width brings the buffer from 2.8 to
* 2.6 uVrms at typical, but the operating point with ing free then fails to
* converge at ss 0 C, so the pair keeps its size.
XM1 d1 ing tail tail sg13_hv_pmos w=1500u l=0.4u ng=150  $ short and wide: VSG near 0.53 V at ss 0 C leaves the tail 0.14 V, where it follows ing
XM2 ob out tail tail sg13_hv_pmos w=1500u l=0.4u ng=150

* cascode of M1
* Its gate on out keeps M1's drain one VSG above the signal, so M1's VSD stays
* put and its gate-drain capacitance is bootstrapped too.
XM1C m out d1 d1 sg13_lv_pmos w=640u l=0.5u ng=64  $ W/L 1280, leaves M1 0.13 V or more of VSD at every corner

* output switch
* While the buffer is off, out carries the electrode's level, which would
* otherwise reach the tail through M2 and load vref with M2's leakage. An NMOS
* here would leak with its source at vref, so the switch is a PMOS alone; it
* sits inside the loop, which closes at out.
XSP ob refbufb out ob sg13_lv_pmos w=1000u l=0.2u ng=50  $ well at ob against the body effect; 1.8 kOhm at VSG = vcm at ss 0 C, 0.1 kOhm at typical

* NMOS mirror, cascoded and degenerated
XNA sa m ra vss sg13_lv_nmos w=16u l=16u  $ moderate inversion, 0.15 V or more of VDS at every corner
XNCA m vbn sa vss sg13_hv_nmos w=80u l=4u ng=8  $ thick oxide and long for output resistance, which sets the loop gain at ff 70 C
XNB sb m rb vss sg13_lv_nmos w=16u l=16u
XNCB ob vbn sb vss sg13_hv_nmos w=80u l=4u ng=8

* mirror degeneration
* Undegenerated, the mirror carried a third of the buffer's noise power, half
* of it flicker. A larger drop than 0.1 V leaves NB too little VDS at ff 70 C
* and costs loop gain there.
XRA1 ra ra1 vss rppd w=0.5u l=13.4u  $ 4 resistor units, 0.1 V at 3.5 uA
XRA2 ra1 ra2 vss rppd w=0.5u l=13.4u
XRA3 ra2 ra3 vss rppd w=0.5u l=13.4u
XRA4 ra3 vss vss rppd w=0.5u l=13.4u
XRB1 rb rb1 vss rppd w=0.5u l=13.4u
XRB2 rb1 rb2 vss rppd w=0.5u l=13.4u
XRB3 rb2 rb3 vss rppd w=0.5u l=13.4u
XRB4 rb3 vss vss rppd w=0.5u l=13.4u
XPD m refbufb vss vss sg13_lv_nmos w=0.3u l=0.5u  $ holds the mirror off

* cascode gate
XMV vbn bp vdd vdd sg13_lv_pmos w=20u l=8u ng=2  $ 0.25 uA
XNV1 vbn vbn nv vss sg13_hv_nmos w=3u l=2u  $ the cascodes' density
XNV2 nv nv vss vss sg13_lv_nmos w=2u l=16u  $ sets the mirror's VDS near 0.2 V

* wire loads
* ing runs inside a shield driven by out.
CWing ing out 5f
CWwb wb vss 2f
CWrefbufb refbufb vss 1f
CWbp bp vss 2f
CWtail tail vss 3f
CWd1 d1 vss 2f
CWm m vss 2f
CWsa sa vss 1f
CWsb sb vss 1f
CWra ra vss 1f
CWrb rb vss 1f
CWvbn vbn vss 1f
CWnv nv vss 1f
CWob ob vss 3f
CWout out vss 5f

.ends refbuf
