# stage1 (AMP1) run report, attempt 1

Run record of the first sizing of AMP1 (attempt 1 of the noise row), kept for its figures. Scripts and folders named here are not part of this repository, and the netlist it describes was replaced by attempt 2.

## Design

AMP1 is a single-ended folded-cascode OTA with a PMOS input pair, closed by C0 = 44 and C1 = 4 cap_cmim units (12.9 um x 12.9 um, about 250 fF) per side and by PR1 (two `sg13_lv_pmos w=0.15u l=1u` units in series, n-well at vdd, gates on vpr) across each C1. The vref side mirrors the vin side, with its C1 and PR1 returned to vcm. Every capacitor unit, pseudo-resistor unit and mirror unit is its own instance.

circuits/stage1.sp holds three subcircuits: `stage1_ota` (the OTA and its local bias), `stage1_network` (C0, C1, PR1) and `stage1` (ports `vdd vss vin vref vcm vpr ib1 out1`, one instance of each). The split exists only so that the loop bench can open the loop between the OTA output and the feedback network, which is not possible from outside `stage1` because C1 and the OTA output share out1 inside the cell. No ideal element and no m= is used.

| group | devices | size | current (typ) | reason |
|---|---|---|---|---|
| bias diode | XMB | 4u/2u | 1.00 uA | unit of every PMOS mirror, takes ib1 |
| tail | XMT1..12 | 12 x 4u/2u | 12.0 uA | long L for mirror accuracy |
| input pair | XM1, XM2 | 600u/0.35u, ng=60 (210 um2) | 6.0 uA each | flicker area; short L puts the gate-current null at a usable folding voltage; well tied to tail |
| folding sinks | XMSA/B1..7 | 7 x 10u/5u per side | 7.2 uA per side | weak inversion so they saturate at the low folding node |
| NMOS cascodes | XMCA, XMCB | 40u/8u, ng=4 | 1.2 uA | low VGS, long L for output resistance (see below) |
| PMOS mirror | XMPA, XMPB | 4u/16u | 1.2 uA | strong inversion (low gm, low noise); L puts the mirror node at out1's level so fold_a = fold_b |
| PMOS cascodes | XMQA, XMQB | 8u/1u | 1.2 uA | weak inversion |
| sink gate leg | XMN1, XMN2, XMN3 | unit, cascode copy, sink unit | 1.0 uA | low-voltage cascode leg, nleg tracks the folding node |
| vcn leg | XMV1, XMV2 | unit, NMOS diode 2.7u/10u | 1.0 uA | sets the folding node for the leakage null at typical |
| vcp leg | XMW1, XMW2, XMW3 | PMOS diode 1.5u/12u, cascode, sink unit | 1.0 uA | one strong-inversion VSG below vdd |

Supply current is 18.5 uA at typical (budget 22): 1 (ib1) + 12 (tail) + 2 x 1.2 (output branches) + 3 x 1.0 (bias legs). Wire loads (grouped under `* wire loads`): 60 fF on each input node, 10 fF on out1 and tail, 3 to 5 fF on every other internal net.

## Benches

| file | use |
|---|---|
| benches/amp1_loop.sp | signoff form. Tian probe (0 V source plus AC current source, two AC runs) between `stage1_ota` and `stage1_network`, 3.15 pF from out1 to a 0.5 V source, ideal 1 uA sink on ib1, vcm 0.5 V, vpr 0.35 V. Prints `pm_deg`, `ugf_hz`, `loop_gain_1khz_db`. The Tian expression was checked on a one-pole loop with a known loop gain (20.0 dB, unity gain at 9.06 kHz, as expected). |
| benches/stage1_op.sp | stand-alone typical bench: vin and vref each through 1 kOhm, out1 loaded by 3.15 pF to 0.5 V, prints every node and device |
| benches/stage1_ac.sp | closed-loop gain at 1 kHz, upper and lower -3 dB corners |
| benches/stage1_noise.sp | .noise of the closed stage, vin through 1 kOhm, vref through 1 kOhm to ground, output out1, input referred; spot values at 100 Hz, 1 kHz, 10 kHz and integrated 100 Hz to 12 kHz, with per-device contributions |

Every bench uses the corner headers as given (gmin = 1e-15). The slow operating point does not converge from the default guess, so every bench carries `.nodeset` lines for the internal nodes (referred to `{vdd}`) and for the PR1 midpoints; with them all benches converge at all three corners with vpr = 0.35 V. With vpr at its trimmed slow value (0.282 V) the loop bench still needs ngspice's transient-op fallback, which completes and gives the same phase margin. No `method=gear` was needed (no transient was run).

