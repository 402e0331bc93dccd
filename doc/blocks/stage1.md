# stage1 (AMP1) run report, attempt 2

This is the run record of the block's design runs: schematic, the block alone with ideal sources around it, at the corners named. The generator scripts, corner runners and scratch folders that it names were used during design and are not part of this repository; the netlist in circuits/ is now the source and was edited after these runs where doc/design_notes.md says so.

## Design

AMP1 keeps the folded-cascode OTA, the cell split (`stage1_ota`, `stage1_network`, `stage1`) and the ports `vdd vss vin vref vcm vpr ib1 out1` of attempt 1. The feedback network (C0 = 44, C1 = 4 cap_cmim units per side, PR1 = two pseudo-resistor units per side) is unchanged. What changed is the input pair, the way its gate current is returned, and the low-noise sizing of the sinks and the PMOS mirror.

| group | devices | size | current (typ) | reason |
|---|---|---|---|---|
| bias diode | XMB | 8u/2u | 1.00 uA | unit of every PMOS mirror, takes ib1 |
| tail | XMT1..4 | 4 x 8u/2u | 4.0 uA | W/L 4 keeps VDSAT near 0.12 V for slow headroom |
| input pair | XM1, XM2 | 100u/1.5u, ng=10 (150 um2) | 2.0 uA each | gate current against flicker, see below |
| gate-current null | XLA, XLB | 34u/0.13u, ng=4, S = D = vss, well at vdd | off | overlap tunnelling returns the pair's gate current to vss |
| folding sinks | XMSA/B1..3 | 3 x 8u/32u per side | 3.1 uA per side | strong inversion, long L: low gm and low flicker |
| NMOS cascodes | XMCA, XMCB | 40u/8u, ng=4 | 1.08 uA | unchanged |
| PMOS mirror | XMPA, XMPB | 8u/24u | 1.08 uA | long L for flicker, mirror node 0.57 V |
| PMOS cascodes | XMQA, XMQB | 8u/1u | 1.08 uA | unchanged |
| sink gate leg | XMN1, XMN2, XMN3 | unit, cascode copy, sink unit | 1.02 uA | unchanged structure |
| vcn leg | XMV1, XMV2 | unit, NMOS diode 0.8u/10u | 1.02 uA | puts the folding node at 0.28 V |
| vcp leg | XMW1, XMW2, XMW3 | 1.5u/12u, cascode, sink unit | 1.02 uA | unchanged |

Supply current is 10.2 uA at typical (budget 22): 1 (ib1) + 4 (tail) + 2 x 1.08 (output branches) + 3 x 1.02 (bias legs).

### Why the gate current cannot be bootstrapped away

The first hypothesis was that the drain-side shot noise could be removed by holding the pair's drain at the gate voltage. Simulation shows why that does not work. The gate current that the pair injects into each input node (source overlap plus channel, 17 pA at typical, 56 pA at fast for the chosen pair) must leave the node again through a DC path. PR1 carries at most about I_F = 0.33 pA, so every other path is a tunnelling current of the same size, with its own shot noise. In attempt 1 that path was the pair's own drain overlap. With VGD near 0 the node simply moves until PR1 saturates: candidate "no null" below moved the inputs +107 mV at typical and +119 mV at fast, and PR1 then added 5 uVrms. The shot-noise floor is therefore about 2q x 2 (I_gs + I_gcd) per input node, whatever returns the current, and the only lever is the pair's own injected current.

Tunnelling in this kit has two parts with different laws:

- Overlap tunnelling at the source and drain is almost linear in voltage, about 0.45 pS per um of width at 27 C (0.14 pA/um at VSG 0.31 V) and about five times that at 70 C. It falls only in proportion to VSG, so lowering VSG by 30 mV buys about 10 %.
- Channel tunnelling scales with area and rises steeply with VSG (about 0.004 pA/um2 at 0.26 V, 0.024 at 0.31 V, 0.15 at 0.41 V).

