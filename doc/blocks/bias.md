# Bias block (revision 2)

The bias block mirrors the tester's 1.00 uA on ibias into cascoded NMOS sinks on ib1, ib2 and idac, makes vcm at 3/8 of the supply, and drives rst and rstb for the power-on fast settle. Every figure below is from the schematic (circuits/bias.sp), simulated with the block decks named in each section, on 2026-12-22 for the vcm buffer stability and the mismatch table and on 2026-12-23 for the rest.

## Design

ibias feeds a PMOS diode (XMP0) drawn from vdd. A copy of 0.5 uA (XMP1) feeds a stacked-diode NMOS reference of 40 fingers of 0.3/12 um (XMN0 under XMNC0). The sinks are copies of that finger with their own cascodes, so their lower devices run at the VDS of the reference. The finger is narrow and long so that its VGS stays near 4 Ut at fast, 70 C. A 1/4 um finger sits at 0.07 V there and its copies gain 5 % from their higher drain voltage.

| sink | fingers | nominal |
|---|---|---|
| ib1 | 80 | 1.00 uA |
| ib2 | 20 | 0.25 uA |
| idac | 1 | 12.5 nA |
| timer reference (pt) | 1 | 12.5 nA |
| rst ramp | 1 | 12.5 nA |

vcm comes from eight equal lv PMOS diodes in series from vdd to vss, each in its own n-well tied to its source. The ladder runs in deep weak inversion (0.13 nA at slow, 0.12 uA at fast, 1.32 V), so its taps are about 1 GOhm at slow and are loaded only by hv gates, which have no modelled tunnelling current. A symmetrical OTA with an hv input pair (XMA1, XMA2, 25 nA each) buffers tap l3 onto vcm, with outputs at ten times the branch current. The NMOS output has a stacked-diode cascode, so the buffer's systematic offset stays within 2.6 mV. The 250 nA output charges AMP1's 48 pF input node through its reset switch in about 60 us. vcm carries 7.2 pF of cap_cmim, which also sets the buffer's dominant pole.

The fast settle is a 1 nA source (XMT0) into 2.4 pF on vt. A current-starved comparator with an hv pair compares vt against vcm. Its input on vt is twice as wide as the one on vcm, so equal inputs during the supply ramp read as "running". The comparator does not use a ladder tap, because the step of its tail at the release would kick a 1 GOhm node and, through the ladder, vcm. Two current-starved inverters give doneb and release. doneb is pulled down through one finger of the NMOS reference (XMI4, 12.5 nA) into 0.16 pF, and release is pulled up by 4 nA into 60 fF, so each edge takes about 15 us. rst is held at vdd by XMS0 until release rises, then a cascoded 12.5 nA sink discharges 2.4 pF. rstb is held at vss by XMB0 while doneb is high, then 4 nA charges 0.8 pF. Only vt's threshold depends on vcm; the rst and rstb levels are the rails.

Every stage of the timer is limited by a current source of 12.5 nA or less, so there is no crowbar current while vt creeps through the threshold. The two inverters draw their current in opposite phases.

The edge capacitors on doneb (XCDB) and release (XCR) are there for the simulator. Without them both nodes carry only a few fF and switch within about 1 us at a gain of thousands. The channel transients (2 us maximum step, method=gear, reltol=1e-4) then stopped on the doneb edge with "timestep too small", reported on ibias or vin, at typical and at 1.08 V with 0 C or 70 C. Whether it failed changed with the maximum step, the sink and the shunt capacitance, and it failed with every reset switch disconnected. A capacitor alone on doneb cured it but drew its charge from vdd within 4 us, which moved the block's supply current by up to 10.7 % at the release. The 12.5 nA limit in the pull-down sets the slew instead. XCDB returns to vdd, so doneb rises with the supply ramp, which is its power-up state. Once the timer has expired, a keeper (XMT1, limited to 12.5 nA by XMT2) holds vt at vdd. Without it vt is fed only by its 1 nA source, and the operating point fails at fast_cold and at some mismatch samples at fast.

