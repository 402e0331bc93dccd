# Bias block (revision 3)

The bias block mirrors the tester's 1.00 uA on ibias into cascoded NMOS sinks on ib1, ib2 and idac, makes vcm at 3/8 of the supply, and drives rst and rstb for the fast settle. The fast settle is started by supply-good after power-up and by the settle pin at any time. Every figure below is from the schematic (circuits/bias.sp), simulated with the block decks named in each section. The vcm buffer stability and the mismatch table of the operating point are from revision 2 and have not been rerun.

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

Supply-good compares the drop of the top ladder diode (vdd - l7, exactly vdd/8) with n Ut ln 19. An hv NMOS pair in weak inversion has one device on vdd (XMG1) and one on l7 (XMG2), and its PMOS load mirrors XMG2's current 19 times onto XMG1's drain. The pair's output go falls once XMG1 carries 19 times XMG2's current, that is once vdd/8 exceeds n Ut ln 19. The level is therefore about 0.81 V at 27 C and proportional to absolute temperature, with no threshold voltage or resistor in it. A gain stage (XMH1, limited to 25 nA against a 12.5 nA pull-down) gives good, and a current-starved inverter gives goodb. goodb rises with the supply through its capacitor to vdd and holds the timing capacitor discharged through three short NMOS devices (XMT4 to XMT6) until the level is passed.

A level from ibias and rppd was not used. The tester's sink in the testbenches scales with the supply during a ramp, so an I R level compared with a fraction of vdd has no trip point there, and rppd alone spreads by 10 % with the passives. Threshold voltages spread by 30 % or more between ss, 0 C and ff, 70 C. The ratio 19 sits in the load and not in the pair, so the 1 GOhm tap carries one 64 um2 gate. With the ratio in the pair (one device against twenty on l7, about 3 pF of gate) the tap lagged a 1 ms ramp so far that supply-good fired at 0.44 V.

Once goodb has fallen, vt charges at about 0.5 nA (two fingers of the pt diode in series, XMT0 and XMT3) into 4.6 pF. A current-starved comparator with an hv pair compares vt against vcm. Its input on vt is twice as wide as the one on vcm, so equal inputs during the supply ramp read as "running". The comparator does not use a ladder tap, because the step of its tail at the release would kick a 1 GOhm node and, through the ladder, vcm. Two current-starved inverters give doneb and release. doneb is pulled down through one finger of the NMOS reference (XMI4, 12.5 nA) into 0.16 pF, and release is pulled up by 4 nA into 60 fF, so each edge takes about 15 us. rst is held at vdd by XMS0 until release rises, then a cascoded 12.5 nA sink discharges 2.4 pF. rstb is held at vss while doneb is high, then 4 nA charges 0.8 pF. The time to the threshold is proportional to vcm over the charging current, so it follows the supply and the capacitor corner.

The settle pin acts on the last stage only. Three short NMOS devices on settle pull release down (XMJ4 to XMJ6), three more pull rstb down (XMB5 to XMB7), and a PMOS on settle (XMB8) opens rstb's charging path. release is then the NOR of doneb and settle, so the reset is asserted while either the timer runs or settle is high. When settle falls with the timer expired, release rises at 4 nA and rst and rstb ramp exactly as after power-up, with no timer in the path.

Every stage of the timer is limited by a current source of 12.5 nA or less, so there is no crowbar current while vt creeps through the threshold. The two inverters draw their current in opposite phases.

The edge capacitors on doneb (XCDB) and release (XCR) are there for the simulator. Without them both nodes carry only a few fF and switch within about 1 us at a gain of thousands. The channel transients (2 us maximum step, method=gear, reltol=1e-4) then stopped on the doneb edge with "timestep too small", reported on ibias or vin, at typical and at 1.08 V with 0 C or 70 C. Whether it failed changed with the maximum step, the sink and the shunt capacitance, and it failed with every reset switch disconnected. A capacitor alone on doneb cured it but drew its charge from vdd within 4 us, which moved the block's supply current by up to 10.7 % at the release. The 12.5 nA limit in the pull-down sets the slew instead. XCDB returns to vdd, so doneb rises with the supply ramp, which is its power-up state. Once the timer has expired, a keeper (XMT1, limited to 12.5 nA by XMT2) holds vt at vdd. Without it vt is fed only by its 1 nA source, and the operating point fails at fast_cold and at some mismatch samples at fast.

Off-state leakage sets two choices. The NMOS hold-downs and the inverter pull-downs are three 0.15/0.13 um devices in series, which leak under 1 pA at fast, 70 C against 40 pA for one 10 um long device (short lv devices have a higher threshold). The PMOS hold-up XMS0 is one 0.15/10 um device (4 pA at fast, where three short devices leak 67 pA).

Thick-oxide devices are used off the pseudo-resistor nodes in three places: the buffer pair, the timer's comparator pair and the supply-good pair (hv NMOS). Their gates sit on nodes of 1 GOhm (the ladder taps) or on a 0.5 nA timing node, where lv gate tunnelling of a few pA would move the level.

## Supply-good level