Gate current therefore grows with W, and flicker falls with W x L. A device-level sweep (W 50 to 400 um, L 0.35 to 3 um, 1 to 6 uA, sim/dev/sweep.json) put the best total near 150 um2 with W about 100 um, at 1 to 3 uA. At 600u/0.35u (attempt 1) the source overlap alone is 66 pA.

The pair's drain now sits at the folding node (0.28 V, VGD 0.21 V) and returns only part of the current. XLA and XLB, minimum-length PMOS with gate on the input node and source, drain at vss, return the rest, and their width sets the null at typical. Because the drain no longer has to do the nulling, the folding node could be raised from 0.16 V to 0.28 V. That allows strong-inversion sinks, which cut the sink noise from 5.2 to about 2 uVrms.

Forward body bias of the pair was also tried at device level. A well 0.2 V below the source lowers VSG by 40 mV and the gate current by 20 % (23 % at fast), but the well junction then conducts 0.6 nA at 70 C (3.4 nA at 0.3 V). The gain is about 0.4 uVrms, so forward body bias was not used.

## Candidates (attempt 2 of the noise row)

Input-referred noise, 100 Hz to 12 kHz, closed stage, vin and vref through 1 kOhm, vpr at the trimmed value (0.379 V typical, 0.522 V fast). "Gate shot" is every igs and igd term of XM1, XM2, XLA and XLB. "Thermal, other" is the rest of AMP1 (pair thermal noise, sinks, mirror, cascodes). Gate currents are per device: igs is the source side, igd the drain side (negative means current returned out of the input node).

| candidate | pair | I per device | corner | VSG | VGD | igs, igd pA | null device pA | inputs V | total | gate shot | pair flicker | thermal, other | PR1 | 1 kOhm | IDD uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base (attempt 1) | 600u/0.35u | 6 uA | typ | 0.257 | 0.34 | 66.8, -66.8 | | 0.500 | 14.96 | 13.30 | 5.75 | 3.51 | 0.96 | 0.61 | 18.5 |
| | | | fast | 0.160 | 0.18 | 210.6, -211.2 | | 0.352 | 27.27 | 26.21 | 6.08 | 3.99 | 1.80 | 0.66 | 19.1 |
| c1a lower current | 600u/0.35u | 2 uA | typ | 0.221 | 0.28 | 55.1, -55.1 | | 0.442 | 14.99 | 12.05 | 5.79 | 6.71 | 0.75 | 0.61 | 10.3 |
| | | | fast | 0.119 | 0.11 | 155.4, -156.0 | | 0.290 | 24.63 | 22.49 | 6.09 | 7.68 | 2.06 | 0.66 | 10.6 |
| c3a 150 um2, null at nleg, weak-inversion sinks | 100u/1.5u | 2 uA | typ | 0.308 | 0.34 | 16.9, -8.4 | -4.1, -4.1 | 0.501 | 12.03 | 7.17 | 6.57 | 7.00 | 0.92 | 0.61 | 10.3 |
| | | | fast | 0.224 | 0.16 | 56.0, -27.5 | -14.5, -14.5 | 0.340 | 17.62 | 14.16 | 6.91 | 7.74 | 1.38 | 0.66 | 10.6 |
| d3 null at vss, fold 0.30 V, sinks 4u/16u | 100u/1.5u | 2 uA | typ | 0.308 | 0.20 | 17.0, -4.2 | -6.3, -6.3 | 0.499 | 11.00 | 7.17 | 6.59 | 4.99 | 0.89 | 0.61 | 10.2 |
| | | | fast | 0.224 | 0.06 | 56.0, -9.4 | -23.9, -23.9 | 0.387 | 16.83 | 14.17 | 6.94 | 5.61 | 1.57 | 0.66 | 10.3 |
| no null (drain only, VGD near 0.2 V) | 100u/1.5u | 2 uA | typ | 0.308 | 0.32 | 16.9, -7.8 | none | 0.607 | 11.27 | 6.30 | 6.56 | 4.34 | 5.00 | 0.61 | 10.2 |
| | | | fast | 0.223 | 0.31 | 55.7, -48.8 | none | 0.619 | 16.89 | 13.66 | 6.87 | 4.94 | 5.17 | 0.66 | 10.3 |
| e3i3, 3 uA | 100u/1.5u | 3 uA | typ | 0.323 | 0.22 | 19.2, -3.5 | -7.6, -7.6 | 0.522 | 10.88 | 7.78 | 6.62 | 3.52 | 1.18 | 0.61 | 12.3 |
| chosen | 100u/1.5u | 2 uA | typ | 0.308 | 0.22 | 17.0, -4.6 | -6.2, -6.2 | 0.499 | 10.72 | 7.18 | 6.59 | 4.32 | 0.96 | 0.61 | 10.2 |
| | | | fast | 0.224 | 0.07 | 56.0, -11.0 | -23.2, -23.2 | 0.380 | 16.63 | 14.18 | 6.93 | 4.93 | 1.63 | 0.66 | 10.3 |
| | | | slow | 0.374 | 0.29 | 5.4, -0.5 | -1.6, -1.6 | 0.557 | 8.63 | 3.58 | 6.42 | 4.02 | 1.99 | 0.59 | 10.1 |

