# Design notes

Each failure met while designing the channel, with its cause and fix. Notes 1 to 13 belong to the first cut (all thin-oxide devices); notes 14 on belong to revision 2, which puts thick-oxide devices on every gate that touches a pseudo-resistor node.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 1 | A wide input device needed 0.52 V of VSG at 4 uA where 0.21 V was expected. | The kit's PSP model is wrong for a single finger hundreds of um wide. | Every wide device is split into fingers of 10 um or less (ng). |
| 2 | The trimmed low corner of AMP1 came out at several Hz at the fast corner. | Gate tunnelling of the lv PMOS input pair puts picoamperes into each AMP1 input node. PR1 (about 160 GOhm, 0.33 pA forward current) saturates on it. | Partly mended. The pair runs at low VSG and its gate current is returned by two minimum-length devices (XLA, XLB) whose width nulls the net current at typical. The null does not hold at slow and fast, so the trim rows stay open. |
| 3 | AMP1 noise of 15 uVrms at typical and 27 uVrms at fast in the first cut. | Shot noise of the input pair's gate current lands on C0. Cancelling the net current does not cancel the noise of its parts. | Second cut with a smaller pair (100u/1.5u, 2 uA) and VGD near zero: 10.7 uVrms at typical for AMP1 alone. The noise row stays open. |
| 4 | A PR2 chain of ten units drifted vout to vss within a second at the slow corner. | Each unit leaks about 14 fA of gate current, and AMP2's input pair puts 70 to 210 fA into the inverting input; a series chain can pass only I_F/N. The first cut held vout only by balancing two saturated chains. | PR2 is a single unit whose gate is bootstrapped to half the output swing by two 75 fF capacitors and held at vpr by anti-parallel NMOS diodes. AMP2's non-inverting input is tied to vcm directly. |
| 5 | A fixed PR2 gate shifted vout by about 150 mV under a 0.21 V peak tone. | The pseudo-resistor's exponential law rectifies the swing. | The bootstrapped gate of note 4 brings the shift to -10 mV at typical. The fast corner still shifts by -125 mV. |
| 6 | During the fast settle the replica drew 255 nA from vcm at the fast corner and vcm sagged 205 mV. | Pulling vpr to vss turns the diode-connected replica fully on from vcm. | The replica reaches vpr through an NMOS that is held off while settle is high. |
| 7 | vpr returned from vss in 11 us at the end of the fast settle. | The replica recharged vpr at full current, injecting the pseudo-resistors' gate charge at once. | The release NMOS's gate ramps at about 0.4 V/ms, so vpr takes about 1.2 ms. |
| 8 | 122 uVrms of vcm noise would have reached the output through AMP1. | The reference-side C1 returned to vcm, which is a diode stack with high flicker noise. | The reference-side C1 returns to vss; vcm reaches the AMP1 input only through PR1. |
| 9 | The supply current rose by 5.5 uA for tens of microseconds at the end of the fast settle, so the start-up time read 1 ms. | The timer's first inverter crowbars while the timing capacitor creeps through its threshold. | The timer inverters use long channels (20 um and 2 um), which keep the crowbar current under 0.1 uA. |
| 10 | The whole channel's operating point failed at the slow corner with a NaN on AMP1's mirror node. | With only 1 fS of gmin, some nodes of the cascode mirror have no usable conductance in the Newton steps. | Every simulation sets rshunt=1e15 (1 fS to ground on each node), no larger than the gmin that the specification allows. |
| 11 | Transient benches failed their operating point at 0 C and 1.08 V. | reltol=1e-4 made the operating point unreachable from the solver's start. | Transient benches set only method=gear. |
| 12 | A DC operating point could land with the fast settle still active. | The timing capacitor has no DC path but its charging current, so the timer's DC state is not unique. | The test fixture starts the solver from the settled state (nodeset on the timer node and settle). |
| 13 | The power-up transient stalled at t = 0. | An ideal 1 uA sink on ibias drove the pin below ground while the supply was still at 0 V. | The fixture's sink is proportional to the supply, 1.00 uA once it is up. |
| 14 | The whole channel's DC operating point was not found at any corner: gmin and source stepping failed and ngspice fell back to a 10 us transient, whose state it reported as the operating point. | Nodes held only by pseudo-resistors (pS) next to blocks with nA currents leave Newton's matrix too badly scaled; from a poor start the solver either diverges or lands on a non-physical solution (negative supply current). | Every small-signal bench first simulates a 3 ms power-up through the fast settle and starts its operating point from the settled levels, with each pseudo-resistor node held at its settled level through a 1e18 H inductor (open at every analysed frequency). A bench whose solver falls back to stepping fails. |
| 15 | The first revision-2 stage2 seemed to drift by 0.2 V/s after the release. | Its block decks took their operating point from the solver's 10 us transient fallback, not from a DC solution. | Block and channel transients start from a power-up with uic; operating points come from the settled levels. |
| 16 | Channel transients stopped with 'timestep too small' at the release of the fast settle, at some corners and not others. | The release event is numerically marginal with a 2 us maximum step and an ideal PWL bias sink. | The tester's sink scales with the supply (benches/sink.sp) and transients take a 1 us maximum step. |
| 17 | PR2's gate node (gpr) ended the power-up 67 mV (typical) to 197 mV (slow) above vpr. | After the release vfb still moves and kicks gpr through its 1 pF; the hold diodes at VSG = 0 conduct only about 1e-14 S at ss, 0 C, so gpr never returns. | XSG no longer ties gpr to vpr during the fast settle: a small follower of vpr (gdrv) drives it, so vpr only sees one thick-oxide gate; after the release a diode-connected PR unit from vfb, fed one unit current copied from vpr, holds gpr at vpr with about 18 pS. |
| 18 | At the slow corner stage1's input nodes ended the power-up at 0.09 V instead of vcm. | The thick-oxide PMOS reset switches have VSG = vcm = 0.405 V at ss, 0 C and conduct only subthreshold current, too little to charge 48 pF within the fast settle. | A thick-oxide NMOS of 1/0.45 um on rst in parallel with each PMOS switch; it leaks 1.3 fA off at ff, 70 C, where a minimum thin-oxide NMOS leaks 59 fA. |
| 19 | stage2's hold diodes of PR2's gate had their wells on vcm; gpr rose 213 mV above vpr at the slow corner. | The diodes' drain junctions to a well 0.33 V above them leaked into gpr. | Each hold diode sits in a well tied to its own source. |
| 20 | AMP1's noise with thin-oxide NMOS folding sinks and the pair at 2 uA per side was 5.4 uVrms. | Strong-inversion sinks add thermal and flicker noise as large as the pair's, and the pair at 2 uA alone gives about 3 uVrms. | rppd folding sinks with a replica leg that sets the folding voltage, and a 3000/0.6 um thick-oxide pair at 6.5 uA per side. |
| 21 | AMP1's closed-loop gain was 10.40 with thin-oxide NMOS cascodes. | 2.5 MOhm of output resistance left 25 dB of loop gain. | Thick-oxide NMOS cascodes of 160/16 um; 38 dB of loop gain at 1 kHz. |
| 22 | The replica of the timer's reference ib1 was 9 % high at the fast corner. | 1/4 um NMOS fingers sat at a VGS under 4 Ut, so each copy gained from its drain voltage. | 0.3/12 um fingers. |
| 23 | A plain diode ladder could not give vcm. | Its current spreads about 1000 times between the slow and fast corners, so at slow the tap is near 1 GOhm. | The 3/8 tap is buffered by a symmetrical OTA with a small thick-oxide input pair, whose gate draws no tunnelling current from the tap. |
| 24 | The trim divider passed 84 pA at code 0 at typical. | A thin-oxide NMOS at VGS = 0 conducts about 7 nA per square at ff, 70 C. | A thick-oxide NMOS 64:1 divider. |
| 25 | The release of the fast settle still stalled the transient solver after note 16. | doneb, with a few fF and a gain of thousands, fell in about 1 us inside one step. | 0.16 pF from doneb to vdd, 60 fF on release and a 12.5 nA limiter in doneb's pull-down, so both edges take about 15 us. |
| 26 | PR2's inner nodes ended the power-up 11 to 87 mV below its ends. | They relax only through the whole chain, in about a second. | The benches hold them on the straight line between the chain's ends, their zero-current level; the schematic still starts from the power-up levels. |
| 27 | Whole-channel transients from the settled levels (.ic with uic) ran for tens of minutes. | Not found. | Transient benches power the channel up in their own transient and start their stimulus after the release. |
| 28 | The first stage1 layout had three NW.e1 violations at the well ties of the input pair and of the PR units. | The NWell was drawn 0.6 um around those tie rows, and inside ThickGateOx the rule asks for 0.62 um. | The NWell is drawn 1.0 um around every tie row. |
| 29 | The same layout had 126 M2.d violations. | A Metal2 landing of 0.31 by 0.31 um between Via1 and Via2 covers 0.096 um2, under the 0.144 um2 minimum. | Every landing pad from Metal2 to Metal5 is stretched to 0.16 um2. |
| 30 | LVS refused stage1's schematic. | The estimated wire loads (CW_*) are ideal capacitors, which no layout holds. | They are removed, and the extracted netlist carries the wiring instead. |
| 31 | With the extracted stage1 in the channel, the ac bench read 847 % and 842 % of PR1's forward current as leakage into inn and inp at typical. | The reading is the hold's current, 5.3 pA, and it is rounding. Each cap_cmim unit has 55 mOhm in series, so the current balance at an input node sums terms of amperes (18 S times the node voltage) and keeps only about 1e-16 of them. The schematic with its pair split into 300 instances reads 4.8 pA, the same split with plain capacitors 1 to 4 fA, and a 0 V source between the node and the gate fingers 15 fA. The device currents into inn add up to 9 fA (1.4 %). | The leakage rows are read by their own bench (benches/leakage.sp) on the schematic of stage1, whose balance holds to a few fA; gain, corners, noise and every other row use the extracted stage1. |
| 32 | At the slow corner, 10 of 30 mismatch samples failed the operating point at trim code 64, and two of them hung for 30 min. | stage2's hn charges from one PR unit's current (0.44 pA at ss, 0 C) and is still 0.15 V below its DC level when the 3 ms power-up ends. Newton started there overshoots on the sub-threshold diode XHN and diverges, and ngspice then falls back to a transient operating point that can stall. | The operating point starts hn from 0 V and gpr from its DC level, one replica VSG below vfb. The transient fallback is turned off (optran with a step of 0), so a Newton failure ends after its 1000 iterations. |
| 33 | The channel with the extracted stage1 took six times longer to simulate (the ac bench 3 min 14 s at typical against 32 s), which would have put CI far over its 30 minutes. | Magic writes every gate stripe as its own transistor, so AMP1's pair alone became 600 PSP instances. | layout/merge_fingers.py joins the fingers of each transistor (same gate, bulk, diffusions, model and length) into one device with their summed width, fingers, areas and perimeters, and keeps every wiring capacitor; the sign-off checks the merged netlist against the schematic. The ac bench takes 36 s. |
| 34 | The 2 s THD deck stopped with 'timestep too small' at ibias, 0.916 ms into the power-up, at fast, 0 C with a 5 us maximum step. | The release of the fast settle is still marginal for the transient solver at large steps (notes 16 and 25). 4 us passed at every case, and 10 us moved the 12 ms THD by 10 %. | The 2 s deck steps at 4 us, which changes the 12 ms THD by under 1 % against 0.5 us once vout's ramp is fitted out. |
| 35 | vout's drift depends on the maximum step: 162 against 294 mV/s over the 12 ms THD run at slow, 0 C (4 and 0.5 us), and 16.6 against 12.6 mV over the first 100 ms of the tone at slow, 70 C. | Not found. | Open. The shifts after 2 s in the datasheet are stated as uncertain by about a third. |
| 36 | At 70 C vout is still rising by about 30 mV/s after 2 s of the tone, and at slow, 70 C THD grows with it from 0.070 % at 12 ms to 0.233 % at 2 s. | Not established. PR2's corner at slow, 70 C is 0.0012 Hz, 638 times below PR1's where the design intends 24, so whatever moves vout's level settles over minutes. | Open. |
| 37 | Three of 30 mismatch power-ups of the offset bench and one of the drift bench at fast stopped with 'timestep too small' about 8 us into the supply ramp, at both the 1 us and the 0.5 us step. | The tester's ideal 1 uA sink pulled ibias below ground while the bias was not yet up. | The sink loses its current as ibias falls to vss (tanh of v(ibias)/25 mV, 1.000 at the working level), and a power-up that stalls twice gets a third try at 0.25 us. The four cases then run. |
| 38 | The model's stage2 block run at slow, 0 C went on for over five minutes, and source stepping failed once PR2's chain nodes were given nodesets. | PR2's gate hold (XHS, XHN, XHM, XHD) works at a fraction of a pA there, and the solver cannot find its levels from scratch. | The model deck holds gpr at its design level (vpr, one replica VSG below vfb at DC) through a 1e18 H inductor, as it holds PR2 and the input filter. The hold's own offset is then not part of the model's PR2 corner. The deck takes about a minute at slow. |
| 39 | At slow the model read the channel's corner at code 208 7.7 % above the transistors, while it agreed within 2 % at codes 52 and 104. | The model summed the single bits' replica currents. At high codes vpr nears vss and the divider's output device leaves saturation, so the DAC compresses and the sum overstates the current. | The references deck also reads codes 160, 192, 224 and 255, and the model scales the bits' sum by the compression those show. At code 208 the model then agrees within 0.3 %. |
| 40 | The model's upper corner reads 6 to 7 % above the transistors' at every corner (11.97 against 11.23 kHz at typical), while its gain agrees within 0.03 dB. | stage1 is characterised with C2in into an AC ground, and the stages are multiplied. In the channel at 12 kHz AMP2's inverting input carries 66 % of out1's swing, and out1 over vin has drooped 0.37 dB at 12 kHz against the model's 0.07 dB. | Open. The interaction between the stages is not modelled; only the low corner is held to the transistors by a row. |
| 41 | The model puts PR2's corner at 24 times below PR1's at every corner, where the ac bench reads 32.8, 30.6 and 331 (typical, slow, fast, code 96). | The model gives PR2's units the replica's VSG. In the channel PR2's gate comes from the hold, whose unit current and mirror set a VSG that differs from the replica's by a few mV, and by more at fast, 70 C. | Open, because the effect on the channel's corner is under 0.2 % at a ratio of 24 or more. The row pr2_corner_below_pr1 holds the transistors to 20. |

