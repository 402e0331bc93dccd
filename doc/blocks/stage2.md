# stage2 (AMP2), revision 2

This is the run record of stage2 from the schematic in circuits/stage2.sp. The block figures come from the block alone with ideal parts around it, run with `python3 -m blocksim` on 2026-12-22 and 2026-12-23 (UTC). The channel figures come from the channel's ac bench.

## Design

AMP2 is a folded-cascode OTA with a thick-oxide input pair (XM1, XM2, sg13_hv_pmos 100u/0.5u in ten fingers) on a 225 nA tail, which puts the channel's upper corner near 11.6 kHz at typical. Every other transistor of the OTA is lv. The bias comes from the ib2 diode (XMB0, ten 25 nA units of 1u/2u), which the bias block sinks at 0.25 uA.

| Node | Function |
|---|---|
| inn | Inverting input. C2in (63 units of 0.1 pF) from out1, C2fb (5 units) from fb2, PR2 to vfb |
| inp | Non-inverting input. Four PR units from vcm and 1 pF to vss |
| vfb | Follower output (XMF, 2u/2u at about 20 nA), one VGS below fb2 |
| gpr | Common gate of the PR2 chain |
| gdrv | Output of the gpr follower, equal to vpr within a few mV |
| hn | Gate of the hold sink, one unit current |
| r1 .. r191 | Interior nodes of the PR2 chain, from inn to vfb |
| q1 .. q3 | Interior nodes of the input filter |

PR2 is 192 PR units (sg13_hv_pmos 0.3u/1.5u, wells at vcm) in series. Their common gate gpr follows the output swing through 1 pF from vfb against 0.3 pF to vss, so the chain does not rectify the swing. Its DC level is set in two ways.

- During the fast settle, XSG connects gpr to gdrv, the output of a small follower (XOA to XON2, 25 nA) whose input is vpr. The follower absorbs the charge that vfb pumps into gpr at power-up within a few us, so vpr carries no load beyond one hv gate and settles before the release.
- After the release, a diode-connected PR unit (XHD) from vfb holds gpr one unit VSG below vfb, which is vpr at DC. Its current, one unit current, is copied from vpr by a PR unit (XHS) and an hv NMOS mirror (XHN, XHM). The hold conducts about 18 pS, so gpr has a DC path, and the bootstrap works above about 2 Hz.

Note that gpr must not be reset to vpr directly. The 1.3 pF on gpr and the charge from vfb's rise must then drain through the 80 pA of the trim DAC, and vpr is still 70 mV (typical) to 200 mV (slow) high at the release. The fast settle closes three thick-oxide NMOS switches of minimum size: across PR2 (XSR), gpr to gdrv (XSG) and inp to vcm (XSF). rstb is not used inside the cell.

The switches are sg13_hv_nmos. A minimum lv NMOS with its gate at vss tunnels 47 fA from its drain at ff, 70 C, 1.08 V. Through 192 units that current moves vout by about 0.4 V. The hv NMOS of 0.3u/0.45u leaks 0.42 fA there and conducts 46 nS when closed at ss, 0 C.

The input filter uses four units and 1 pF instead of one unit and 2 pF. It gives the same thermal noise in 100 Hz to 12 kHz with half the capacitor area.

## Decks

| Deck | Content |
|---|---|
| benches/blocks/stage2_tran.sp | From the fast settle (released at 1 ms over 200 us) to 42 ms. A 15.4 mV, 1 kHz tone and a 1.54 mV, 10 kHz probe on out1 from 2 ms. Prints the level after the release, the drift, the gain at 1 and 10 kHz, the upper corner (first order, from the two gains), THD (harmonics 2 to 7) and the swing |
| benches/blocks/stage2_leak.sp | Off current of the devices on inn at the settled op, against the forward current of one unit |
| benches/blocks/stage2_follower.sp | Operating point with the fast settle active. Prints the offset of the gpr follower and the levels of od and hn |
| benches/blocks/stage2_nodeset.inc | Starting point for the operating point with the fast settle active |

vpr comes from a diode-connected replica of 77 PR units fed by 50 pA (0.65 pA per unit, 25 pS at VDS = 0), vcm from an ideal 3/8 vdd, ib2 from an ideal sink.

## Results

From benches/blocks/stage2_tran.sp, with the gpr reset to vpr and the 200 nA tail of the first cut.

