# stage2 (AMP2), revision 3

This is the run record of stage2 from the schematic in circuits/stage2.sp. The channel figures come from the channel's benches, with stage1 extracted and every other block as its schematic.

## Design

AMP2 is a folded-cascode OTA with a thick-oxide input pair (XM1, XM2, sg13_hv_pmos 100u/0.5u in ten fingers) on a 225 nA tail, which puts the channel's upper corner near 11.6 kHz at typical. Every other transistor of the OTA is lv. The bias comes from the ib2 diode (XMB0, ten 25 nA units of 1u/2u), which the bias block sinks at 0.25 uA. C2in is 63 units of 0.1 pF from out1 and C2fb 5 units from fb2, and PR2 closes the DC loop from inn to vfb, a source-follower copy of vout about 0.2 V lower.

| Node | Function |
|---|---|
| inn | Inverting input. C2in, C2fb and PR2 (minus plates on inn), the gates of XM2 and XKA, the reset switch XSR |
| inp | Non-inverting input. Four PR units from vcm and 1 pF to vss |
| vfb | Follower output (XMF, 2u/2u at about 20 nA), one VGS below fb2 |
| r1 .. r3 | Inner nodes of PR2, each with 0.1 pF to vcm |
| gpr | Common gate of PR2 |
| inns | Output of the inn follower, equal to inn within a few mV |
| mid | Output of the midpoint follower, the average of inns and vfb |
| gdrv | Output of the gpr follower, equal to vpr within a few mV |
| hn | Gate of the hold sink |
| q1 .. q3 | Inner nodes of the input filter |

### PR2

PR2 is four sg13_hv_pmos units of 0.3u/54u in series, with their wells at vcm. The earlier chain of 192 units of 0.3u/1.5u lost its DC path at 70 C. Each inner node carries two p+ junctions to the vcm well, about 45 fS at ff, 70 C against 35 pS for a short unit, so the chain behaved as a lossy line about 28 units long, passed only 2.7 fS from end to end, and left AMP2 without DC feedback. The attenuation of such a line grows with the number of inner nodes, so the chain now has three.

gpr sits one unit VSG below mid, the average of inn and vfb, so the chain conducts 2 n (I_F/N) sinh(D/(2 n Ut)) for a drop D of either sign. The level is made as follows.

- The inn follower (XKA to XKN2, 25 nA) copies inn to inns. Its input device's tail follows inn, so nothing couples into inn. The midpoint follower must not sense inn directly, because its tail swings with vfb, and that swing reached inn through the gate capacitance of the sensing device and gave 0.64 % of second harmonic at vout.
- The midpoint follower (XPA to XPN2, 25 nA) is built like the gpr follower, with its sensing side split into one device on inns and one on vfb.
- The hold diode XHD is 40 PR2 units in parallel in a well tied to mid. It carries one replica unit current, copied from vpr by XHS and mirrored by XHN and XHM. Each PR2 unit then carries 1/40 of a replica unit's forward current, whatever the ratio between the long and the short unit, and the chain conducts like 160 replica units. The hold conducts about 15 pS, so gpr's DC level settles in a few hundred ms.

Above the hold's corner gpr follows vfb through 1 pF against 0.3 pF to vss and the gate capacitance of XHD and the chain, about 0.61 of vfb's swing at 1 kHz.

The units are long so that their VSG at fast stays above 2 Ut, where a diode's current is close to its forward current. With 0.3u/36u units the hold's VSG at fast was 56 mV, and PR2's corner ratio read 20.6 there against 27.5 at typical.

The inner nodes carry 0.1 pF each to vcm. Without them the gates kicked the few fF of each node by 40 to 75 mV when vpr, and with it gpr, fell during the fast settle, and the nodes relaxed only through the units, over several ms. The operating point solved from the power-up's levels then failed to converge at slow. The capacitors go to vcm rather than vss, so the nodes rise with vcm at power-up.

### Reset

The fast settle closes three thick-oxide NMOS switches of minimum size: across PR2 (XSR), gpr to gdrv (XSG) and inp to vcm (XSF). XSG drives gpr from the gpr follower (XOA to XON2, 25 nA), whose input is vpr, so vpr carries no load beyond one hv gate.

XSF has a thick-oxide PMOS partner (XSFP) on rstb, in the vcm well. Without it the charge that XSF released into inp at the end of the settle moved inp by a fraction of a mV, which AMP2's noise gain of 14.6 turned into 2 mV at vfb, and vfb ended the power-up 2 mV below inn.

The capacitors to vss of the input filter (XCF) and of gpr (XCD) have their minus plate on the pseudo-resistor node. cap_cmim puts its 55 mOhm in series with the plus plate, and ten plus plates on inp rounded its current balance so far that Newton diverged once inp was left free.

## Results