Notes 42 on belong to revision 3: every pseudo-resistor node's DC point, supply-good with the settle pin, and recovery from artefacts.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 42 | Solved with every hold removed, the operating point put vout at 1.157 V at fast (0.606 V held), and PR1's corner over PR2's read 331 there. | PR2 was 192 short units whose 191 inner nodes each carry two p+ junctions to the vcm well, about 45 fS at ff, 70 C against 35 pS of channel per unit. The chain was a lossy line: it passed 2.7 fS from end to end (a standalone chain at the fast op), while each end sat about 1 pS from vcm, so AMP2 had almost no DC feedback at 70 C. | PR2 is four 0.3/54 um units with three inner nodes. A hold diode of 40 such units in parallel, fed one replica unit's current, sets their gate, so the chain conducts like 160 replica units whatever the long and short units' threshold difference. The free point now lies 1 to 6 mV from the held one (freedc bench). |
| 43 | The free operating point diverged as soon as AMP2's non-inverting input was left free. | Ten cap_cmim units had their PLUS pin, with its 55 mOhm series resistor, on inp, so the node's current balance summed terms of amperes. | The minus plates of the input filter's and gpr's capacitors sit on the pseudo-resistor node. |
| 44 | PR2's corner ratio read 20.6 at fast with 0.3/36 um units and a 4:1 NMOS mirror in the hold. | The hold diode and the mirror diode ran at 1.4 to 1.9 Ut and carried only 76 to 85 % of their forward current. | A 1:1 mirror, 40 diode fingers and 54 um units. |
| 45 | THD rose to 0.64 % at typical once the midpoint follower sensed inn directly. | Its tail swings with vfb and coupled through the sensing gate into inn. | An inn follower (inns) sits in front of the midpoint follower. |
| 46 | The free operating point failed at slow with 72 um units. | The fall of gpr during the fast settle kicked the few fF of each inner node by about 70 mV, and the nodes relax over ms. | 0.1 pF from each inner node to vcm keeps the kick to a few mV and carries the nodes up with vcm at power-up. |
| 47 | vfb ended the power-up 2 mV below inn. | The charge of the inp reset switch at the release reaches vout amplified 14.6 times. | A thick-oxide PMOS partner on rstb (XSFP) in the vcm well takes the charge back. |
| 48 | A PMOS reset across PR2 in the vcm well could not stand in for the NMOS (XSR), whose drain junction puts 0.49 fA into inn at fast. | At 2/0.45 um it could not equalise inn within the settle at ss, 0 C (vout 164 mV off); at 30/0.45 um its release charge left vout 11 mV off at slow and it leaked 3.6 fA into inn at fast. A PMOS partner with its well at vdd drew 7.6 fA. | XSR stays a minimum hv NMOS. Its 0.49 fA is 6.7 % of the chain's capacity n Ut/R2 at fast, with n = 1.66 taken from PR2's hold diode. |
| 49 | With a 5 ms supply ramp the fast settle ended at vdd = 0.8 V, and the channel stayed off its operating point for seconds. | The timer compared its capacitor with vcm, which ramps with the supply. | Supply-good compares vdd/8 from the top ladder diode with n Ut ln 19 from a 19:1 mirror (0.73 to 0.93 V over process, temperature and passives) and holds the timing capacitor discharged until then; the timer runs 3.45 to 4.48 ms after it, so 10 ms ramps end before the release. |
| 50 | Supply-good fired at 0.44 V during a 1 ms ramp. | A 20:1 ratio in the comparator's pair put about 3 pF of gate on the 1 GOhm ladder tap, which lagged the ramp. | The ratio moved into the PMOS load, so the tap carries one 64 um2 gate. |
| 51 | Supply-good then fired 70 mV late on a 1 ms ramp. | The comparator output slewed slowly, held by a capacitor to vdd and a large mirror drain at a 12.5 nA tail. | The capacitor is removed, the tail is 25 nA, with smaller mirror units and a wider gain device. |
| 52 | The supply-good level spread about 20 mV sigma over mismatch at slow, 70 C. | 1/1 um mirror units. | 2/2 um mirror units and 64 um2 pair devices (about 14 mV sigma). 128 um2 pair devices gave about 10 mV but lagged a 10 ms ramp by 80 mV at slow. |
| 53 | A supply-good level from ibias and rppd had no trip point in the benches. | The tester's sink scales with the supply during a ramp, so such a level tracks the fraction of vdd it is compared with; it would also spread about 10 % with the passives. | The PTAT level of note 49. |
| 54 | The bias block's operating point alone, solved from scratch, no longer converges at fast, fast_cold and fast_low. | Not found. | None needed by the benches, which start every operating point from settled levels; from those it converges at fast. |
| 55 | Every bench's power-up ended before the release once the timer ran for about 4.4 ms. | The power-up was simulated for 3 ms. | The power-up runs 5.5 ms and the transient benches start their tones at 5.5 ms. |
| 56 | A make vout-hold run from the settled levels with .ic and uic stopped at its first time point on ibias. | The settled levels of every node, taken 10 us before the end of the power-up, are not a consistent state for the solver at t = 0. | Only the pseudo-resistor nodes start from .ic, and every other node from the DC point those levels give. |
| 57 | With a 1 ms maximum step, make vout-hold at ss, 70 C, 1.08 V showed AMP1's inputs rising 24 mV over 4 s, then a 3 mV step of out1 and vout 36 mV off its operating point. | The step, not the circuit: with a 0.1 ms maximum step over the first 6 s the inputs stay put and vout stays within 5.7 mV, and the free operating point puts AMP1's inputs within 0.3 mV of vcm. | make vout-hold steps at 0.1 ms. |
| 58 | The model bench's references deck found no operating point, or one with the replica cut off, at some codes and corners once supply-good was added. | From scratch the solver finds the working state of the supply-good and timer loops at some codes only; ngspice's transient operating point then lands in the power-on state. | The deck holds those loops' nodes in their working state through 1e18 H inductors and fails on any transient operating point; the channel's free operating point (freedc) shows that the state exists. |
| 59 | The model's trimmed low corner reads 4.6 to 5.8 % above the transistors' at the model's code (typical, slow, fast), against 0.1 to 2 % in revision 2. | Not established. The model has no part for PR2's inner-node capacitors (0.1 pF to vcm each), which moved the untrimmed corner at typical from 0.960 to 0.917 Hz. | Open; the row model_error (10 % or less) holds. |