The corner runs below use vpr at the value that gives one PR1 unit I_F = 0.33 pA (conductance I_F/Ut at VSD = 0, source at 0.5 V): 0.379 V typical, 0.282 V slow, 0.522 V fast. This is where the trim would put vpr. tools/run_corners.sh reproduces the table; tools/leak.py gives the gate currents.

## Results

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| closed-loop gain at 1 kHz | 10.89 (20.74 dB) | 10.89 | 10.87 | near 11 |
| upper -3 dB corner | 558 kHz | 606 kHz | 490 kHz | 150 kHz or more |
| phase margin (vpr 0.35 V) | 75.5 deg | 76.0 deg | 76.1 deg | 60 deg or more |
| loop unity-gain frequency | 411 kHz | 448 kHz | 365 kHz | |
| loop gain at 1 kHz | 39.4 dB | 38.8 dB | 37.7 dB | |
| input noise at 100 Hz | 1371 nV/rtHz | 741 | 2659 | |
| input noise at 1 kHz | 164 nV/rtHz | 114 | 283 | |
| input noise at 10 kHz | 39.0 nV/rtHz | 35.4 | 48.2 | |
| input noise 100 Hz to 12 kHz, all of stage1 | 14.96 uVrms | 9.42 | 27.27 | 7 (channel) |
| of which AMP1 | 14.91 | 9.13 | 27.20 | near 5 |
| of which gate-current shot noise of XM1, XM2 | 13.30 | 6.41 | 26.21 | |
| of which flicker of XM1, XM2 | 5.75 | 5.60 | 6.08 | |
| of which PR1 | 0.96 | 2.25 | 1.80 | |
| of which the two 1 kOhm resistors | 0.61 | 0.59 | 0.66 | |
| cgg of one input device | 0.404 pF | 0.391 | 0.422 | |
| input node capacitance (cgg + 60 fF wiring) | 0.46 pF | 0.45 | 0.48 | 1.2 pF |
| noise gain (C0 + C1 + Cin)/C0 | 1.13 | 1.13 | 1.14 | under 1.2 |
| input nodes (free, in equilibrium) | 0.500 V | 0.564 V | 0.352 V | vcm |
| out1 DC | 0.506 V | 0.470 V | 0.569 V | vcm |
| lower -3 dB corner (trimmed vpr) | 2.05 Hz | 0.43 Hz | 11.3 Hz | 1 Hz by trim |
| lower corner with PR1 off | 0.64 Hz | 0.20 Hz | 2.4 Hz | well below 1 Hz |
| vdd current | 18.5 uA | 18.2 uA | 19.1 uA | 22 uA |

Gain, bandwidth, phase margin, input capacitance, noise gain and current meet their targets at every corner. AMP2's referred noise is not included above (it belongs to the channel figure), and it cannot rescue the total.

## Operating point, typical (vcm 0.5 V, vpr 0.379 V)

| device | ID uA | VGS V | VDS V | VDSAT V | VDS - VDSAT V | region |
|---|---|---|---|---|---|---|
| XMB | 1.00 | 0.436 | 0.436 | 0.142 | 0.294 | diode |
| XMT (unit) | 1.00 | 0.436 | 0.443 | 0.142 | 0.301 | sat |
| XM1, XM2 | 6.00 | 0.257 | 0.599 | 0.107 | 0.492 | weak inv, sat |
| XMSA, XMSB (unit) | 1.03 | 0.203 | 0.158 | 0.121 | 0.037 | weak inv, sat |
| XMCA / XMCB | 1.20 | 0.178 | 0.358 / 0.351 | 0.113 | 0.24 | weak inv, sat |
| XMPA, XMPB | 1.20 | 0.684 | 0.341 | 0.293 | 0.049 | strong inv, sat |
| XMQA / XMQB | 1.20 | 0.435 | 0.343 / 0.350 | 0.119 | 0.22 | sat |
| XMN1 | 1.02 | 0.436 | 0.997 | 0.142 | 0.855 | sat |
| XMN2 | 1.02 | 0.185 | 0.052 | 0.114 | -0.062 | triode by design (reference leg) |
| XMN3 | 1.02 | 0.203 | 0.151 | 0.121 | 0.030 | sat |
| XMV1 / XMV2 | 1.02 | 0.436 / 0.336 | 0.864 / 0.336 | | | sat / diode |
| XMW1 / XMW2 / XMW3 | 1.03 | 0.776 / 0.174 / 0.203 | 0.776 / 0.262 / 0.161 | | 0.42 / 0.15 / 0.04 | sat |
| PR1 units | 0.003 to 0.07 pA | 0.12 to 0.13 | under 0.005 | | | VSD near 0 |

Nodes: tail 0.757 V, fold_a 0.158 V, fold_b 0.158 V, mirror 0.516 V, vcn 0.336 V, vcp 0.424 V, nbias 0.203 V, ib1 0.765 V.

