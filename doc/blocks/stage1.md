# stage1 (AMP1) run record

stage1 holds AMP1, its input capacitors C0, its feedback capacitors C1, the PR1 units and the reset switches, for both the vin and the vref side. Every figure from the Design section to the Offset section is from the schematic in circuits/stage1.sp, simulated alone with ideal sources around it (block decks in benches/blocks/, run with `python3 -m blocksim`), on 2026-12-22. The reset switches were revised on 2026-12-23, and the figures of the reset, the leakage and the power-up sections are from that date. Those runs still had estimated wire loads in the netlist. The Layout section describes the drawn block, and its figures come from the netlist extracted from that layout.

## Design

AMP1 is a folded cascode with a thick-oxide PMOS input pair. The pair runs at 6.5 uA per side in weak inversion, which sets the thermal noise floor. The folding nodes sink into polysilicon resistors instead of NMOS current sources, because the 0.21 to 0.22 V that the folding node can spare is too little for a quiet NMOS sink. A resistor carries 4kT/R of current noise and no flicker. A replica leg fixes the folding-node voltage, so each sink current is a resistor ratio times a PMOS unit current. Thick-oxide NMOS cascodes (160/16 um) feed a source-degenerated PMOS mirror. The mirror has no cascode. Its degeneration gives enough output resistance for 35 to 39 dB of loop gain at 1 kHz, and it keeps the mirror's flicker out of the output.

| group | devices | size | current (typical) | reason |
|---|---|---|---|---|
| bias diode | XMB | lv PMOS 80/8 um, ng=8 | 1.00 uA (ib1) | unit of every PMOS source. W/L 10 lets the tail saturate near 0.1 V, and the large area reduces flicker |
| tail | XMT1..XMT13 | 13 units | 13 uA | 6.5 uA per side brings the pair's thermal noise under budget |
| input pair | XM1 (inp), XM2 (inn) | hv PMOS 3000/0.6 um, ng=300 | 6.5 uA each | no gate current. W/L 5000 keeps VSG at 0.56 V at ss, 0 C, so the tail keeps 113 mV |
| folding sinks | XRSA1..4, XRSB1..4 | 4 rppd units of 0.5/13.4 um per side | 7.5 uA each | less current noise than an NMOS sink at the same drop, no flicker |
| NMOS cascodes | XMCA, XMCB | hv NMOS 160/16 um, ng=16 | 1.0 uA | output resistance (the lv NMOS gave 2.5 MOhm and 25 dB of loop gain), weak inversion, area for flicker |
| cascode gate | XMV1, XMV2, XMV0, XRV1..15 | 2 PMOS units, hv NMOS diode 320/16 um, 15 rppd units | 2.0 uA | puts the folding nodes at 15 units times 2 uA, so each sink carries 15/4 x 2 uA |
| PMOS mirror | XMPA, XMPB, XRPA1..5, XRPB1..5 | lv PMOS 64/8 um, ng=8, own well at its source, 5 rppd units of 0.5/80 um | 1.0 uA | degeneration of 0.21 V at 1 uA |
| C0 | XC0N1..44, XC0P1..44 | cap_cmim 25.8 x 25.8 um (1.0 pF) | | one unit size for the whole array |
| C1 | XC1N1..4 (inn to fb1), XC1P1..4 (inp to vss) | same unit | | gain 11 |
| PR1 | XPRN (inn to fb1), XPRP (inp to vcm) | hv PMOS 0.3/1.5 um, gate vpr, well vcm | | the replica's unit |
| reset switches | XRN, XRNN (inn to fb1), XRP, XRPN (inp to vcm) | hv PMOS 30/0.45 um, ng=3, gate rstb, well vcm, in parallel with hv NMOS 1/0.45 um, gate rst | | the PMOS has no junction bias when off, the NMOS lifts the input nodes from vss at power-up |