Notes 60 on belong to revision 3's noise and modes: AMP1's bias overhead, AMP2's noise, the gain and band modes and the reference buffer.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 60 | With AMP1's cascode-gate leg cut to 0.5 uA, the cascodes carried 0.953 to 0.962 uA instead of 1.00 uA. | The chain of 15 rppd units, each 4 times the 13.4 um sink unit, came out short of 15 sink resistances because every rppd unit's heads add a fixed resistance; the difference came out of the cascode branch. | 54.4 um chain units, fitted from two operating points, bring the cascodes back to 1.00 uA at every corner. |
| 61 | With AMP1's reference diode at 0.25 uA and the 80/8 um tail units kept, the bias start-up at slow rose from 37 to 70 us on the schematic. | ib1 had to charge 13 large tail gates at a quarter of the current. | Tail units, reference diode and cascode-gate source at L = 4 um with the same W/L (40/4 um tail units): 42 us on the schematic and 44 us extracted at slow, with stage1's noise unchanged. |
| 62 | With the reference buffer on, its loop gain left a gain error of about 0.24 % from vref to the reference-side C0. | The lv NMOS mirror under the pair was too weak in output resistance, and its flicker reached 4.4 uV per device. | A 16/16 um mirror under thick-oxide cascodes, biased by a stacked-diode cascode gate. |
| 63 | The buffer's gain read 1.0028 at fast. | The bypass switch's thin-oxide NMOS, off, leaked about 10 nA and acted as a transconductance from vref into out. | The bypass NMOS is thick oxide. |
| 64 | At slow the buffer's tail did not follow ing, and the gain error reached 1.3 %. | The tail had only 0.11 V across it. | The pair is shortened to L = 0.4 um (0.14 V for the tail) and the input capacitor raised from 10 to 20 pF. |
| 65 | Solved from scratch, the buffer latched with out at 0.84 V. | M1's cascode has its gate on out, which bootstraps M1's gate-drain capacitance but gives a second state. Gating the cascode from vcm removed the latch but left a 1.3 % divider error. | The cascode keeps its gate on out. Every bench in the buffer mode starts from its own power-up in that mode (python3 -m powerup --mode refbuf_pin=1), which never reaches the latched state. |
| 66 | The buffer mode's operating point did not solve from the default mode's settled levels. | Newton alone is fragile across the mode change. | Each mode gets its own power-up with its pins applied, in its own folder. |
| 67 | CMRR with the buffer read 20 to 46 dB at fast. | 63 channels' reference inputs loaded vref with 166 nS each: M2's leakage from the off tail and lv devices at VGS = 0 with their source on vref. | A pull-down on the off tail, a PMOS-only output switch with its well at its source, and smaller bypass devices. The cmrr bench applies the reference input's conductance as well as its capacitance. |
| 68 | The gain change under the common-mode tone read too small. | A linear detrend over one cycle removed part of the tone. | A joint fit of offset, slope and tone. |
| 69 | The first cut of AMP2 in degenerated slices left the channel at 3.22 uVrms. | Each tail's voltage noise reached AMP2's non-inverting input through the pair's gate-source capacitance, because inp carried only 1 pF, and the input filter's PR units added their own noise there. | 3 pF on inp, 450 nA in the default mode's tail from the same 25 nA units, and a switched 2.4 pF load on vout (cl) that brings the upper corner back. |
| 70 | THD at 70 C read 1.37 % in the 139 V/V mode with the first degeneration. | The degeneration lifted the folding nodes to 0.36 V and the output's negative peak ran into them. | 0.12 V of degeneration and a stronger cascode-bias diode put the folding nodes near 0.26 V. |
| 71 | A thick-oxide NMOS gain switch could not be both low in resistance at ss, 0 C and low in leakage at ff, 70 C (about 4.2 MOhm um against 1 to 2 fA/um). | The gain units' plate (gp1) floats in the default mode, and its junction leakage flows into AMP2's inverting input through the units. | A thick-oxide PMOS switch whose well (gw) sits at vcm with gain low, so every junction on gp1 is at zero bias. With gain high the well is pulled down through an 8 nA limit, which gives 13 kOhm per 100 um at ss, 0 C. |
| 72 | With 0.1 pF gain units vout moved by 25 mV after the power-up, and PR1's corner over PR2's read 4 to 6. | The 55 mOhm series resistors of 440 PLUS pins on the floating plate summed terms of amperes in its current balance; ideal capacitors did not show it. | 27 units of 1 pF. |
| 73 | The upper corner in the 1100 mode read 7.9 kHz at fast with 53 pF on out1. | AMP1's closed loop fell to about 11.5 kHz. | C2fb falls to 0.3 pF with gain high (two of its five units move to gp2, which a thick-oxide PMOS in the vcm well opens), so AMP1 drives 33 pF. PR2 then sits about 14 times below PR1 in that mode, and the trimmed corner holds. |
| 74 | An operating point solved in another mode from the default mode's settled levels returned NaN, even after an alter to the same pin level. | Newton does not cross the mode change from those levels. | Every bench in a mode powers up in that mode (python3 -m powerup --mode NAME:gain_pin=1,band_pin=0), and so do the trim's and the model's readings in each mode. |
| 75 | Slices that were off left floating drains for the solver, and a thin-oxide NMOS sink at VGS = 0 leaked about 2 nA per finger at fast. | Switching only the gates. | Each tail unit group has a pass gate and a pull-up, each sink a series NMOS switch. |
| 76 | AMP2's tail kept 86 mV at ss, 0 C in the 1100 mode. | The pair's VSG rises with the tail current of the gain slices. | A 400/0.5 um pair: 109 mV. |
| 77 | The upper corner with gain and band high read 3.2 kHz at fast. | The thin-oxide NMOS switch of the 2.4 pF load conducted about 50 nS when off at ff, 70 C, so the load stayed on below 4 kHz. | A thick-oxide NMOS switch: 4.57 kHz. THD in the 1100 mode at typical, 70 C fell from 1.44 to 0.92 % with it. |
| 78 | The model's stage2 run found no operating point with the gain slices on, and met a singular matrix on the long degeneration resistors in every mode. | The deck starts from a few nodesets, and the gain units' plates float where the channel's benches hold them. | In each mode the stage2 run starts from the channel's settled levels in that mode and holds the plates there; a singular matrix that dynamic gmin stepping resolves is accepted, a failed stepping or a transient operating point is not. |
| 79 | The reference buffer added 3.38 uVrms at typical against its 1.5 uVrms budget. | Its pair (1.96 and 1.87 uVrms, thermal and flicker about equal) and its NMOS mirror (1.39 and 1.38). The pair's thermal noise alone is 1.81 uVrms at 7 uA, because the thick-oxide PMOS runs at a slope factor near 1.6, not 1.3. | Each mirror side gets 4 rppd units (about 0.1 V) in its source, the mirror's cascodes 80/4 um, and the input capacitor 40 pF, which halves the tail's noise coupled onto ing through the pair's gate capacitance: 2.82 uVrms. Still open (signoff/pending). |
| 80 | A 14 uA tail gave 2.13 uVrms, and a 3000/0.4 um pair 2.63 uVrms. | More current and area lower the pair's noise. | Neither is kept: the 14 uA tail raises NEF in that mode from 8.92 to 9.29, and with the 3000 um pair the free operating point at slow did not converge. |
| 81 | A filter on the buffer's tail gate, a cascode on M2 and a narrower M1 cascode each made the buffer worse. | The filter's thick-oxide resistor added 2.4 uVrms and its gate leakage moved the bias by 11 mV; the M2 cascode opened the loop at ss; the narrow M1 cascode left M1 0.056 V at ff. | Dropped; M1's cascode is 640/0.5 um. |
| 82 | THD in the 1100 mode read 1.23 % at ff, 70 C, 1.08 V. | The negative peak left AMP2's NMOS cascode 75 mV, and the PMOS loads sat 0.27 V below vdd, so vout could not simply move up. The loop gain at 1 kHz is set by the bandwidth in that mode (about 20 dB), so more output resistance buys little. | A 1.5/12 um PMOS cascode bias diode (the loads sit 0.14 V below vdd at ff, 70 C), and 100 nA more in the vout follower with gain high, through its own degenerated sink, which lifts vout by about 63 mV in the gain modes only: 0.54 %. |
