Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
were given the requirements and the plan and worked concrete failing cases through
it. A second review added two cases on the power-on fast settle, and the first
transistor cut added five more (K1 to K5). Revision 2 of the plan answered K1
to K4 with thick-oxide devices on every gate that touches a pseudo-resistor
node, and a review of revision 2 added V1 to V6. A review of the signed-off
revision 2, with runs of its own, added W1 to W5, and a review of revision 3
added X1 to X5, and a review of the documents Y1. No limit of the specification was eased to answer any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - AMP2 sized by f = gm2/(2 pi 12.6 C_L) closes its loop at beta gm2/(2 pi C_Leff) with 1/beta of 13.6 or more, so 1.9 uS gives 9.97 kHz at typical and 8.9 kHz at the fast corner.
     - high
     - gm2 = 2 pi f_hi C_Leff / beta, counting C2fb, C2in, the input gate and the output wiring; the typical corner is centred near 11.6 kHz.
     - ac bench, row f_high at every corner; crossing runs (slow and 70 C, fast and 0 C at 1.08 V) before the corners close. In ``make crossings`` of 2026-12-23 on the schematic the upper corner was 9.36 kHz at slow, 70 C and 12.74 kHz at fast, 0 C.
   * - B2
     - A noise budget of 4 uVrms at 30 uA gives NEF 7.8, so the NEF stretch row of 6 cannot be met by the plan's own numbers.
     - medium
     - Budget 3.0 uVrms, AMP2's folding sinks long or degenerated.
     - noise bench, rows noise and nef.
   * - B3
     - With 2 pF at the AMP1 input gate the noise gain is 1.27, not under 1.2.
     - medium
     - 1.2 pF or less on each AMP1 input node. Not met: see K2.
     - stage1 operating point at the slow corner; noise bench.
   * - B4
     - The pseudo-resistor law n Ut/I puts 1 Hz at code 74, outside the 80 to 120 window.
     - medium
     - PR1 = 2 Ut/(k I_DAC), replica about 15,000 times one PR1 unit.
     - trim bench prints the code at every corner (row trim_code, 16 to 250); model bench, row model_code_typical (80 to 120). In ``make trim-mc`` of 2026-12-23 on the schematic, 200 samples at slow, 1.08 V, 0 C all trimmed into range with codes 60 to 239.
   * - R1
     - Pulling VPR to vss makes the replica (source at VCM) conduct from VCM to vss during the fast settle; VCM sags and AMP1's inputs recover at pA rates, so mismatch in PR1 drifts the output into clipping.
     - high
     - The replica reaches vpr through an NMOS held off while settle is high. At fast, vcm then moves 2.3 mV instead of 205 mV.
     - startup bench (VCM, out1 and vout records through the settle at every corner). In ``make startup-mc`` of 2026-12-23 on the schematic, 30 samples each at fast and slow, vcm ended at 0.486 to 0.508 V (fast) and 0.394 to 0.416 V (slow), and no sample's out1 left its settled level by more than 10 mV after 80 us (fast) or 240 us (slow).
   * - R2
     - Ending the fast settle lifts VPR by about 0.4 V and couples the pseudo-resistors' gate charge into the AMP1 and AMP2 input nodes, after the start-up times were already taken.
     - high
     - VPR is released at about 0.4 V/ms (1.2 ms to 90 %), so the pseudo-resistors bleed the charge while they still conduct. The startup bench runs past the release and reports the last time each output is outside 10 mV of its settled level.
     - startup bench, the project's rows release_out1 and release_vout (2 ms or less at every corner).
   * - K1
     - Gate tunnelling of the lv PMOS input pair is about 0.1 pA per um2 at 0.3 V; an input pair large enough for the noise limit leaks picoamperes into each AMP1 input node, against a 60 fA budget, so PR1 (about 160 GOhm) saturates and the low corner cannot be trimmed down to 1 Hz.
     - high
     - Revision 2: thick-oxide sg13_hv_pmos input pairs in AMP1 and AMP2, whose gate current is not modelled; the pseudo-resistor units and the replica are thick-oxide too, and the reset switches on those nodes are thick-oxide devices in the vcm well or of minimum size.
     - ac bench, rows leakage_pr1_vin_side, leakage_pr1_vref_side and leakage_pr2 (hold current at each node against the unit's forward current); trim bench.
   * - K2
     - PMOS flicker noise in the kit needs a few hundred um2 of input gate per device for 7 uVrms, which puts more than 1.2 pF on each AMP1 input node.
     - medium
     - Revision 2: AMP1's input pair is a 3000/0.6 um thick-oxide device at 6.5 uA per side, with resistor folding sinks; the gate-current shot noise is gone.
     - noise bench with each block's share (row noise).
   * - K3
     - Each pseudo-resistor unit leaks about 14 fA of gate current at its bias, so a PR2 chain of 160 units loses several times its forward current along its length and cannot hold a 0.05 Hz corner.
     - high
     - Revision 2: PR2 is a chain of 192 thick-oxide units with wells on vcm and a bootstrapped common gate, 24 times below PR1's corner by design.
     - ac bench, row pr2_corner_below_pr1.
   * - K5
     - vcm is a diode stack with 122 uVrms of flicker noise in the band; returning the reference-side C1 to vcm would pass it to out1 and on to vout at a gain of 12.6.
     - high
     - The reference-side C1 returns to vss, so vcm reaches AMP1's input only through PR1.
     - noise bench.
   * - K4
     - Gate current into AMP2's inverting input must leave through PR2 and moves vout's DC by R_PR2 times that current.
     - high
     - Revision 2: AMP2's input pair is thick-oxide, so no gate current reaches its inverting input.
     - offset, thd and trim benches; ac bench, row leakage_pr2.
   * - V1
     - A diode-connected replica cannot give a negative VSG. The 3/0.45 um thick-oxide unit first proposed needs -0.16 V at ff, 70 C for 80 GOhm, so no code brings the corner under about 8 Hz; at ss, 0 C the same unit leaves VPR under 40 mV.
     - high
     - The unit is 0.3/1.5 um, which needs +39 mV at ff, 70 C and +327 mV at ss, 0 C for 25 pS; vcm is 3/8 of the supply, so VPR stays about 79 mV above vss at ss, 0 C, 1.08 V. The replica is 128 units behind a 64:1 divider.
     - trim bench at every corner, with vpr_v and vsg_replica_v printed; make trim-hot (70 C, every process, 1.08 and 1.32 V). In ``make trim-hot`` of 2026-12-23 on the schematic every case trimmed to 0.997 to 1.004 Hz with codes 63 to 126. The replica's VSG was +33 mV at ff (vpr 0.374 / 0.464 V at 1.08 / 1.32 V), +89 mV at tt and +145 mV at ss (vpr 0.261 / 0.351 V). ``make trim-mc`` (200 samples at ss, 0 C, 1.08 V) reached code 239 at most, with every sample in range.
   * - V2
     - Pulling VPR to vss gives the units only VSG = VCM at the slow corner, so the fast settle speeds PR1 up 3 to 40 times and PR2 stays seconds long.
     - medium
     - Reset switches across C1 and from AMP1's reference input to vcm (a thick-oxide PMOS and NMOS pair each), across PR2, and from PR2's gate to a follower of vpr, driven by rst and rstb from the rails and released over about 180 us.
     - startup bench at every corner, rows release_out1 and release_vout; make startup-mc (30 samples at fast and at slow). In ``make startup-mc`` of 2026-12-23 on the schematic the latest release was 80 us for out1 and 79 us for vout at fast (both sample 26), and 240 us (sample 10) and 1138 us (sample 17) at slow, all within the 2000 us rows.
   * - V3
     - A 400/5 um thick-oxide input device needs VSG = 0.71 V at ss, 0 C, leaving vcm at 0.22 V; its 4.1 pF is twice 0.1 C0 with C0 = 11 pF.
     - medium
     - C0 = 44 pF and C1 = 4 pF; the input device is 3000/0.6 um (VSG 0.562 V at ss, 0 C, 2.5 pF); AMP1's tail keeps 113 mV at ss, 0 C, 1.08 V.
     - ac bench prints vcm_v, out1_v, vpr_v, vsg_replica_v and tail_headroom_v at every corner.
   * - V4
     - The THD row might never run at 1.08 V at the fast process.
     - none
     - Not a fault: the locked row runs at 1.08 V and at 0 and 70 C at each process corner.
     - thd bench as locked (six runs).
   * - V5
     - NEF is taken on the whole supply current, so a 4.0 uVrms budget gives NEF 7.4.
     - low
     - Noise budget 3.2 uVrms at typical; NEF from the measured supply current.
     - noise bench, rows noise and nef.
   * - V6
     - A vcm that follows vdd - VSG of the input device reaches about 0.9 V at ff, 70 C, 1.32 V, so vout clips.
     - medium
     - vcm is 3/8 of the supply from a ladder of eight lv PMOS diodes in their own wells, buffered; vout = vcm + the follower's VGS.
     - ac bench prints vcm_v and vout_v at every corner; tran and thd benches.
   * - W1
     - Solved with the holds removed from AMP2's inverting input and the PR2 chain, the operating point put vout at 1.157 V at fast and 1.004 V at ss, 70 C, 1.08 V, against 0.645 V at typical.
     - high
     - The cause found here was the chain itself: at 70 C the 191 inner nodes of 192 short units each leak about 45 fS to the vcm well, so the chain passed 2.7 fS from end to end and AMP2 had almost no DC feedback (design note 42). PR2 is now four 0.3/54 um units whose gate sits one unit VSG below the midpoint of inn and vfb, sensed through thick-oxide followers; a 40-finger hold diode fed one replica unit's current makes the chain conduct like 160 replica units.
     - freedc bench, rows freedc_vout at every corner and freedc_vout_slow_hot (ss, 70 C, 1.08 V); row pr2_corner_below_pr1 (20 to 40); row leakage_pr2 against the chain's capacity; ``make vout-hold``.
   * - W2
     - A 5 ms supply ramp ends the fast settle at vdd = 0.8 V; AMP1's inputs then return at 30 to 40 mV/s, and the startup bench judged only the tail of a 3 ms record.
     - high
     - Supply-good (0.73 to 0.93 V over process, temperature and passives) holds the timer, which then runs 3.45 to 4.48 ms; a settle pin closes the reset switches while high. The startup rows are judged against the free operating point.
     - ramp bench, rows ramp_1ms and ramp_10ms at every corner; startup bench, rows release_out1 and release_vout.
   * - W3
     - A 10 mV step at vin puts vout on a rail for seconds, since out1 decays with PR1 and vout with PR2.
     - high
     - The settle pin: raised during an artefact, it closes the reset switches; its fall starts the slow release.
     - recovery bench, row recovery (2 ms or less) at every corner; the level 100 ms after the same step without settle is reported.
   * - W4
     - At slow AMP1's tail keeps 0.112 V, so a common-mode input of about +25 mV starts to squeeze it; no bench applies a common-mode signal.
     - medium
     - None needed: AMP1 keeps its gain under the tone. Measured, the gain changes by 0.010 to 0.014 dB under a 50 mV peak, 50 Hz common-mode tone at every corner; at slow it collapses only near 100 mV (0.04 dB at 70 mV, 0.23 dB at 80 mV, scratch runs on the extracted stage1).
     - cmrr bench, row cm_range at every corner (0.011 / 0.014 / 0.010 dB, typical / slow / fast, CI run of 2026-12-24).
   * - W5
     - stage2 carries 3.1 of the 3.97 uVrms, from its NMOS folding sinks and PMOS loads, so NEF is 6.41.
     - low
     - AMP2 in slices with rppd-degenerated folding sinks, 8/24 um loads, 3 pF on its non-inverting input and a switched 2.4 pF output load; AMP1's reference cut to 0.25 uA and its cascode-gate leg to 0.5 uA. stage2 now gives 1.14 uVrms, the channel 2.81 uVrms on 19.1 uA, NEF 4.34 at typical.
     - noise bench with each block's share; stretch row nef (met, 4.34).
   * - X1
     - ff, 70 C, 1.32 V, 10 ms ramp: a 1.0 V supply-good fires at 7.6 ms and the release follows before the ramp ends, so vcm still rises after it and vout moves by about 0.68 V.
     - high
     - Supply-good from vdd/8 against n Ut ln 19 reads 0.93 V at its highest corner (ss, 70 C); the timer runs at least 3.45 ms after it, so the release comes 0.78 to 3.12 ms after a 10 ms ramp ends. A system with a slower ramp holds settle high until its supply is up, as the datasheet says. Over mismatch (eight samples at ss, 70 C) the level reads 0.914 to 0.953 V.
     - ramp bench at every corner (1 ms and 10 ms; fast is 1.32 V, slow 1.08 V).
   * - X2
     - With the reference buffer on and vref at 0 V, a unity-gain buffer cannot drive its output to 0 V, so CMRR falls to about 0 dB.
     - high
     - vref reaches the buffer's thick-oxide gate through 40 pF, biased at vcm by two anti-parallel thick-oxide pseudo-resistor units at VSG = 0 (about 5 mHz at fast), reset during settle; the pair's wells and M1's cascode follow the input, so the input divider stays under 0.1 %. CMRR with the buffer is 83.1 / 71.3 / 64.2 dB. The buffer adds 2.82 uVrms against its 1.5 uVrms budget, which stays open after three attempts (design notes 79 to 81); NEF in that mode is 7.29.
     - cmrr bench with the buffer on and off, rows cmrr_buf, cm_range and refbuf_noise (open, signoff/pending); trim_modes bench, row f_low_trimmed_refbuf.
   * - X3
     - In the 1100 V/V mode AMP1 drives about 50 pF and the upper corner falls under 9 kHz at fast, the tail step squeezes AMP2's headroom, and the floating gain units have no reset.
     - medium-high
     - C2fb falls to 0.3 pF with gain high, so AMP1 drives 33 pF and PR2 sits about 14 times below PR1; AMP2 steps up in gain slices, each with its own degeneration (tail headroom 109 mV at ss, 0 C); the gain units' plate sits in a well at vcm with gain low and is reset during settle; THD with gain high needed more follower current (design note 82).
     - modes bench, rows gain_1100, f_high_1100 (11.64 / 9.46 / 10.79 kHz), f_high_4k7, f_high_1100_4k7 and the noise of each mode; amp2_loop in each mode; thd_1100; trim_modes. Recovery in the 1100 mode was not run.
   * - X4
     - Taking PR2's gate level from inn alone makes inn supply the hold's unit current, which lifts vout by Ut ln 193, about 124 mV at ss, 0 C.
     - medium-high
     - The gate is held one PR2 unit VSG below the midpoint of inn and vfb, each sensed by a thick-oxide follower (inn through its own follower, inns, because the midpoint follower's tail coupled vfb's swing into inn: design note 45). The gate follows vfb's swing by about 0.61 at 1 kHz.
     - freedc bench at every corner; thd bench; ``make vout-hold`` and ``make thd-long``.
   * - X5
     - With 6 fA net at inn even an exponential PR2 sits 39 to 73 mV off at fast, and a drawn stage2 with plus plates on inn would add rounding.
     - medium
     - The row bounds vout's free level within 30 mV of the held one and the bench prints vout's shift for 1 fA at inn (5.6 to 10.5 mV). The net current at inn is the reset switch's drain junction, 0.49 fA at fast (design note 48). On the schematic only minus plates sit on inn, and the input filter's and gpr's capacitors now put their minus plates on those nodes too (design note 43).
     - freedc bench (dvout_per_fa_mv); leakage bench, row leakage_pr2; a freedc run with ideal capacitors on every pseudo-resistor node (design notes).
   * - Y1
     - With refbuf low the bypass switch's resistance peaks between its thresholds; electrodes near 0.4 V fail the noise row at slow.
     - medium
     - Documents give the 0 V level of every figure.
     - Noise bench at slow, both electrodes at 0.38 and 0.41 V, outside CI.