At slow the same table (sim/final/slow/optable.txt) has the tail at VSD 0.185 V, sinks at 0.142 V, NMOS cascodes at 0.193 V, PMOS mirror at 0.320 V and XMQB at 0.291 V. At fast, the sinks sit at 0.172 V (0.035 V above VDSAT) and the reference-leg device XMN3 is 0.011 V below VDSAT, which costs about 3% of sink current accuracy.

## Headroom at slow (1.08 V, 0 C, ss)

The input common mode at slow sits above vcm by the leakage shift (+64 mV at vcm 0.5 V, +83 mV at vcm 0.45 V). At vcm 0.55 V the free operating point does not converge, so the input nodes were forced to 0.60 and 0.62 V (vcm plus 50 to 70 mV) to check headroom.

| case | tail VSD | sinks VDS | NMOS cascode VDS | PMOS mirror VSD | PMOS cascode VSD |
|---|---|---|---|---|---|
| vcm 0.45 V (inputs 0.533 V) | 0.215 | 0.143 | 0.197 | 0.320 | 0.345 |
| vcm 0.50 V (inputs 0.564 V) | 0.185 | 0.142 | 0.193 | 0.319 | 0.291 |
| vcm 0.55 V, inputs forced 0.60 V | 0.149 | 0.140 | 0.186 | 0.316 | 0.167 |
| vcm 0.55 V, inputs forced 0.62 V | 0.129 | 0.139 | 0.179 | 0.314 | 0.140 |

Every current source keeps 100 mV or more. At inputs of 0.62 V the tail is at its VDSAT edge (tail current 6% low).

## Input-node leakage

Gate current is measured with a 0 V probe in series with each gate (positive = current drawn out of the input node into the gate). "At vcm" holds the vref-side input at 0.5 V with a source; "free" is the equilibrium in which PR1 carries whatever the node needs. Typical and fast were run with abstol = 1e-14 (the default 1 pA tolerance is too coarse here); slow converges only at the default tolerance, so its currents are good to about 0.1 pA.

| corner | XM1 at vcm | XM2 at vcm | XM1 free | XM2 free | input shift | PR1 (vref side) VSD, current | PR1 (vin side) |
|---|---|---|---|---|---|---|---|
| typical | -0.028 pA | +0.036 pA | +0.024 pA | +0.061 pA | +0.3 mV | under 1 mV, 0.004 pA | 9 mV, 0.05 pA |
| slow | -7.0 pA | n/a | -2.2 pA | -2.4 pA | +64 mV | 64 mV, 2.2 pA (7 I_F) | 2.3 pA |
| fast (70 C) | +134 pA | +133 pA | +0.57 pA | +1.93 pA | -148 mV | 149 mV, saturated | 217 mV, 1.4 pA, saturated |

The null works only at typical. The gate current moves by about 0.27 pA per mV of folding-node voltage at typical (1 pA/mV at fast), so the 60 fA budget corresponds to 0.2 mV of folding-node error. The folding voltage that nulls the current is 0.158 V at typical, about 0.04 V at slow (not usable, the sinks need 0.1 V) and 0.32 V at fast. The vcn leg tracks only part of that spread (0.142 V at slow, 0.173 V at fast). A vdd-referred vcn leg (PMOS diode over NMOS diode) tracked better at fast but pushed the slow folding node below 0.1 V, so it was not kept.

When the net current exceeds I_F, the node moves until the gate current itself balances: up to 64 mV above vcm at slow (PR1 forward biased, about 7 I_F) and 148 mV below vcm at fast (PR1 saturated). out1 then follows the mismatch of the two sides' gate currents. PR1's own well junctions add 0.33 pA per chain end at fast (8 fA at typical).

PR1's small-signal corner with trimmed vpr is 2.05 Hz at typical, 0.43 Hz at slow and 11.3 Hz at fast. Part of it is a parasitic feedback path: fold_b carries about 1/39 of out1 at low frequency (the sinks have little output resistance at 0.16 V), and XM2's gate-drain tunnelling conductance (about 0.2 nS) couples it into the inverting input, which acts like a 190 GOhm feedback resistor. With PR1 switched off the corner is still 0.64 Hz at typical, 0.2 Hz at slow and 2.4 Hz at fast. Lengthening the NMOS cascode from 1 um to 8 um lowered it from 1.07 to 0.64 Hz.

## Pair size against noise and leakage

The gate current of a thin-oxide PMOS is dominated by the source and drain overlap regions, about 0.21 pA per um of width at 0.25 V, against 0.015 pA/um2 through the channel. Nulling the net current does not remove the shot noise of the two components, which the kit models at 2q|I| each. A current i into the input node appears at the input as i/(2 pi f C0), so at C0 = 11 pF a total component current I gives about 0.8 uVrms times sqrt(I / 1 pA) from 100 Hz up. The chosen pair carries about 65 pA in each of its source and drain components at typical, and about four times that at fast.