Deck benches/blocks/bias_supplygood.sp sweeps the supply at DC with a fixed 1 uA sink on ibias and reads the supply at which good crosses half the supply. The level hardly depends on the bias current: in an earlier sizing of the same comparator it moved by 1.3 mV at typical between the fixed sink and the scaled sink of the testbenches. The passives do not enter.

| process | 0 C (V) | 27 C (V) | 70 C (V) |
|---|---|---|---|
| ss | 0.744 | 0.814 | 0.930 |
| tt | 0.735 | 0.806 | 0.926 to 0.928 |
| ff | 0.728 | 0.801 | 0.925 |

Each cell holds the three passive corners (wcs, typ, bcs), which differ by under 2.5 mV. The highest level is 0.930 V, at ss, 70 C, wcs. Eight mismatch samples at slow_hot (ss, 70 C) read 0.914 to 0.953 V against 0.930 V nominal, about 14 mV of sigma, so a few percent of dies exceed 0.95 V. The pair (64 um2 per side) and the 2 um by 2 um mirror units set that spread. The pair at 128 um2 per side gave about 10 mV but let the tap lag a 10 ms ramp by 80 mV at slow.

On a ramp the level is read from the transient as the supply at goodb's fall (deck benches/blocks/bias_ramp.sp). The tap lags a fast ramp most at slow, where the ladder carries least current.

| corner | DC (V) | 10 ms ramp (V) | 1 ms ramp (V) |
|---|---|---|---|
| typical | 0.806 | 0.815 | 0.848 |
| slow | 0.744 | 0.726 | 0.532 |
| fast | 0.925 | 0.924 | 0.962 |
| slow_hot | 0.930 | 0.936 | 0.973 |
| fast_cold | 0.728 | 0.734 | 0.762 |
| fast_low | 0.925 | 0.921 | 0.950 |

At slow a 1 ms ramp fires supply-good at 0.53 V. The release still comes 3.9 ms after the end of that ramp, because the timer is longer than the ramp.

## Operating point

Deck benches/blocks/bias_op.sp. The sinks are loaded by lv PMOS diodes from vdd, and the tester sink scales with the supply (1.00 uA at the set supply). No nodeset is used. With the supply-good comparator the operating point converges to the settled state (rst below 3 mV, rstb within 1 mV of vdd, vt at vdd) at typical, slow and slow_hot, with own supply currents of 1.91, 1.89 and 1.90 uA. At fast, fast_cold and fast_low it does not converge without a starting guess (see Known limits). The table below is from revision 2, before the supply-good comparator added about 50 nA, and the mismatch samples have not been rerun.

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

Deck benches/blocks/bias_startup.sp. The supply ramps from 0 in 10 us (parameter tramp) with the supply-scaled tester sink. A reset switch pair (0.15/0.13 um) connects a 48 pF node to vcm, as AMP1's input node will be. Supply-good fires 25 to 30 us after the start, once the bias is up.

| corner | within 5 % from (us) | own supply deviation after 100 us (%) | own supply current (uA) | supply-good to release (ms) | rst fall, 90 to 10 % (us) | rstb rise, 10 to 90 % (us) | vcm excursion after release (mV) |
|---|---|---|---|---|---|---|---|
| typical | 70 | 2.6 | 1.91 | 4.27 | 184 | 183 | 0.005 |
| slow | 76 | 2.9 | 1.89 | 4.30 | 185 | 183 | 0.15 |
| fast | 68 | 2.4 | 2.07 | 4.48 | 181 | 184 | 0.006 |
| slow_hot | 68 | 2.5 | 1.90 | 4.36 | 183 | 182 | 0.002 |
| fast_cold | 63 | 2.6 | 1.91 | 3.45 | 149 | 148 | 0.006 |
| fast_low | 60 | 2.5 | 1.99 | 3.76 | 148 | 151 | 0.005 |

"Within 5 % from" is the last time that ib1, ib2, idac or the block's own supply current leaves 5 % of its final value. The own supply current then moves by up to 2.9 % at the release, for about 200 us, mostly from the keeper and the rstb ramp. The timer is shortest at fast_cold and fast_low, where the supply (1.08 V) and the capacitor (bcs) are both low.

Deck benches/blocks/bias_ramp.sp ramps the supply over 1 ms and over 10 ms. The release must start after the end of the ramp.

| corner | 1 ms: supply-good to release (ms) | 1 ms: release after the ramp's end (ms) | 10 ms: supply-good to release (ms) | 10 ms: release after the ramp's end (ms) |
|---|---|---|---|---|
| typical | 4.32 | 4.02 | 4.80 | 1.59 |
| slow | 4.43 | 3.92 | 4.85 | 1.58 |
| fast | 4.51 | 4.24 | 4.95 | 1.95 |
| slow_hot | 4.36 | 4.26 | 4.45 | 3.12 |
| fast_cold | 3.50 | 3.20 | 3.98 | 0.78 |
| fast_low | 3.77 | 3.65 | 3.87 | 2.40 |

