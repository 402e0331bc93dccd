# stage2 (AMP2), revision 2

This is the run record of stage2 from the schematic in circuits/stage2.sp. Every figure comes from the block alone with ideal parts around it, run with `python3 -m blocksim` on 2026-12-22 (UTC, runs past midnight dated 2026-12-23).

## Design

AMP2 is a folded-cascode OTA with a thick-oxide input pair (XM1, XM2, sg13_hv_pmos 100u/0.5u in ten fingers) on a 200 nA tail. Every other transistor of the OTA is lv. The bias comes from the ib2 diode (XMB0, five 50 nA units of 2u/2u), which the bias block sinks at 0.25 uA.

| Node | Function |
|---|---|
| inn | Inverting input. C2in (63 units of 0.1 pF) from out1, C2fb (5 units) from fb2, PR2 to vfb |
| inp | Non-inverting input. Four PR units from vcm and 1 pF to vss |
| vfb | Follower output (XMF, 2u/2u at about 20 nA), one VGS below fb2 |
| gpr | Common gate of the PR2 chain |
| r1 .. r191 | Interior nodes of the PR2 chain, from inn to vfb |
| q1 .. q3 | Interior nodes of the input filter |

PR2 is 192 PR units (sg13_hv_pmos 0.3u/1.5u, wells at vcm) in series. Their common gate gpr is held at vpr by two anti-parallel diode-connected PR units (XGA, XGB). It follows the output swing through 1 pF from vfb against 0.3 pF to vss, so the chain does not rectify the swing. The fast settle closes three thick-oxide NMOS switches of minimum size: across PR2 (XSR), gpr to vpr (XSG) and inp to vcm (XSF). rstb is not used inside the cell.

The switches are sg13_hv_nmos. A minimum lv NMOS with its gate at vss tunnels 47 fA from its drain at ff, 70 C, 1.08 V. Through 192 units that current moves vout by about 0.4 V. The hv NMOS of 0.3u/0.45u leaks 0.42 fA there and conducts 46 nS when closed at ss, 0 C.

The input filter uses four units and 1 pF instead of one unit and 2 pF. It gives the same thermal noise in 100 Hz to 12 kHz with half the capacitor area.

## Decks

| Deck | Content |
|---|---|
| benches/blocks/stage2_tran.sp | From the fast settle (released at 1 ms over 200 us) to 42 ms. A 15.4 mV, 1 kHz tone and a 1.54 mV, 10 kHz probe on out1 from 2 ms. Prints the level after the release, the drift, the gain at 1 and 10 kHz, the upper corner (first order, from the two gains), THD (harmonics 2 to 7) and the swing |
| benches/blocks/stage2_leak.sp | Off current of the devices on inn at the settled op, against the forward current of one unit |
| benches/blocks/stage2_nodeset.inc | Starting point for the operating point with the fast settle active |

vpr comes from a diode-connected replica of 77 PR units fed by 50 pA (0.65 pA per unit, 25 pS at VDS = 0), vcm from an ideal 3/8 vdd, ib2 from an ideal sink.

## Results

From benches/blocks/stage2_tran.sp.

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

## Open items

- The DC operating point with the fast settle released does not converge at gmin 1e-15. Newton and every stepping method fail as soon as inp is held only by the input filter, with or without complete nodesets, a larger itl1, a smaller pivtol, KLU or a larger abstol. The op converges with the fast settle active, so the decks start from that state and release it. As a result no ac deck was run: the Tian-probe phase margin, the PR2 corner and its ratio to PR1, and the leakage share from the DC drop across the whole chain are not measured (stage2_leak.sp gives the device currents instead).
- vout drifts by about -0.2 V/s at typical even without a tone. The chain draws about 0.1 pA from inn after the release, and the cause is not yet found. Tighter abstol and chgtol give the same drift, so it is not a tolerance effect.
- At slow, gpr rises 213 mV above vpr within 40 ms after the release, which makes PR2 far more resistive than intended.
- Offset over mismatch seeds, noise and the fast corner were not run.

## Leakage into inn

From benches/blocks/stage2_leak.sp at 70 C. The reset switch XSR is the only device on inn with a modelled leak. The drop is what that current alone puts across PR2.

| Figure | fast | slow_hot | fast_low |
|---|---|---|---|
| forward current of one unit (pA) | 0.65 | 0.65 | 0.65 |
| XSR off current (fA) | 0.49 | 0.44 | 0.42 |
| share of the forward current (%) | 0.076 | 0.068 | 0.066 |
| DC drop across PR2 (mV) | 4.3 | 3.8 | 3.7 |