Typical corner, each geometry nulled by the folding voltage (earlier sink and cascode sizes, same pair current):

| pair W/L, area per device | folding node at null | gate shot noise | pair flicker | total stage1 |
|---|---|---|---|---|
| 800u/0.5u, 400 um2 | 0.162 V | 15.3 uVrms | 4.3 | 16.3 |
| 800u/0.35u, 280 um2 | 0.174 V | 15.0 | 5.1 | 16.2 |
| 600u/0.35u, 210 um2 (chosen) | 0.158 V | 13.3 | 5.7 | 14.9 |
| 400u/0.35u, 140 um2 | 0.135 V | 11.3 | 6.8 | 13.6 |
| 400u/1u, 400 um2 | 0.065 V (no sink headroom) | 12.5 | 4.3 | 14.4 |
| 200u/2u, 200u/1u | null needs a folding node near 0 V | | | |

A longer L raises VSG and channel tunnelling and moves the null to an unusable folding voltage. A smaller area trades shot noise for flicker and reaches a minimum near 13 uVrms at typical. 210 um2 was kept as the best total with a folding node that still leaves the sinks in saturation. The 60 fA budget cannot be met by shrinking the pair: even without a null, a pair that leaks under 60 fA would be a few um wide.

## Budget misses

| item | result | reason |
|---|---|---|
| noise, 7 uVrms channel, AMP1 near 5 uVrms | 14.9 typical, 9.4 slow, 27.3 fast (stage1 alone) | shot noise of the input pair's gate tunnelling current on 11 pF of C0. Not fixable by sizing with sg13_lv devices (see table). It scales as 1/C0, so C0 and C1 four times larger would give about 3.3 uVrms typical but still 6.6 uVrms of shot noise at fast. A thick-oxide input pair or chopping would be needed, both outside the present architecture. |
| input-node leakage, 60 fA at 70 C | nulled to 24 to 61 fA at typical only. Slow 2.2 pA, fast 134 pA at vcm (0.6 to 1.9 pA after a -148 mV shift) | tunnelling current varies over corners far faster than any open-loop folding-node bias can follow. PR1 saturates at slow and fast. A slow servo that drives vcn from the vref-side input's DC error against vcm would hold the null at every corner, at the cost of one more small amplifier. |
| trimmed 1 Hz low corner | 2.05 Hz typical, 11.3 Hz fast with the nominal trim | PR1 operating point moved by leakage, plus the 0.64 Hz (typical) to 2.4 Hz (fast) floor set by gate-drain tunnelling of XM2 |
| out1 DC at vcm | +6 mV typical, -30 mV slow, +69 mV fast | same leakage imbalance. The stage still has 140 mV or more on every output device. |

## Design failures met on the way

- vcp diode at 0.5u/20u gave VSG 1.14 V and starved the PMOS mirror; it was widened to 1.5u/12u.
- The first noise run gave 16.7 uVrms, dominated by the igs and igd shot-noise terms of the pair; geometry was swept and the limit documented above.
- Input nodes shifted by 50 to 150 mV made PR1 flicker dominate (up to 12 uVrms); the folding node was set to null the gate current at typical.
- The PR1 gate voltage first read from a DC sweep table was wrong; vpr was recalibrated from the unit's conductance at VSD = 0 (0.379, 0.282, 0.522 V).
- The slow operating point failed gmin and source stepping; `.nodeset` lines for internal nodes and PR1 midpoints fixed it.
- The default abstol (1 pA) let leakage results drift by a picoampere; the leakage runs use abstol = 1e-14 where they converge.
- out1 sat 20 mV above the inputs because fold_a and fold_b differed by 2 mV (mirror node 0.59 V, out1 0.5 V); the PMOS mirror L went from 10u to 16u to bring the mirror node to 0.52 V.
- The low corner stayed near 1 Hz with PR1 off; the cause is the feedback through XM2's gate-drain tunnelling. The NMOS cascode went from 10u/1u to 40u/8u (floor 1.07 to 0.64 Hz).
- The loop could not be opened from outside `stage1`; the cell was split into `stage1_ota` and `stage1_network`.

## Files

- circuits/stage1.sp
- benches/amp1_loop.sp, benches/stage1_op.sp, benches/stage1_ac.sp, benches/stage1_noise.sp
- tools/: netlist and bench generators (gen_stage1.py, gen_op.py), corner runner (run_corners.sh), leakage probe (leak.py), noise grouping (nzgroup.py, nztop.py), operating-point table (optable.py)
- sim/final/{typical,slow,fast}/: decks and outputs of the last run