| Figure | typical | slow | slow_hot | fast_cold | fast_low |
|---|---|---|---|---|---|
| vcm (V) | 0.450 | 0.405 | 0.405 | 0.405 | 0.405 |
| vout after the release (V) | 0.641 | 0.665 | 0.595 | 0.576 | 0.505 |
| vdd current (uA) | 0.756 | 0.735 | 0.754 | 0.751 | 0.772 |
| gain at 1 kHz (dB) | 21.80 | 21.83 | 21.72 | 21.83 | 21.73 |
| upper corner (kHz) | 10.8 | 11.4 | 9.05 | 12.2 | 9.6 |
| THD at 0.19 V peak (%) | 0.12 | 0.06 | 0.12 | 0.11 | 0.16 |
| vout range under the tone (V) | 0.432 to 0.837 | 0.457 to 0.863 | 0.393 to 0.790 | 0.373 to 0.780 | 0.309 to 0.707 |
| drift, 12 to 42 ms (mV/s) | -212 | -169 | -129 | -44 | 25 |
| drift without the tone (mV/s) | -193 | not run | not run | not run | not run |
| gpr minus vpr at 40 ms (mV) | -3.2 | +213 | -2.4 | +1.3 | -14 |

The tone reaches 0.19 V peak at vout rather than 0.21 V, because the gain is 12.3 and not 13.6.

## Channel figures

From the channel's ac bench (benches/ac.sp, code 96) on 2026-12-23, schematic. Slow and fast are the sign-off runs. The sign-off power-up aborted at typical with a timestep too small at 1.115 ms, when the bias block's timer trips, so the typical figures come from the same power-up deck with the step limited to 0.5 us. The same abort appears with a 1 fF change anywhere in stage2, so it is not caused by the new devices.

| Figure | typical | slow | fast |
|---|---|---|---|
| gain (dB) | 42.63 | 42.64 | 42.58 |
| upper corner (kHz) | 11.21 | 11.69 | 10.20 |
| stage2 low corner (Hz) | 0.0502 | 0.0939 | 0.0480 |
| PR1 to PR2 corner ratio | 19.2 | 9.7 | 27.1 |
| vout (V) | 0.642 | 0.665 | 0.607 |
| leakage into inn of stage2 (%) | 5.9 | 4.4 | 1.6 |
| gpr minus vpr at 3 ms (mV) | -0.4 | +4.8 | -4.3 |
| middle of PR2 (r96) minus vfb at 3 ms (mV) | -59 | -87 | -11 |

From benches/blocks/stage2_tran.sp on 2026-12-23, with the follower and the hold:

| Figure | typical | slow |
|---|---|---|
| vout after the release (V) | 0.641 | 0.665 |
| vdd current (uA) | 0.782 | 0.761 |
| gain at 1 kHz (dB) | 21.82 | 21.85 |
| upper corner (kHz) | 11.8 | 12.4 |
| THD at 0.19 V peak (%) | 0.11 | 0.06 |
| drift, 12 to 42 ms (mV/s) | -212 | -70 |
| gpr minus vpr, 32 to 42 ms, under the tone (mV) | +1.4 | +16.5 |

From benches/blocks/stage2_follower.sp the follower's offset is -0.2 mV (typical), -3.5 mV (fast), -0.3 mV (slow_hot), +0.2 mV (fast_cold) and -2.6 mV (fast_low). At slow that deck's operating point lands on a false solution with vpr above vcm, so the slow offset is taken from the channel's power-up instead (+4.8 mV at 3 ms). The rise of gpr under the tone at slow is the hold diode rectifying its share of the swing (about 50 mV peak), which makes PR2 more resistive while the tone lasts and moves no charge into inn.

## Open items

- The interior of PR2 is not at the level of its ends when the power-up ends. After 3 ms r2 to r190 sit flat at 59 mV (typical), 87 mV (slow) and 11 mV (fast) below inn and vfb, and relax only through the whole chain, in a time of the order of a second. The ac bench holds them there, so its PR2 corner and ratio are taken at a point where the end units carry current into the interior. This is also the cause of the vout drift of about -0.2 V/s at typical, with or without the tone. Grounding gpr during the fast settle did not cure it: the chain still had not equalized at slow by the release, and gpr's rise to vpr then kicked the interior up by about 0.3 of that rise.
- The PR1 to PR2 ratio is under 20 at typical (19.2) and slow (9.7) in the ac bench, for the reason above.
- The DC operating point of the block deck with the fast settle released does not converge at gmin 1e-15, so the block decks start from the fast settle and release it.
- Offset over mismatch seeds, noise, the Tian-probe phase margin and the crossings were not run.

## Leakage into inn

From benches/blocks/stage2_leak.sp at 70 C. The reset switch XSR is the only device on inn with a modelled leak. The drop is what that current alone puts across PR2.

| Figure | fast | slow_hot | fast_low |
|---|---|---|---|
| forward current of one unit (pA) | 0.65 | 0.65 | 0.65 |
| XSR off current (fA) | 0.49 | 0.44 | 0.42 |
| share of the forward current (%) | 0.076 | 0.068 | 0.066 |
| DC drop across PR2 (mV) | 4.3 | 3.8 | 3.7 |