Each row was produced by tools/cand.py with the generator parameters given in sim/cand/<name>/<corner>/stage1.sp. The candidates from c3a on use the same pair. They differ in where the gate current is returned and in the sink, mirror and folding-node design. The chosen design differs from d3 only in its 8u/32u sinks, 8u/24u mirror and 8u/2u PMOS units. The noise of the input node does not depend on how the return current is split between the drain and the null devices, as c3a and d3 show (7.17 uVrms each).

## Chosen design, three corners

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| closed-loop gain at 1 kHz | 10.96 | 10.96 | 10.95 | near 11 |
| upper -3 dB corner | 207 kHz | 214 kHz | 187 kHz | 150 kHz or more |
| phase margin (amp1_loop, vpr 0.27 V) | 77.0 deg | 77.6 deg | 76.7 deg | 60 deg or more |
| loop unity-gain frequency | 159 kHz | 167 kHz | 144 kHz | |
| loop gain at 1 kHz | 42.9 dB | 43.3 dB | 44.8 dB | |
| input noise 100 Hz to 12 kHz, stage1 | 10.72 uVrms | 8.63 | 16.63 | 7 (channel) |
| of which AMP1 | 10.66 | 8.38 | 16.54 | near 5 |
| gate shot (XM1, XM2, XLA, XLB) | 7.18 | 3.58 | 14.18 | |
| pair flicker | 6.59 | 6.42 | 6.93 | |
| thermal and other AMP1 | 4.32 | 4.02 | 4.93 | |
| PR1 | 0.96 | 1.99 | 1.63 | |
| 1 kOhm source resistors | 0.61 | 0.59 | 0.66 | |
| cgg of one input device | 0.48 pF | 0.48 | 0.48 | |
| noise gain (C0 + C1 + Cin)/C0 | 1.14 | 1.14 | 1.14 | under 1.2 |
| input nodes (free) | 0.499 V | 0.557 V | 0.380 V | vcm |
| out1 DC | 0.509 V | 0.505 V | 0.561 V | vcm |
| lower -3 dB corner, trimmed vpr | 1.54 Hz | 1.20 Hz | 7.6 Hz | 1 Hz by trim |
| lower corner with PR1 off (vpr = vdd) | 0.12 Hz | 0.35 Hz | 0.88 Hz | well below 1 Hz |
| vdd current | 10.2 uA | 10.1 uA | 10.3 uA | 22 uA |

The PR1-off floor fell from 0.64 to 0.12 Hz at typical and from 2.4 to 0.88 Hz at fast. The gate-drain conductance of XM2 shrank with its width (600 to 100 um), and the null devices return to vss, which carries no out1 signal. The first-design candidate at 2 uA (c1a) still shows 0.55 and 2.9 Hz.

## Operating point, typical (vcm 0.5 V, vpr 0.379 V)