Off-state leakage sets two choices. The NMOS hold-downs and the inverter pull-downs are three 0.15/0.13 um devices in series, which leak under 1 pA at fast, 70 C against 40 pA for one 10 um long device (short lv devices have a higher threshold). The PMOS hold-up XMS0 is one 0.15/10 um device (4 pA at fast, where three short devices leak 67 pA).

hv PMOS is used off the pseudo-resistor nodes in two places, the buffer pair and the comparator pair, because their gates sit on nodes of 1 GOhm (the ladder tap) or on a 1 nA timing node, where lv gate tunnelling of a few pA would move the level.

## Operating point

Deck benches/blocks/bias_op.sp. The sinks are loaded by lv PMOS diodes from vdd, and the tester sink scales with the supply (1.00 uA at the set supply). No nodeset is used. The operating point converges to the settled state (rst below 3 mV, rstb within 1 mV of vdd, doneb below 20 mV) at every corner and crossing. Before the edge capacitors and XMI4 were added it also converged in 30 mismatch samples (seeds 1 to 30) at each corner and crossing, 186 runs in all. With them, seeds 1 to 10 at fast and at fast_cold have been rerun and converge. The other samples have not been rerun.

| corner | ib1 (uA) | ib2 (uA) | idac (nA) | vcm (V) | vcm/vdd | buffer offset (mV) | own supply current (uA) |
|---|---|---|---|---|---|---|---|
| typical | 1.015 | 0.2538 | 12.70 | 0.4509 | 0.3758 | 0.9 | 1.86 |
| slow | 1.003 | 0.2506 | 12.54 | 0.4057 | 0.3756 | 0.7 | 1.84 |
| fast | 1.031 | 0.2576 | 12.90 | 0.4976 | 0.3769 | 2.6 | 2.02 |
| slow_hot | 1.008 | 0.2521 | 12.62 | 0.4060 | 0.3759 | 1.0 | 1.86 |
| fast_cold | 1.017 | 0.2542 | 12.72 | 0.4058 | 0.3757 | 0.8 | 1.86 |
| fast_low | 1.025 | 0.2563 | 12.83 | 0.4074 | 0.3772 | 2.4 | 1.94 |

The own supply current includes ibias's 1 uA and excludes ib1, ib2 and idac, which are counted by the receiving blocks.

| headroom at slow | V |
|---|---|
| buffer tail source (XMA0) | 0.123 |
| buffer output sink (XMA5, XMA6) | 0.198 |
| ib1 sink, lower device and cascode | 0.28 and 0.38 |

Mismatch, 30 samples per corner:

| corner | ib1 mean / sigma (uA) | idac mean / sigma (nA) | buffer offset mean / sigma (mV) | vcm range of the samples (V) |
|---|---|---|---|---|
| typical | 1.018 / 0.014 | 12.74 / 0.69 | 2.2 / 4.5 | 0.444 to 0.461 |
| slow | 1.005 / 0.014 | 12.60 / 0.75 | 1.9 / 4.5 | 0.399 to 0.416 |
| fast | 1.033 / 0.012 | 12.92 / 0.61 | 4.0 / 4.5 | 0.491 to 0.508 |

## vcm buffer stability

Deck benches/blocks/bias_vcm_ac.sp drives an AC current into vcm and compares the output impedance with that of the 7.2 pF alone. The peak of that ratio is 0.6 dB at typical, -1.8 dB at slow, 0.7 dB at fast, -0.5 dB at slow_hot, 1.6 dB at fast_cold and 0.9 dB at fast_low. The output resistance at 10 Hz is 0.14 to 0.18 MOhm. A loop-gain run with the feedback gate broken by a series source (a scratch copy of the netlist, not kept) gave a phase margin of 58 degrees at typical, 79 at slow, 71 at fast, 61 at slow_hot, 55 at fast_cold and 70 at fast_low, at 68 to 130 kHz.

