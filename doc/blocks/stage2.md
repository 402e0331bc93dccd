# stage2 (AMP2), second cut

This is the run record of the block's design runs: schematic, the block alone with ideal sources around it, at the corners named. The generator scripts, corner runners and scratch folders that it names were used during design and are not part of this repository; the netlist in circuits/ is now the source and was edited after these runs where doc/design_notes.md says so.

## Design

AMP2 keeps the folded-cascode OTA of the first cut unchanged (PMOS pair XM1 and XM2 of 4u/0.5u, 0.25 uA from ib2, 0.67 uA in all). The cell is now split in two subcircuits, and `stage2` instantiates both.

| subcircuit | ports | content |
|---|---|---|
| stage2_ota | vdd vss inp inn ib2 out | bias, input pair, folding sinks, cascodes and load |
| stage2_network | vdd vss out1 vpr inn vout | C2in (38 units), C2fb (3 units), PR2 and its gate bias |
| stage2 | vdd vss out1 vcm vpr ib2 vout | XA (OTA, inp on vcm) and XN (network) |

The feedback network changed in three ways.

1. The non-inverting input sits on vcm. The copy of PR2 and the 2 pF on the non-inverting input are gone, so the cell has no floating node with a time constant of seconds.
2. PR2 is one shared PR unit (0.15u/1u) from inn to vout. The current that must flow through it (the gate current of XM2 plus the unit's own junction leakage at inn) is 0.07 to 0.37 pA. One unit at the replica vpr saturates at 0.18 to 0.62 pA depending on the corner, so it stays out of saturation at every corner.
3. The PR2 gate follows half the output swing through two 75 fF cmim units (XRC1 to vout, XRD1 to vss). Its DC level comes from two anti-parallel diode-connected NMOS devices (1u/0.13u) to vpr. An NMOS has no p+ diffusion in an n-well at vdd, so its junction leakage can only pull the gate down, toward a stronger PR2.

## Cause of the slow drift

PR2 of the first cut was ten units in series with their gates at vpr. Such a chain passes at most about I_F/10, or 33 fA, from inn toward vout. The measured loads on inn and vinp are far larger:

| current | typical | slow | fast | slow-hot | fast-cold |
|---|---|---|---|---|---|
| gate current of XM2 into inn (fA) | 207 | 80 | 207 | 68 | 210 |
| junction leakage per PR terminal into the node (fA) | 1.7 | 0.05 | 164 | 100 | 0.06 |
| gate current per PR unit into its gate (fA) | 11 | 4.3 | 3.7 | 2.7 | 20 |
| current of one unit at VDS 50 mV, gate at the replica vpr (fA) | 278 | 289 | 618 | 184 | 301 |

The nominal I_F of a unit is 0.33 pA. The first cut stayed near vcm only because vinp (2 pF behind the copy PR2') rose until both chains conducted. Both chains were then in saturation, where the voltage at the far end (vout or vcm) is no longer set by the current, so vout hung on the small difference of two nearly equal leakage currents. A DC operating point of that state is not an equilibrium at the fA level. At typical, the converged op of the first cut leaves 27 fA of KCL residual at vinp, and a 1 s transient from it without a tone moves vinp from 0.547 to 0.529 V and vout from 0.534 to 0.304 V. At slow the effect was stronger because the 0.3u/0.13u segment-gate PMOS devices cannot pass the units' gate current at ss and 0 C. The PR2 and PR2' gates sat 60 to 70 mV above vpr (0.345 to 0.351 V against 0.283 V), which cut I_F of every unit by about eight and let vout fall to 0.09 V within 1 s. The same saturated chains are why Newton failed and the transient-op fallback returned the latched state (vinp and vout near 0 V).

Two further findings ruled out a simple repair of the first cut. At 70 C each PR terminal collects 100 to 164 fA of junction leakage from its n-well, so any chain longer than one unit is saturated by its own leakage. A wider PMOS gate-bias device lifts the gate even more at 70 C through its own p+ junction (a 1u device leaks 0.9 to 1.3 pA), and in a trial the one-unit PR2 latched at slow-hot with it.

## How it was run

Every run uses plain `op` at gmin 1e-15 with no .nodeset and no itl option. None of the runs below fell back to the transient op. vpr comes from a 150-unit replica at 49.5 pA in the bench (source at vcm), copied to the vpr net by an ideal source: 0.381 V typical, 0.283 V slow, 0.493 V fast, 0.415 V slow-hot, 0.436 V fast-cold. ib2 is an ideal 0.25 uA sink, vcm is 0.5 V, and vout carries 2 pF. The crossings use benches/hdr_slowhot.sp (ss, 1.08 V, 70 C, wcs) and benches/hdr_fastcold.sp (ff, 1.08 V, 0 C, bcs).

You can run any bench at the five corners with `scripts/run_corners.sh benches/amp2_loop.sp` from the run folder. The decks and logs land in sim/.

| bench | content |
|---|---|
| benches/amp2_loop.sp | signoff form. stage2_ota and stage2_network with a Tian probe between the OTA output and the network. Prints vpr_v, vout_dc, inn_dc, pm_deg, ugf_khz, loop_gain_1khz_db |
| benches/amp2_char.sp | operating point of every device, closed-loop ac from out1 (gain_1k, fhi_khz, flo_hz), noise referred to out1 and to the channel input (divided by 11) |
| benches/amp2_drift.sp | 2 s transient through the fast settle (vpr held at 0 V for 1 ms, ramped to the replica value by 2 ms), 1 kHz tone at out1 from 5 ms (0.21 V peak at vout), vout means and THD. For the runs without a tone set `amp=0`, and use `tran 100u 2 0 1m` without the fourier lines |

## Results

| figure | typical | slow | fast | slow-hot | fast-cold |
|---|---|---|---|---|---|
| vout DC (V) | 0.475 | 0.492 | 0.481 | 0.462 | 0.479 |
| vout - vcm (mV) | -25 | -8 | -19 | -38 | -21 |
| gain at 1 kHz | 12.41 | 12.46 | 12.32 | 12.35 | 12.41 |
| f_hi (kHz) | 11.50 | 12.33 | 10.29 | 9.96 | 12.46 |
| PR2 corner flo (Hz) | 3.1 | 5.6 | 9.4 | 1.3 | 4.3 |
| PM, Tian probe (deg) | 90.6 | 90.4 | 91.1 | 90.9 | 90.6 |
| unity loop gain (kHz) | 11.2 | 12.0 | 9.9 | 9.6 | 12.1 |
| vdd current (uA) | 0.674 | 0.659 | 0.695 | 0.674 | 0.673 |
| noise at out1, 100 Hz to 12 kHz (uVrms) | 60.2 | 58.1 | 64.7 | 67.7 | 55.3 |
| noise, channel-referred (uVrms) | 5.47 | 5.28 | 5.88 | 6.15 | 5.03 |
| density at out1, 100 Hz / 1 kHz / 10 kHz (uV/rtHz) | 2.58 / 0.33 / 0.31 | 2.50 / 0.31 / 0.29 | 2.82 / 0.36 / 0.34 | 2.87 / 0.37 / 0.35 | 2.42 / 0.30 / 0.28 |

The ideal gain is 38/3 = 12.67, so AMP2 is 0.17 to 0.25 dB low. PR2 runs at VDS of 7 to 26 mV, except at slow-hot where it carries 0.17 pA at 39 mV.

### Drift, 2 s through the fast settle

vout mean over two tone periods ending at each time, in V:

| corner | tone | 10 ms | 100 ms | 300 ms | 1 s | 2 s | range at 2 s | THD at 2 s |
|---|---|---|---|---|---|---|---|---|
| typical | none | 0.496 | 0.478 | 0.475 | 0.475 | 0.475 | | |
| typical | 0.21 V | 0.476 | 0.465 | 0.465 | 0.465 | 0.465 | 0.259 to 0.673 | 0.38 % |
| slow | none | 0.500 | 0.499 | 0.496 | 0.493 | 0.493 | | |
| slow | 0.21 V | 0.477 | 0.474 | 0.474 | 0.474 | 0.474 | 0.266 to 0.682 | 0.30 % |
| fast | none | 0.492 | 0.481 | 0.481 | 0.481 | 0.481 | | |
| fast | 0.21 V | 0.389 | 0.356 | 0.356 | 0.356 | 0.356 | 0.158 to 0.559 | 1.34 % |
| slow-hot | none | 0.497 | 0.475 | 0.464 | 0.462 | 0.462 | | |
| slow-hot | 0.21 V | 0.486 | 0.467 | 0.467 | 0.467 | 0.467 | 0.261 to 0.673 | 0.22 % |
| fast-cold | none | 0.495 | 0.480 | 0.479 | 0.479 | 0.479 | | |
| fast-cold | 0.21 V | 0.462 | 0.455 | 0.455 | 0.455 | 0.455 | 0.250 to 0.664 | 0.61 % |

vout holds for 2 s at every corner, with and without the tone. The values without a tone match the operating point within 1 mV.

The bootstrapped gate reduced the shift under the tone from -150 to -158 mV (one unit with its gate on vpr, typical and slow) to -10 mV at typical and -19 mV at slow. At fast the shift is still -125 mV. The negative peak at fast reaches the OTA's lowest output level (f2 plus VDSAT of XMN4, about 0.26 V at 1.32 V and 70 C), so the stage clips and the PR2 current is no longer balanced. A coupling of 2/3 instead of 1/2 gave -105 mV at fast and +36 mV at typical, and a longer or narrower NMOS gate bias made the fast result slightly worse (-140 mV).

## Operating point at typical

tt, 1.2 V, 27 C. Currents in nA, voltages in V (magnitudes).

| device | role | I | VDS | VDSAT | VGS | region |
|---|---|---|---|---|---|---|
| XMB0 | ib2 diode | 250 | 0.342 | 0.111 | 0.342 | sat |
| XMB1 | tail | 150 | 0.357 | 0.111 | 0.342 | sat |
| XMB2 | sink bias | 127 | 1.031 | 0.111 | 0.342 | sat |
| XMB3 | NMOS cascode bias | 25 | 0.957 | 0.111 | 0.342 | sat |
| XMP5 | PMOS cascode bias diode | 24 | 0.554 | 0.206 | 0.554 | sat |
| XM1, XM2 | input pair | 75 | 0.712, 0.720 | 0.106 | 0.343 | sat, weak inversion, gm 2.3 uS |
| XMP1, XMP2 | PMOS load | 49 | 0.214 | 0.133 | 0.409 | sat |
| XMP3 | load cascode, diode side | 49 | 0.194 | 0.106 | 0.340 | sat |
| XMP4 | load cascode, output | 49 | 0.510 | 0.106 | 0.339 | sat |
| XMN0 | sink diode | 127 | 0.169 | 0.114 | 0.169 | sat |
| XMN5 | PMOS cascode bias sink | 24 | 0.646 | 0.111 | 0.169 | sat |
| XMN6 | NMOS cascode bias diode | 25 | 0.243 | 0.131 | 0.243 | sat |
| XMN1, XMN2 | folding sinks | 124, 123 | 0.131, 0.123 | 0.114 | 0.169 | sat |
| XMN3 | cascode, diode side | 49 | 0.660 | 0.109 | 0.112 | sat |
| XMN4 | cascode, output | 49 | 0.351 | 0.109 | 0.119 | sat |
| XR1A1 | PR2 | 0.0002 | 0.026 | 0.106 | 0.119 | conduction, 0.61 of I_F |
| XRGA1, XRGB1 | PR2 gate bias | fA | 0 | | 0 | off, gate at vpr + 0.1 mV |

Branch currents at typical: ib2 diode 250, tail 150, sink bias 127, cascode biases 25 and 24, output branches 2 x 49, total 674 nA against the 3 uA budget.

Slow (ss, 1.08 V, 0 C): the tail has 0.194 V (VDSAT 0.102), the sinks 0.121 and 0.118 V (0.104), the PMOS loads 0.197 V (0.122), XMN4 0.376 V (0.098). Every current source keeps at least 14 mV above VDSAT. The PR2 gate is 4.6 mV above vpr.

Fast (ff, 1.32 V, 70 C): XMP3 has 0.106 V against 0.121 V VDSAT and is mildly linear, which only moves the diode node of the mirror. The sinks have 0.144 and 0.133 V against 0.129 V, so the output can go down to about 0.26 V. The NMOS cascodes run at VGS of 0.02 to 0.03 V.

Slow-hot (ss, 1.08 V, 70 C): the sinks have 0.151 and 0.145 V against 0.129 V, the loads 0.250 V against 0.150 V.

## Against the targets

| item | target | result |
|---|---|---|
| vout held near vcm for seconds | every corner | met, 2 s with and without tone, through the fast settle |
| plain op at gmin 1e-15 | every corner | met for the cell with ideal bench sources, no .nodeset |
| Tian probe loop bench | every corner | met, benches/amp2_loop.sp |
| f_hi | 9 to 15 kHz, typical near 11.6 kHz | 9.96 to 12.46 kHz, typical 11.50 kHz |
| gain | near 12.6 | 12.32 to 12.46 |
| PM | 60 deg or more | 90.4 to 91.1 deg |
| current | 3 uA or less | 0.66 to 0.70 uA |
| vout DC | 50 mV at typical, 100 mV at slow and fast | -25 mV typical, -8 to -38 mV elsewhere |
| shift under a 0.21 V tone | as small as possible | -10 mV typical, -19 mV slow, -125 mV fast |
| noise, channel-referred | as low as the leakage allows | 5.0 to 6.2 uVrms |

## Files

| file | content |
|---|---|
| circuits/stage2.sp | stage2_ota, stage2_network and stage2 |
| gen/make_stage2.py | writes circuits/stage2.sp, its defaults are the delivered sizes (other options rebuild the variants tried) |
| benches/amp2_loop.sp | Tian probe loop bench, signoff form |
| benches/amp2_char.sp | operating point, closed-loop ac and noise |
| benches/amp2_drift.sp | 2 s drift and distortion through the fast settle |
| benches/hdr_slowhot.sp, benches/hdr_fastcold.sp | crossing corner headers |
| scripts/run_corners.sh | runs one bench at the five corners |
| sim/ | scratch decks and logs, including the runs of the first cut used for the diagnosis |

## Open problems

1. The PR2 corner is 1.3 to 9.4 Hz (first cut 0.7 to 4.6 Hz), well above the 0.05 Hz that the specification asks of PR2, so AMP2 will set the channel's low corner above the 1 Hz trim. One unit at C2fb = 0.25 pF gives about I_F/(2 pi Ut C2fb), or 8 Hz unloaded, and any longer chain saturates on the input leakage. A lower corner needs a larger C2fb (with a smaller C2in/C2fb share of the gain) or much less current into inn. The input pair cannot shrink without raising the noise, and the PR junction leakage at 70 C does not depend on this block.
2. At 70 C every PR unit collects 100 to 164 fA of junction leakage per terminal from its n-well, 0.3 to 0.5 of I_F. This also loads the input nodes of PR1 in stage1 and adds 15 to 25 pA to the 150-unit replica (against 49.5 pA of DAC current), so the replica vpr at hot corners will differ from the ideal values used here. This needs a look at the channel level.
3. Margin at slow-hot is the smallest. PR2 carries 0.17 pA at 39 mV, so it would saturate if the unit's current came out about 25 % lower than the replica's. Mismatch of the unit against the replica was not simulated.
4. At fast, a full 0.21 V peak at vout clips at the OTA's lower limit (about 0.26 V), which moves the vout mean by -125 mV under the tone and gives 1.3 % THD.
5. Noise is 5.0 to 6.2 uVrms channel-referred, set by the flicker noise of the 2 um2 pair. A larger pair would raise the gate current into inn above what one PR unit can carry.
6. The channel as a whole was not simulated. The cell converges with plain op with ideal sources for vpr (including vpr at 0 V), ib2 and vcm.

## Design failures met on the way

- Ten-unit PR2 and its copy on a floating vinp drifted to vout near 0 V. Cause: both chains saturated by 80 to 210 fA of pair gate current against 33 fA of chain capacity. Fix: vinp on vcm and a single-unit PR2.
- PR2 gates 60 to 70 mV above vpr at slow. Cause: the 0.3u PMOS gate bias cannot pass the units' gate current at ss and 0 C. Fix: NMOS gate bias.
- Wider PMOS gate bias (1u to 4u) latched at slow-hot. Cause: its own p+ junction leakage (about 1 pA) lifts the gate at 70 C. Fix: NMOS gate bias, whose leakage pulls the gate down.
- One PR unit with its gate on vpr shifted vout by -150 mV under the tone. Cause: conduction grows exponentially on the half-wave where vout is the source. Fix: gate coupled to half the output swing.
- Two units in series, or parallel units, latched at typical, fast and slow-hot. Cause: saturation by the pair's gate current, and by junction leakage that grows with the number of units. Fix: one unit.
- Tightening reltol and vntol on the first cut made its op fail. Cause: the saturated chains. Not pursued.