| device | ID uA | VGS V | VDS V | VDSAT V | VDS - VDSAT V | region |
|---|---|---|---|---|---|---|
| XMB | 1.00 | 0.396 | 0.396 | 0.126 | 0.27 | diode |
| XMT (unit) | 1.00 | 0.396 | 0.392 | 0.126 | 0.27 | sat |
| XM1, XM2 | 2.00 | 0.308 | 0.523 | 0.106 | 0.42 | weak inv, sat |
| XMSA, XMSB (unit) | 1.03 | 0.305 | 0.285 | 0.175 | 0.11 | strong inv, sat |
| XMCA / XMCB | 1.08 | 0.190 | 0.289 / 0.225 | 0.113 | 0.18 / 0.11 | weak inv, sat |
| XMPA, XMPB | 1.08 | 0.625 | 0.344 | 0.253 | 0.09 | strong inv, sat |
| XMQA / XMQB | 1.08 | 0.431 | 0.281 / 0.346 | 0.118 | 0.16 / 0.23 | sat |
| XMN1 | 1.02 | 0.396 | 0.895 | 0.126 | 0.77 | sat |
| XMN2 | 1.02 | 0.206 | 0.036 | 0.116 | -0.08 | triode by design (reference leg) |
| XMN3 | 1.02 | 0.305 | 0.269 | 0.175 | 0.09 | sat |
| XMV1 / XMV2 | 1.02 | 0.396 / 0.475 | 0.725 / 0.475 | | 0.60 / 0.22 | sat / diode |
| XMW1 / XMW2 / XMW3 | 1.03 | 0.775 / 0.191 / 0.305 | 0.775 / 0.141 / 0.284 | | 0.42 / 0.03 / 0.11 | sat |
| XLA, XLB | 0 | +0.50 (off) | 0 | | | overlap tunnelling only, -12.4 pA per device |
| PR1 units | under 0.1 pA | 0.12 to 0.13 | under 0.005 | | | VSD near 0 |

Nodes: tail 0.808 V, fold_a 0.285 V, fold_b 0.284 V, mirror 0.575 V, vcn 0.475 V, vcp 0.425 V, nbias 0.305 V, ib1 0.804 V.

## Headroom at slow (1.08 V, 0 C, ss, vpr 0.282 V)

| case | tail VSD (VDSAT) | sinks VDS (VDSAT) | NMOS cascodes VDS | PMOS mirror VSD | PMOS cascodes VSD |
|---|---|---|---|---|---|
| vcm 0.50 V, inputs 0.557 V | 0.149 (0.116) | 0.268 / 0.271 (0.162) | 0.131 / 0.234 | 0.324 | 0.358 / 0.25 |
| vcm 0.55 V, inputs 0.567 V | 0.139 (0.116) | 0.268 / 0.271 (0.162) | 0.131 / 0.275 | 0.323 | 0.358 / 0.211 |

Every current source keeps 100 mV or more. The tail is the tightest at vcm 0.55 V: it is 23 mV above VDSAT and its current is 4 % low. XMW2, the cascode of the vcp leg, runs at VDS 0.02 V at slow (0.14 V at typical). The vcp level is still set by the XMW1 diode, so this costs nothing except the leg's output resistance. The vcm 0.45 V case at slow did not converge: every stepping method failed, and the transient-op fallback stopped at a state that is not an equilibrium (inputs near 0.22 V). The bias nodes do not depend on vcm, and inputs near 0.46 V would give the tail more headroom and XMCB about 0.2 V, but no simulation confirms this.

## Benches