## Power-up and release

Deck benches/blocks/bias_startup.sp. The supply ramps from 0 in 10 us with the tester sink. A reset switch pair (0.15/0.13 um) connects a 48 pF node to vcm, as AMP1's input node will be.

| corner | within 5 % from (us) | own supply deviation after 100 us (%) | rst high time (ms) | rst fall, 90 to 10 % (us) | rstb rise, 10 to 90 % (us) | vcm excursion after release (mV) |
|---|---|---|---|---|---|---|
| typical | 68 | 2.7 | 1.17 | 184 | 182 | 0.006 |
| slow | 73 | 3.0 | 1.18 | 185 | 183 | 0.15 |
| fast | 67 | 2.5 | 1.13 | 181 | 181 | 0.011 |
| slow_hot | 66 | 2.6 | 1.20 | 183 | 182 | 0.004 |
| fast_cold | 61 | 2.7 | 0.95 | 149 | 148 | 0.007 |
| fast_low | 59 | 2.6 | 0.95 | 148 | 149 | 0.009 |

"Within 5 % from" is the last time that ib1, ib2, idac or the block's own supply current leaves 5 % of its final value. ib1, ib2 and idac settle with the supply ramp. The own supply current settles once the vcm buffer has charged the 48 pF node. It then moves by up to 3.0 % at the release, for about 200 us, mostly from the keeper and the rstb ramp. rst is at vdd from the end of the supply ramp until the timer expires, at every corner.

The deck runs with method=gear and reltol=1e-4. With the default reltol and a 2 us step limit, the typical and fast_cold runs stopped at the release with "timestep too small" on node ibias.

## Release inside the channel

Deck benches/blocks/bias_release.sp powers up the whole channel (code 96, supply-scaled tester sink) with the options of the channel benches: method=gear, reltol=1e-4, a 2 us step limit and no shunt capacitance. It runs to 1.6 ms, past the end of the rst ramp.

| corner | doneb fall, 90 to 10 % (us) | release rise, 10 to 90 % (us) | rst high time (ms) | rst fall (us) | rstb rise (us) | rst lowest, 20 to 500 us (V) | rstb highest, 0 to 500 us (mV) |
|---|---|---|---|---|---|---|---|
| typical | 18.4 | 16.2 | 1.17 | 184 | 196 | 1.198 | 0.32 |
| slow | 19.2 | 15.4 | 1.18 | 184 | 195 | 1.066 | 0.36 |
| fast | 17.4 | 16.8 | 1.13 | 180 | 196 | 1.318 | 0.36 |
| slow_hot | 19.7 | 15.6 | 1.20 | 183 | 194 | 1.036 | 0.33 |
| fast_cold | 14.8 | 13.7 | 0.95 | 149 | 160 | 1.080 | 0.30 |
| fast_low | 15.3 | 13.8 | 0.95 | 148 | 161 | 1.076 | 0.37 |
| tt, 0 C, 1.08 V | 17.0 | 14.5 | 1.06 | 166 | 177 | 1.077 | 0.33 |
| tt, 70 C, 1.08 V | 17.6 | 14.7 | 1.08 | 166 | 177 | 1.069 | 0.32 |

Every run completes. Copies of the deck with an ideal 1 uA sink in place of the supply-scaled one, at a 2 us and at a 1 us step limit, also complete at these eight conditions. rstb rises more slowly here than in the block deck because it also drives the gates of AMP1's reset switches.

## Known limits

The timing node discharges only through the junction of XMT0 when the supply is removed. A power cycle shorter than that discharge gives a shorter hold time. This has not been simulated.

The buffer offset (4.5 mV sigma) is the largest part of the vcm error. At slow, the 3-sigma band is 0.393 to 0.420 V against the window of about 0.377 to 0.422 V that AMP1's tail and the replica's sink leave.