The folded cascode's cascode branch current is the difference between the sink current (15/4 of the replica leg) and the pair's half of the tail. It is 1.0 uA at every corner checked (0.99 to 1.01 uA). Since the sinks are resistors (28 kOhm per side against the cascode's 47 kOhm), about 60 % of the pair's signal current flows into them rather than into the cascodes. The cascode branch current of 1 uA was chosen for the closed-loop bandwidth at 70 C, at some cost in mirror and cascode noise.

Each reset switch is a complementary pair. The PMOS sits in the well of the PR units (at vcm) and is driven by rstb. With its gate at vdd it is off with no gate current, and its junctions sit at the few millivolts between the input node and vcm. With rstb at vss it conducts only in weak inversion, because its VSG is vcm. At ss, 0 C that is about 1 nA, which cannot lift the 48 pF input node from vss to vcm within the fast settle. The NMOS, driven by rst, does that part. Its VGS is vdd minus the node voltage, so it is strong while the node sits far below vcm and fades to a few MOhm near it. Thick oxide is used for the NMOS because a minimum lv NMOS draws 59 fA from the node at ff, 70 C (8 % of PR1's forward current), against 1.3 fA for the hv device. Its drain junction to the substrate is reverse biased by vcm, which is the only junction leakage the pair adds.

The degeneration resistors of the PMOS mirror keep their body on vss. The kit's warning that V(i1,c) exceeds vmax appears only in runs whose transient fails at the fast-settle release, for either body connection, and never in a converged run, so it comes from the failing Newton iterations and not from the bias.

### Ports and internal nodes

| name | use |
|---|---|
| vdd, vss | supply, vss is the substrate |
| vin, vref | electrode and reference, through C0 |
| vcm | 3/8 of vdd, the PR units' well and the vref-side PR1 return |
| vpr | gate of the PR1 units |
| ib1 | drain of XMB. The bias block sinks 1.00 uA from it |
| rst | gate of the reset NMOS devices, high during the fast settle |
| rstb | gate of the reset PMOS devices, low during the fast settle |
| out1 | AMP1's output |
| fb1 | top of the feedback network (C1, PR1, reset switch). The channel ties it to out1 |
| inn, inp | AMP1's inputs (vin side, vref side) |
| tail, fold_a, fold_b, mirror, vcn, rep, src_a, src_b | internal bias and signal nodes, named in the nodesets of the decks |

## Testbenches

Every deck drives vcm from 3/8 of vdd and ib1 with an ideal 1 uA sink, and puts 6.3 pF from out1 to an AC ground at vcm (AMP2's C2in into its virtual ground). vpr comes from a diode-connected PR unit fed with 25 pS times Ut (0.59 pA at 0 C, 0.74 pA at 70 C), which is the unit's forward current at the trimmed 1 Hz point. At 50 pA per unit the replica would set vpr 87 mV below vss at ss, 0 C and PR1 to about 80 Hz, so that value was not used.

| deck | prints |
|---|---|
| stage1_op.sp | current, VGS, VDS, VDSAT, VDS - VDSAT and gm/ID of each active device, tail headroom, sink current, supply current, input-node capacitance, out1 - vcm |
| stage1_ac.sp | phase margin, loop unity-gain frequency and loop gain at 10 Hz and 1 kHz from a Tian probe between out1 and fb1, at out1 = vcm and 25 mV either side; closed-loop gain at 1 kHz and its -3 dB frequency |
| stage1_noise.sp | input-referred noise from 100 Hz to 12 kHz with 1 kOhm in series with vin and vref, and every device's share |
| stage1_leak.sp | the DC drop across each PR1 unit and the share it implies, and the leakage share from the modelled currents of every device terminal on inn and inp |
| stage1_reset.sp | on-resistance of each reset pair and its time constant with C1 and with the whole 48 pF input node |
| stage1_powerup.sp | the channel through its power-up from a 10 us supply ramp: the gap of inn to out1 and of inp to vcm before the release (0.2, 0.5 and 1 ms) and at 3 ms, and the step of out1 across the release |
| stage1_release.sp | transient from the reset state: rst and rstb swap in 100 us at 1 ms, and the step of out1, inn and inp from 0.9 ms to 3 ms |

You can run any deck with, for example, `python3 -m blocksim benches/blocks/stage1_ac.sp --corner slow_hot`, and add `--temp 70` for the typical process at 70 C.

## Results

Each figure is from the deck named in its row, at the corner of its column.

| figure | deck | typical | slow | fast | slow_hot | fast_cold | fast_low | target |
|---|---|---|---|---|---|---|---|---|
| input noise, 100 Hz to 12 kHz (uVrms) | noise | 2.50 | 2.25 | 3.01 | 2.88 | 2.30 | 2.99 | 2.6 typical, 7 every corner |
| phase margin (deg) | ac | 84.2 | 83.7 | 85.1 | 85.3 | 83.6 | 85.2 | 60 or more |
| loop unity-gain frequency (kHz) | ac | 83.9 | 95.1 | 67.8 | 69.0 | 93.5 | 68.0 | |
| closed-loop gain at 1 kHz | ac | 10.96 | 10.95 | 10.97 | 10.90 | 10.96 | 10.95 | 11 |
| closed-loop bandwidth (kHz) | ac | 95.3 | 109.4 | 75.4 | 77.5 | 107.7 | 75.8 | 60 or more |
| loop gain at 1 kHz, out1 = vcm (dB) | ac | 38.2 | 39.0 | 36.5 | 35.5 | 39.0 | 36.2 | |
| same, out1 = vcm + 25 mV (dB) | ac | 38.3 | 39.2 | 36.5 | 36.3 | 39.0 | 36.4 | |
| same, out1 = vcm - 25 mV (dB) | ac | 38.1 | 38.3 | 36.4 | 31.8 | 38.8 | 35.8 | |
| supply current including ib1 (uA) | op | 17.97 | 17.73 | 18.06 | 17.91 | 17.92 | 17.99 | about 18 |
| capacitance on inn (pF) | op | 2.65 | 2.57 | 2.77 | 2.66 | 2.66 | 2.77 | 4.4 or less |
| tail VSD (V) | op | 0.289 | 0.113 | 0.496 | 0.237 | 0.224 | 0.346 | 0.1 or more |
| out1 - vcm (mV) | op | -0.5 | -0.1 | 0.7 | -0.4 | -0.6 | -0.5 | |
| reset pair on-resistance near vcm (MOhm) | reset | | 2.50 | | | | | |
| reset time constant on C1 (us) | reset | | 10.0 | | | | | well under 1 ms |
| same, on the 48 pF input node (us) | reset | | 120 | | | | | well under 1 ms |

The capacitance on inn is the gate capacitance of XM2 plus the drain capacitance of XPRN and XRN and 20 fF of wiring. Its effect on the noise gain (C0 + C1 + Cin)/C0 is 1.15.

### Noise shares at typical

The shares are in uVrms at the input and add in quadrature (stage1_noise.sp, typical).

| source | uVrms |
|---|---|
| input pair | 1.96 |
| folding sink resistors | 0.92 |
| NMOS cascodes | 0.79 |
| PMOS mirror and its resistors | 0.70 |
| 1 kOhm source resistors | 0.61 |
| PR1 units | 0.33 |
| bias legs, tail and replica | 0.05 |
| reset switches | under 0.01 |
| total | 2.50 |

### Operating point at ss, 0 C, 1.08 V

vcm is 0.405 V and vpr 0.079 V (stage1_op.sp, slow). Currents are in uA and voltages in V, as magnitudes.

| device | ID | VGS | VDS | VDSAT | VDS - VDSAT | gm/ID (1/V) | region |
|---|---|---|---|---|---|---|---|
| XMB | 1.00 | 0.413 | 0.413 | 0.104 | 0.309 | 25.1 | diode |
| XMT (unit) | 0.98 | 0.413 | 0.113 | 0.104 | 0.010 | 24.9 | saturation, at the edge |
| XM1, XM2 | 6.37 | 0.562 | 0.742 | 0.092 | 0.650 | 27.9 | weak inversion, saturation |
| XMCA | 1.01 | 0.693 | 0.208 | 0.105 | 0.103 | 22.3 | weak inversion, saturation |
| XMCB | 1.01 | 0.693 | 0.181 | 0.105 | 0.075 | 22.3 | weak inversion, saturation |
| XMPA | 1.01 | 0.422 | 0.422 | 0.106 | 0.316 | 23.8 | diode |
| XMPB | 1.01 | 0.422 | 0.450 | 0.106 | 0.344 | 23.8 | saturation |
| XMV1, XMV2 | 0.99 | 0.413 | 0.163 | 0.104 | 0.059 | 25.0 | saturation |
| XMV0 | 1.98 | 0.692 | 0.692 | 0.105 | 0.587 | 22.5 | diode |

| node | V |
|---|---|
| tail | 0.967 |
| fold_a, fold_b | 0.224 |
| mirror | 0.433 |
| out1 | 0.405 |
| vcn | 0.917 |
| src_a, src_b | 0.855 |
| ib1 | 0.667 |

The tail sources keep 113 mV (10 mV above VDSAT, each unit 2 % below its 1 uA), the folding sink resistors 224 mV and the mirror resistors 226 mV. XMCB is the tightest device on the output side. It keeps 75 mV above VDSAT at out1 = vcm at ss, 0 C and 48 mV at ss, 70 C, which is why the loop gain falls by 3.7 dB at out1 = vcm - 25 mV at slow_hot.

### Leakage into the input nodes at 70 C

stage1_leak.sp at 70 C gives these shares of PR1's forward current (0.74 pA at 70 C, every process), with the reset NMOS devices included.

| corner | drop share, inn / inp (%) | share from device currents, inn / inp (%) | device currents, inn / inp (fA) |
|---|---|---|---|
| typical at 70 C | 3.6 / 1.2 | 0.32 / 0.16 | |
| slow_hot | 3.1 / 1.8 | 0.22 / 0.14 | |
| fast | 1.0 / 1.3 | 0.28 / 0.17 | 2.1 / 1.3 |

The device currents (the junctions of the switches and the PR unit, and the pair's gate current, which the hv model does not have) are the physical leakage. The drop is only as good as the solver's voltage tolerance, so it is an upper bound.

### Power-up and reset release

stage1_powerup.sp simulates the whole channel from a 10 us supply ramp, with the bias block's own rst and rstb. The gaps are inn minus out1 and inp minus vcm, in mV. Every run used a maximum time step of 0.5 us (see the known weaknesses).

| figure | typical | slow | fast | slow_hot | fast_cold | fast_low |
|---|---|---|---|---|---|---|
| gap of inp at 0.2 ms | 0.00002 | -9.86 | -0.00001 | -0.19 | 0.00002 | -0.00003 |
| gap of inp at 0.5 ms | 0.00003 | -1.07 | -0.00001 | 0.0002 | 0.00003 | -0.00001 |
| gap of inn at 1 ms | 0.00003 | -0.032 | -0.000003 | 0.0002 | 0.039 | 0.044 |
| gap of inp at 1 ms | 0.00003 | -0.032 | -0.000002 | 0.0003 | 0.048 | 0.043 |
| gap of inn at 3 ms | 0.117 | -0.191 | 0.156 | 0.117 | 0.133 | 0.101 |
| gap of inp at 3 ms | 0.163 | 0.148 | 0.169 | 0.139 | 0.164 | 0.151 |
| step of out1, 1 ms to 3 ms | 0.038 | 0.331 | 0.016 | 0.017 | -0.011 | 0.002 |

Both input nodes are within 0.05 mV of their reset level before the release at every corner. The gap at 3 ms is the charge that the switches leave on the nodes at the release. It is common to both sides, so out1 moves by under 0.4 mV. Before the NMOS devices were added, the input nodes at slow were still 0.32 V below vcm at 3 ms.

### Offset

A 30-sample mismatch run (stage1_op.sp, typical, seeds 1 to 30) gives out1 - vcm with a mean of 0.36 mV and a sigma of 1.47 mV (from -2.85 to 3.34 mV). At DC, AMP1 follows vcm with unity gain through PR1, so this is also its input-referred offset. C2in blocks it from AMP2. A run on the previous sizing with every rppd unit twice as wide gave 1.54 mV, so the resistors do not dominate it. The noise was not run with mismatch.

## Layout

You build the layout with `make layout`, which runs layout/stage1.py in KLayout and writes build/stage1.gds. Every device is a PCell of the kit's SG13_dev library, placed and wired by the script. `make picture` redraws doc/stage1_layout.png from the GDS.

![stage1 layout](../stage1_layout.png)

### Floorplan

The block is 453.1 by 603.5 um (0.273 mm2, the figure stage1.area_um2 of the sign-off run). The capacitor array takes the top 310 um. Below it, from top to bottom, lie the PR1 units with the reset switches, the input pair, the 16 PMOS units of the bias diode, the tail and the cascode-gate sources, the PMOS mirror, the rppd chains and four rows of NMOS cascodes.

Each device row has its taps along its lower edge and a channel of Metal4 lines above its gates, one line for each net of the row. Metal3 stubs rise from the devices to their lines: drains are joined on Metal2 across the fingers, sources on Metal1 below them, gates on a poly bar above them. The lines end on vertical Metal5 trunks at the left edge, one for each net shared between rows. inn and inp run down from the array on Metal5 trunks of their own, near the array's left and right edges, and vref has its trunk at the right edge.

| well | net | devices |
|---|---|---|
| input pair | tail | XM1, XM2 and their dummies |
| PR1 and reset PMOS | vcm | XPRN, XPRP, XRN, XRP |
| mirror, vin side | src_a | XMPA |
| mirror, vref side | src_b | XMPB |
| PMOS units | vdd | XMB, XMT1..XMT13, XMV1, XMV2 |

The NMOS devices and the rppd units sit in the substrate, which is vss. Only vss taps the substrate.

The ports vdd, vss, vin, ib1, out1 and fb1 are labelled on their trunks, vref on its trunk at the right edge, and vcm, vpr, rst and rstb on their Metal4 lines in the channel of the switch row. The internal nets inn, inp, tail, fold_a, fold_b, vcn, rep, mirror, src_a and src_b are labelled too, so the extracted netlist keeps the schematic's names and the benches' holds and nodesets on xs1.inn and xs1.inp find their nodes.

### Matched structures

The input pair is drawn in two rows of quarters, each quarter a 750/0.6 um PCell of 75 fingers. The rows read DABBAD and DBAABD, where A is a quarter of XM1, B a quarter of XM2 and D a dummy of 20/0.6 um (two fingers) with gate, source and drain on tail. Each device therefore has its halves on the diagonals of a common-centroid quad.

The NMOS cascodes are quarters of 40/16 um (four fingers) in rows ABVV, VVBA, ABVV and VVBA, where A is a quarter of XMCA, B a quarter of XMCB and V an eighth of the diode XMV0.

The capacitor array holds the 96 units of both sides, 12 columns by 8 rows, inside a ring of 44 dummy units whose two plates are tied to vss. The rows read N P P N N P P N from the top, where an N row holds inn units (C0 from vin, C1 from fb1) and a P row inp units (C0 from vref, C1 from vss). The C1 units of each side sit in the two middle columns of the middle rows, so every group has its centroid at the centre of the array. Top plates are joined on TopMetal1 along each row to a bus at the array's edge. Each bottom plate drops through a Metal5 tab onto a Metal4 track in the gap below its row, and the tracks end on the trunks of vin, fb1 and vss at the left and of vref at the right.

### Sign-off of the layout

`make extract` runs Magic's extraction through `signoff extract` and then layout/merge_fingers.py, which joins the fingers of each transistor into one device with ng fingers and the summed junction areas and perimeters. Magic writes every gate stripe as its own device, 826 in all, and the channel with 600 separate fingers of AMP1's pair took six times longer to simulate (3 min 14 s against 36 s for the ac bench at typical). The 17 merged devices carry the same widths, lengths and areas, and every wiring capacitor of Magic's netlist is kept. Both configurations name the merged netlist as stage1's extracted view, and the sign-off checks it against the schematic.

The run `signoff run -j 2 signoff/stage1.toml` on the committed layout gives the results below and ends in SIGNOFF PASS in 50 s of wall time on two cores.

| check | result |
|---|---|
| DRC, the kit's KLayout decks | no violation |
| LVS against circuits/stage1.sp | match, every size within 1 % after parallel devices and series resistors are merged |
| extracted netlist used by the benches | the merged netlist, checked against the schematic |
| wiring capacitance, extracted (C only) | 6.70 pF in all, 0.76 pF on inn and 0.76 pF on inp |
| planted fault c0_unit_on_vref | caught by LVS |

The planted fault moves the bottom plate of one C0 unit of the vin side onto a vref track. Of the wiring on inn, 0.29 pF goes to tail, 0.13 pF to vin, 0.12 pF to vss and 0.11 pF to fold_b. Added to the 2.65 pF that the devices put on the node, it raises the noise gain (C0 + C1 + Cin)/C0 from 1.15 to about 1.17.

AMP1's phase margin on the extracted netlist is the row amp1_phase_margin_extracted of that run; the README gives it for every corner from the CI run. On the schematic it was 81 deg or more at every corner.

### The extracted block in the channel

Every frontend bench simulates the channel with the merged extracted stage1 and the other blocks as schematics, except the leakage bench below. `signoff sim signoff/frontend.toml ac --corner typical` at code 96 gives:

| figure | extracted stage1, fingers merged | extracted stage1, 600 fingers | schematic |
|---|---|---|---|
| mid-band gain at 1 kHz (dB) | 42.61 | 42.61 | 42.63 |
| upper -3 dB corner (kHz) | 11.23 | 11.23 | 11.21 |
| low -3 dB corner at code 96 (Hz) | 0.956 | 0.961 | |
| PR1's corner over PR2's | 32.3 | 32.7 | 32.9 |

The leakage into AMP1's inputs is read as the current of the hold that keeps each input at its settled level, and that reading needs the node's current balance to about a femtoampere. Each cap_cmim unit of the kit has 55 mOhm in series with its plate, so the balance at inn sums terms of amperes and keeps only about 1e-16 of them. With the 600 separately extracted fingers the hold read 5.3 pA (847 % of PR1's forward current), although the devices on the node draw 9 fA. The schematic with its pair split into 300 instances reads 4.8 pA, the same split with plain capacitors reads 1 to 4 fA, and the schematic as drawn reads a few fA. The merged extracted netlist reads 36 fA and 20 fA (5.8 % and 3.2 %) at typical, but the share of rounding in that figure is not known. The leakage rows are therefore read by their own bench, benches/leakage.sp, on the schematic of stage1.

## Known weaknesses

- The supply current is 17.97 uA at typical, at the top of the block's share.
- The tail units have only 10 mV above VDSAT at ss, 0 C. Their current is 2 % low there, which moves into the cascode branch.
- The operating point of the leakage deck converges only with the nodesets in the deck. With other nodesets it fails at one corner or another (typical at 70 C, slow_hot or fast).
- The channel's power-up transient stops with "timestep too small" near the comparator edge of the fast settle (0.9 to 1.1 ms) at some corners when the maximum step is 2 us. With this netlist it failed at typical, slow_hot and fast_cold and ran at slow, fast and fast_low. The previous netlist failed at fast_cold too, and so does the bias block with stage2 alone, without stage1. With a maximum step of 0.5 us every corner runs.
- The transient, THD and start-up benches of the channel run on the extracted block; no block-level transient was made on it.