From the channel's benches on 2026-12-23 at code 96, stage1 extracted and stage2, bias and trimdac as their schematics. The crossing is ss, 70 C, 1.08 V. The ac and freedc rows, the leakage row at fast, the startup row at slow and the THD row at fast were run with the bias block's revision 3 (timer of 4.4 ms), the others with the 3 ms power-up before it.

| Figure | Bench | typical | slow | fast | crossing |
|---|---|---|---|---|---|
| gain (dB) | ac | 42.61 | 42.63 | 42.57 | 42.49 |
| upper corner (kHz) | ac | 11.23 | 11.69 | 10.22 | 9.37 |
| PR1 to PR2 corner ratio | ac | 24.1 | 26.6 | 23.6 | 31.7 |
| vout held (V) | freedc | 0.6426 | 0.6663 | 0.6069 | 0.5954 |
| vout free minus held (mV) | freedc | 2.1 | 1.3 | 4.5 | 6.2 |
| vout shift for 1 fA into inn (mV) | freedc | -7.1 | -7.6 | -5.6 | -10.5 |
| AMP2 phase margin (deg) | amp2_loop | 95.2 | 95.0 | 95.5 | not run |
| input noise (uVrms) | noise | 3.97 | 3.60 | 4.69 | not run |
| leakage into inn (% of n Ut/R2) | leakage | 4.6 | 1.0 | 11.1 | not run |
| vout at the end of the power-up against the free point (mV) | startup | -2.1 | -1.4 | -4.7 | not run |
| last time vout leaves 10 mV after the release (us) | startup | 76 | 528 | 74 | not run |

THD at 1.08 V (thd bench):

| Process | 0 C (%) | 70 C (%) | drift over the record, 0 C and 70 C (mV/s) |
|---|---|---|---|
| typical | 0.089 | 0.102 | 286, 189 |
| slow | 0.065 | 0.058 | 254, 166 |
| fast | 0.104 | 0.142 | 308, 257 |

At ff, 70 C, 1.08 V the ratio is 24.5 and vout's free level is 4.0 mV from the held one (-5.9 mV per fA). At typical the channel draws 20.96 uA (25.2 uW, power bench), and the transient gain is 42.61 dB (tran bench). The two new followers add 50 nA. The trim bench at typical, run before XSFP was added, trims to 0.999 Hz at code 105, and all 30 mismatch samples trim into range.

## Decks

| Deck | Content |
|---|---|
| benches/blocks/stage2_tran.sp | From the fast settle (released at 1 ms over 200 us) to 42 ms. A 15.4 mV, 1 kHz tone and a 1.54 mV, 10 kHz probe on out1 from 2 ms. Prints the level after the release, the drift, the gain at 1 and 10 kHz, the upper corner, THD and the swing |
| benches/blocks/stage2_leak.sp | Off current of the devices on inn at the settled op, against the forward current of one unit |
| benches/blocks/stage2_follower.sp | Operating point with the fast settle active. Prints the offset of the gpr follower and the levels of od and hn |
| benches/blocks/stage2_nodeset.inc | Starting point for the operating point with the fast settle active |

Run them with `python3 -m blocksim DECK --corner CORNER`. They were written for revision 2 and were not rerun for revision 3; stage2_leak.sp still scales its drop by 192 short units.

## Open items

- The leakage row misses at fast. Almost all of the current is the drain junction of XSR to the substrate, 0.49 fA against a capacity n Ut/R2 of 5.2 fA (n taken as 1). Two replacements failed. A 2u/0.45u hv PMOS switch on rstb with its well at vcm could not pull inn to vfb within the fast settle at slow, 0 C, and vout ended 164 mV from its level (release_vout 3000 us). A PMOS partner of XSR with its well at vdd, meant to return the same current through its p+ junction, drew 7.6 fA into inn, because that junction leaks far more at 0.8 V of reverse bias.
- vout drifts by 170 to 330 mV/s over the 12 ms THD record, against about 75 mV/s for revision 2 at typical, 0 C. Where it settles under the 0.21 V peak tone was not run (make thd-long).
- The channel's untrimmed low corner at typical moved from 0.960 to 0.917 Hz when the inner capacitors were added. The trim absorbs it.
- The crossing's ratio (31.7) sits highest for two reasons. The chain's three inner nodes still attenuate at 70 C, and the hold diode's drain junctions carry about 9 % of the hold current there, so its channel, and with it PR2, carries that much less.
- The model bench reads PR2 as the hv PMOS devices on gpr less the hold diode, each taken as one replica unit. With four long units that count is 4, where the chain conducts like 160 replica units (40 diode fingers times 4 units), so the model puts stage2's corner at 1.96 Hz and model_error reads 147.7 % at typical. The model has to take PR2's equivalent count from the hold diode's fingers times the chain's units.