| file | use |
|---|---|
| benches/amp1_loop.sp | signoff form, Tian probe between `stage1_ota` and `stage1_network`. vpr is now 0.27 V, and new `.nodeset` values suit the 0.28 V folding node. At 0.28 and 0.35 V the slow operating point fell back to transient op and gave a false 20 to 26 dB loop gain. At 0.26, 0.27 and 0.282 V it converges directly at all three corners. |
| benches/stage1_op.sp, stage1_ac.sp, stage1_noise.sp | as in attempt 1, with new nodesets and `.option abstol=1e-14 rshunt=1e14` |
| tools/gen_stage1.py | writes circuits/stage1.sp, parameters on the command line |
| tools/cand.py | runs one candidate at one corner: operating point, gate currents, grouped noise, gain, loop, PR1-off corner |
| tools/run_corners.sh | the chosen design at the three corners (sim/cand/final) |
| sim/dev/dev.py, sweep.py, rank.py | single-device sweep of VSG, gate-current parts, gm and flicker |

Every run uses `.option abstol=1e-14` because the default 1 pA tolerance allows false equilibria of the input nodes. `rshunt=1e14` (0.5 fA at 0.5 V, negligible against the 0.33 pA of PR1) made the slow operating point converge without the transient-op fallback. Before that change, the fallback returned non-equilibrium states with inputs at 0.08 to 0.25 V.

## Budget misses

| item | result | reason |
|---|---|---|
| noise, 7 uVrms channel (AMP1 near 5) | 10.7 typical (1.5 times the target), 8.6 slow (1.2 times), 16.6 fast (2.4 times) for stage1 alone | gate shot noise on C0 = 11 pF (7.2 / 14.2 uVrms typical / fast) and pair flicker (6.6) are each close to the target alone. Both follow the same geometry with opposite trends, and the device sweep puts the best sum near 9.5 to 10.5 uVrms at typical and 12.5 to 14.5 at fast with thin-oxide devices. The return path for the gate current doubles its shot noise, and no quieter path exists (PR1 is limited to about 0.33 pA). To meet 7 uVrms at 70 C, the gate current must fall about tenfold (a thick-oxide pair), C0 must grow about fourfold, or the architecture must change (chopping). |
| input-node DC at corners | +57 mV slow, -120 mV fast (attempt 1: +64, -148) | the null is set at typical. The pair's source overlap rises 3.3 times from typical to fast but the null devices' overlap (gate above diffusion) rises 5 times, so the node moves until they balance. At slow the null devices are weaker and PR1 carries the difference. |
| trimmed low corner | 1.54 Hz typical, 7.6 Hz fast with the nominal trim | PR1 works away from VSD = 0 because of the shift above. The floor from the pair's tunnelling conductance is no longer the cause (0.12 / 0.88 Hz). |
| out1 DC | +9 mV typical, +5 mV slow, +61 mV fast | same shift |

## Design failures met on the way

- Running the pair at VGD near 0 left its gate current without a return path; the inputs moved 107 mV and PR1 added 5 uVrms, so null devices to vss were added.
- With the null at the folding node leg (nleg, 0.15 V), the folding node could not be raised; returning to vss freed it.
- Lowering the pair current to 2 uA tripled the referred noise of the weak-inversion sinks (5.2 uVrms); sinks became strong-inversion 4u/16u, then 8u/32u.
- The larger PMOS mirror at 8u/32u put the mirror node at 0.36 V at slow, 0.08 V above the folding node; 8u/24u and a folding node of 0.28 V restored 0.13 V.
- A pair at 1 uA with too small a null device landed at inputs of 0.17 V under the default abstol; abstol = 1e-14 was used for every later run.
- The slow operating point fell back to transient op and gave false equilibria; rshunt = 1e14 and nodesets near the slow solution fixed the noise and ac benches, and vpr = 0.27 V fixed the loop bench.

## Files

- circuits/stage1.sp
- benches/amp1_loop.sp, benches/stage1_op.sp, benches/stage1_ac.sp, benches/stage1_noise.sp
- tools/gen_stage1.py, tools/cand.py, tools/run_corners.sh, tools/optable.py, tools/nztop.py
- sim/cand/<candidate>/<corner>/: decks, outputs and summary.txt of each candidate; sim/cand/final/ is the chosen design
- sim/dev/: device sweep (sweep.json, grid_typ.txt, ov.txt, fbb.sp)
- sim/headroom/: slow headroom operating points