On a 10 ms ramp the timer runs partly while the supply still rises, with vcm and the scaled sink's current following it, so it is up to 0.5 ms longer than after a fast ramp. A supply that ramps more slowly than 10 ms must be covered by holding settle high.

## Settle pin

Deck benches/blocks/bias_settle.sp powers the block up and pulses settle (through 1 kOhm) from 1.0 to 1.5 ms, while the timer runs, and from 5.2 to 5.7 ms, after the release.

| corner | rst during the first pulse, lowest (V) | rst to 90 % after the rise (us) | rstb to 10 % after the rise (us) | release start after the fall (us) | rst fall (us) | rstb rise (us) | vcm excursion (mV) |
|---|---|---|---|---|---|---|---|
| typical | 1.198 | 6.3 | 0.69 | 33 | 184 | 183 | 0.36 |
| slow | 1.066 | 8.7 | 0.84 | 31 | 185 | 183 | 0.98 |
| fast | 1.318 | 5.3 | 0.56 | 35 | 181 | 183 | 0.19 |
| slow_hot | 1.033 | 10.7 | 0.82 | 30 | 183 | 182 | 0.34 |
| fast_cold | 1.079 | 5.4 | 0.67 | 27 | 149 | 148 | 0.36 |
| fast_low | 1.076 | 6.5 | 0.64 | 27 | 148 | 151 | 0.17 |

The first pulse leaves the power-on settle untouched: rst stays at the supply and the timer ends at its usual time. The vcm excursion is the 48 pF node being reconnected to vcm.

## Supply ramps inside the channel

Deck benches/blocks/bias_channel_ramp.sp powers up the whole channel (code 96, supply-scaled tester sink, schematic of every leaf, 1 us step) from ramps of 10 us, 1 ms and 10 ms, and reads AMP1's inputs, out1 and vout 5 ms after the end of each ramp and again 1 ms later.

| corner | ramp | release after the ramp's end (ms) | inn (V) | inp (V) | out1 (V) | vout (V) | largest drift in the next 1 ms (mV) |
|---|---|---|---|---|---|---|---|
| typical | 10 us | 4.29 | 0.45107 | 0.45104 | 0.45096 | 0.64332 | 0.29 (vout) |
| typical | 1 ms | 4.02 | 0.45108 | 0.45104 | 0.45096 | 0.64347 | 0.21 (vout) |
| typical | 10 ms | 1.59 | 0.45111 | 0.45108 | 0.45098 | 0.64399 | 0.38 (vout) |
| slow | 10 us | 4.32 | 0.40580 | 0.40580 | 0.40581 | 0.66657 | 0.06 (vout) |
| slow | 1 ms | 3.92 | 0.40580 | 0.40580 | 0.40580 | 0.66659 | 0.07 (vout) |
| slow | 10 ms | 1.58 | 0.40581 | 0.40580 | 0.40579 | 0.66675 | 0.02 (vout) |
| fast | 10 us | 4.49 | 0.49778 | 0.49771 | 0.49765 | 0.60727 | 0.04 (vout) |
| fast | 1 ms | 4.24 | 0.49778 | 0.49772 | 0.49764 | 0.60727 | 0.02 (inn) |
| fast | 10 ms | 1.95 | 0.49782 | 0.49776 | 0.49765 | 0.60717 | 0.08 (vout) |

At each corner the three ramps end within 0.05 mV of each other on AMP1's inputs, 0.03 mV on out1 and 0.7 mV on vout. These levels are compared with one another and not yet with an operating point solved from the settled state, because the project's power-up before each bench still stops at 3 ms.

Deck benches/blocks/bias_channel_settle.sp steps vin by 50 mV at 5.5 ms and raises settle from 5.5 to 6.0 ms. At typical and fast vout never leaves 10 mV of its level before the step after settle's fall, and 2 ms after the fall it sits 0.09 mV (typical) and 0.05 mV (fast) from it. out1 rises by 6 mV (typical) and 21 mV (fast) during the first microseconds, before rst has closed the switches. The slow run stopped with "timestep too small" on node ibias at 5.514 ms, 14 us after settle's rise, at a 1 us and again at a 0.5 us step, so the recovery at slow is not yet shown.

Deck benches/blocks/bias_release.sp (the channel's release at a 2 us step) now runs to 5 ms. It has not been rerun with the new timer.

## Known limits

The operating point of benches/blocks/bias_op.sp, solved without a nodeset, converges to the settled state (rst below 3 mV, rstb at the supply, vt at the supply) at typical, slow and slow_hot. At fast, fast_cold and fast_low every stepping method fails and ngspice falls back to a transient operating point, which ends with the timer still running. Started from the levels at the end of a power-up (every node set, Newton only, no stepping), the operating point at fast converges to the settled state.

The timing node discharges only through the junction of XMT0 and the supply-good hold when the supply is removed. A power cycle that leaves the supply above the supply-good level gives no new settle. This has not been simulated.

The buffer offset (4.5 mV sigma) is the largest part of the vcm error. At slow, the 3-sigma band is 0.393 to 0.420 V against the window of about 0.377 to 0.422 V that AMP1's tail and the replica's sink leave.
