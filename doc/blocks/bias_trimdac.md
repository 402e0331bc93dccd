# Bias, common level, fast settle and trim DAC

This is the run record of the block's design runs: schematic, the block alone with ideal sources around it, at the corners named. The generator scripts, corner runners and scratch folders that it names were used during design and are not part of this repository; the netlist in circuits/ is now the source and was edited after these runs where doc/design_notes.md says so.

## Design

### bias

The bench current enters a PMOS diode (XMP0, 4 fingers of 1/4 um). PMOS copies with the same finger (L = 4 um, within 1.3 % over drain voltage) feed a stacked-diode NMOS reference of 0.5 uA (XMN0 below XMNC0). The stacked diodes give every sink a cascode whose lower device runs at exactly the VDS of the reference, so ib1 (20 units), ib2 (5 units) and idac are finger-matched copies. No branch is self-biased, so no start-up leg is needed: every current follows the bench current as soon as the supply is up.

vcm is made as vdd/4 plus 0.25 uA through 0.8 MOhm of rppd. Four equal PMOS diodes, each in its own n-well, split the supply exactly. A PMOS-input amplifier (tail 0.25 uA) forces the bottom of the level resistor to vdd/4. A PMOS copy sources 0.25 uA into vcm and a low-DIBL NMOS stack sinks the same current at the bottom of the resistor, so the amplifier carries only the mismatch. The vdd share (0.3 V) falls at the slow corner while the rppd share (0.2 V) rises with its sheet resistance, and the two cancel to within about 10 mV. vcm is decoupled by 2 pF of cap_cmim.

The settle timer charges 3 pF (12 cap_cmim units) with about 1.3 nA (1/50 finger copy of a 60 nA branch). An inverter with its threshold near vdd/2 drives two buffers to settle. Once settle falls, XMT12 pulls the timing node to vdd, which latches the state. At power-up the timing node starts at vss, so settle rises with the supply. In a DC operating point the timing node sits at vdd and settle at vss.

vpr is pulled to vss through XMD1 and XMD2 while settle is high. When settle is low, XMD1's source node m is parked at vcm by a weak PMOS stack, so XMD1 sees VGS = -vpr and leaks below 1 fA into vpr. The parking stack draws about 1 nA from vcm while settle is high.

### trimdac

The idac pin feeds a 250-finger PMOS diode (0.15 um fingers, L = 4 um). Bit k is a single PMOS with 2^k of the same fingers, so the LSB is exactly 1/250 of the reference (about 50 pA). Each bit is switched by a stack of ten short NMOS devices driven straight from its trim pin, which keeps the off current near 1 pA at 70 C. The 100:1 divider is a stack of 20 short NMOS devices (100 fingers on the input, one on the output), because a long narrow NMOS leaks nA at the fast corner while short stacks leak about 13 pA per stack of ten.

The divider output sinks from the replica drain node rd, not from vpr. The replica (150 units, n-well at vdd) connects rd to vpr through XML. While settle is high, XML's gate gl is held at vss and the replica can only carry the divider current (0.31 nA at most), which removes fault 1. When settle falls, gl is charged by 1 nA into 2.5 pF, and vpr follows gl up at about 0.4 V/ms as a source follower. That fixes fault 2. XMCL clamps gl one VSG above vcm, which keeps XML's gate tunnelling into vpr below 1 fA.

The drain junctions of the replica leak from the n-well (vdd) into rd. That is 24 pA at the fast corner, against a replica current of 58 pA. 41 dummy units (82 junctions, gate, source and drain tied) collect the same leakage on node jl, and a copy of the divider stack sinks it from rd. The count is set for the higher reverse bias on jl.

## Interface figures

| quantity | typical | slow | fast |
|---|---|---|---|
| ib1 at pin vdd-0.6 / vdd-0.5 / vdd-0.4 V (uA) | 1.013 / 1.015 / 1.017 | 0.999 / 1.001 / 1.002 | 1.029 / 1.031 / 1.032 |
| ib2 (uA) | 0.254 | 0.250 | 0.258 |
| idac (nA) | 12.6 | 13.3 | 12.2 |
| vcm, DC (V) | 0.502 | 0.490 | 0.512 |
| vdd current of bias and trimdac, ib1/ib2 excluded (uA) | 2.36 | 2.33 | 2.47 |
| trimdac share of that (idac, DAC, ramp) (nA) | 19 | 20 | 19 |

The ib1 figures come from a DC sweep of a voltage source on the pin. ib1 and ib2 stay within 3.3 % of ratio at every corner. The budget of 4 uA for bias and vcm holds with 1.5 uA to spare. The DAC and replica draw about 20 nA, against 0.2 uA.

## Trim DAC against code (DC, code 96 column is the operating point)

vpr (V), then the replica channel current (pA), then the replica VSG (mV).

| code | typ vpr | typ I | typ VSG | slow vpr | slow I | slow VSG | fast vpr | fast I | fast VSG |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.499 | 0.11 | 3 | 0.483 | 0.007 | 8 | 0.509 | 8.5 | 3 |
| 16 | 0.437 | 7.8 | 65 | 0.322 | 8.3 | 169 | 0.507 | 16.1 | 5 |
| 32 | 0.417 | 15.9 | 85 | 0.302 | 16.7 | 188 | 0.505 | 24.0 | 7 |
| 64 | 0.396 | 32.0 | 106 | 0.283 | 33.7 | 208 | 0.501 | 40.5 | 11 |
| 96 | 0.383 | 48.2 | 119 | 0.271 | 50.6 | 219 | 0.497 | 57.9 | 15 |
| 128 | 0.375 | 64.4 | 128 | 0.263 | 67.4 | 227 | 0.493 | 74.4 | 19 |
| 192 | 0.362 | 97 | 140 | 0.252 | 101 | 238 | 0.487 | 109 | 25 |
| 255 | 0.353 | 129 | 149 | 0.244 | 134 | 246 | 0.481 | 146 | 31 |

The divider current per code is 0.51 pA (typical), 0.53 pA (slow) and 0.55 pA (fast), so the DAC LSB is 51 to 55 pA. vpr falls monotonically with code at every corner (codes 0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 192, 255 were run). At the fast corner the divider adds a fixed 7.3 pA, because its output stack sits near VGS = 0 there, which shifts the fast code law by about 13 codes.

## Leakage at the operating point (code 96)

| item | typical 27 C | slow 0 C | fast 70 C |
|---|---|---|---|
| replica drain junctions into rd (pA) | 0.30 | 0.010 | 24.7 |
| dummy-junction cancel sink (pA) | 0.29 | 0.006 | 25.4 |
| net junction error (% of replica current) | 0.02 | 0.01 | 1.2 |
| replica gate current (150 units) (pA) | 0.84 (1.7 %) | 0.33 (0.6 %) | 0.58 (1.0 %) |
| residual replica current at code 0 (pA) | 0.11 (0.2 %) | 0.007 | 8.5 (15 %) |

Pseudo-resistor unit gate current at VSD = 0 (both terminals at 0.5 V): 11 fA at VSG = 0.119 V and 27 C (tt), 15 fA at the same VSG and 70 C (tt), 7.7 fA at VSG = 0.015 V and 70 C (ff, its operating point there), 4.4 fA at VSG = 0.219 V and 0 C (ss). Half goes to each terminal. The unit's drain junction leaks 1.7 fA at 27 C (tt) and 130 to 164 fA at 70 C (tt and ff).

## Start-up (benches/startup_blocks.sp)

Supply 0 to vdd in 10 us, the bench sink ramps with it, code 96, PMOS diode loads on ib1 and ib2, 40 pseudo-resistor units and 50 fF on vpr.

| figure | typical | slow | fast |
|---|---|---|---|
| t_start_us (ib1, ib2, idac within 5 %) | 9.2 | 9.4 | 9.1 |
| settle rise (reaches vdd/2 during the ramp) (us) | 5.0 | 5.6 | 4.5 |
| settle high time (ms) | 1.06 | 1.24 | 0.88 |
| settle fall 90 to 10 % (ns) | 0.46 | 0.53 | 0.41 |
| vpr during settle | below 2 uV | below 2 uV | below 2 uV |
| replica current while settle is high (nA) | 0.07 | 0.06 | 0.31 |
| vpr to 90 % of final after release (ms) | 1.30 | 1.43 | 1.16 |
| largest vcm excursion after 100 us (mV) | 1.1 | 0.65 | 2.3 |

vpr after release (V), typical: 0 at release, 0.056 at +0.4 ms, 0.181 at +0.8 ms, 0.382 at +1.5 ms, 0.384 final. Slow: 0.009, 0.047, 0.265, 0.271. Fast: 0.204, 0.343, 0.496, 0.497. The rise is a linear ramp set by 1 nA into 2.5 pF, then the replica takes over within 20 mV of the final value.

With XML's gate tied on (the replica connected while settle is high), the same bench at the fast corner draws 255 nA through the replica, vcm sags by 205 mV, and vpr is released within 11 us. With the fix, the replica carries at most 0.31 nA, vcm moves by 2.3 mV and the release takes 1.2 ms.

## Operating points

A cold .op converges at codes 0, 1, 16, 64, 96, 128, 200 and 255 at every corner (tools/opcheck.sh, 24 runs, no gmin or source stepping). Every device at code 96 is listed below. Repeated stack members, replica units and dummies are shown once. VDSAT is the model's vdss, which is about 4 Ut in weak inversion. Off devices, and switches held in triode on purpose, are marked as such.

| block | device | type | Id typ | VGS typ | VDS typ | VDSAT typ | region typ | Id slow | VDS slow | VDSAT slow | region slow |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | xmp0 | pmos | 1e-06 | 0.476 | 0.476 | 0.164 | sat | 1e-06 | 0.534 | 0.155 | sat |
| bias | xmp1 | pmos | 5.04e-07 | 0.476 | 0.784 | 0.164 | sat | 5e-07 | 0.523 | 0.155 | sat |
| bias | xmp2 | pmos | 2.52e-07 | 0.476 | 0.698 | 0.164 | sat | 2.5e-07 | 0.590 | 0.155 | sat |
| bias | xmp3 | pmos | 2.5e-07 | 0.476 | 0.474 | 0.164 | sat | 2.48e-07 | 0.322 | 0.155 | sat |
| bias | xmp5 | pmos | 2.52e-07 | 0.476 | 0.774 | 0.164 | sat | 2.5e-07 | 0.577 | 0.155 | sat |
| bias | xmn0 | nmos | 5.04e-07 | 0.200 | 0.200 | 0.112 | sat | 5e-07 | 0.262 | 0.103 | sat |
| bias | xmnc0 | nmos | 5.04e-07 | 0.216 | 0.216 | 0.109 | sat | 5e-07 | 0.296 | 0.099 | sat |
| bias | xmn1 | nmos | 1.02e-06 | 0.200 | 0.211 | 0.112 | sat | 1e-06 | 0.263 | 0.103 | sat |
| bias | xmnc1 | nmos | 1.02e-06 | 0.205 | 0.553 | 0.109 | sat | 1e-06 | 0.323 | 0.099 | sat |
| bias | xmn2 | nmos | 2.54e-07 | 0.200 | 0.211 | 0.112 | sat | 2.5e-07 | 0.263 | 0.103 | sat |
| bias | xmnc2 | nmos | 2.54e-07 | 0.205 | 0.561 | 0.109 | sat | 2.5e-07 | 0.329 | 0.099 | sat |
| bias | xmn3 | nmos | 1.26e-08 | 0.200 | 0.235 | 0.117 | sat | 1.33e-08 | 0.279 | 0.108 | sat |
| bias | xmnc3 | nmos | 1.26e-08 | 0.181 | 0.762 | 0.108 | sat | 1.33e-08 | 0.500 | 0.098 | sat |
| bias | xms1 | pmos | 8.19e-09 | 0.300 | 0.300 | 0.105 | sat | 2.45e-10 | 0.270 | 0.093 | sat |
| bias | xms2 | pmos | 8.19e-09 | 0.300 | 0.300 | 0.105 | sat | 2.45e-10 | 0.270 | 0.093 | sat |
| bias | xms3 | pmos | 8.19e-09 | 0.300 | 0.300 | 0.105 | sat | 2.45e-10 | 0.270 | 0.093 | sat |
| bias | xms4 | pmos | 8.19e-09 | 0.300 | 0.300 | 0.105 | sat | 2.46e-10 | 0.270 | 0.093 | sat |
| bias | xma | pmos | 1.27e-07 | 0.426 | 0.309 | 0.140 | sat | 1.29e-07 | 0.259 | 0.131 | sat |
| bias | xmb | pmos | 1.23e-07 | 0.425 | 0.224 | 0.139 | sat | 1.19e-07 | 0.268 | 0.129 | sat |
| bias | xmla1 | nmos | 1.27e-07 | 0.352 | 0.352 | 0.125 | sat | 1.29e-07 | 0.439 | 0.106 | sat |
| bias | xmlb1 | nmos | 1.29e-07 | 0.348 | 0.433 | 0.125 | sat | 1.29e-07 | 0.431 | 0.106 | sat |
| bias | xmvd1 | nmos | 2.52e-07 | 0.335 | 0.335 | 0.125 | sat | 2.5e-07 | 0.420 | 0.105 | sat |
| bias | xmv1 | nmos | 2.47e-07 | 0.344 | 0.219 | 0.125 | sat | 2.42e-07 | 0.204 | 0.106 | sat |
| bias | xmt0 | nmos | 7.1e-08 | 0.200 | 0.891 | 0.112 | sat | 6.36e-08 | 0.688 | 0.103 | sat |
| bias | xmt1 | pmos | 7.1e-08 | 0.309 | 0.309 | 0.105 | sat | 6.36e-08 | 0.392 | 0.095 | sat |
| bias | xmt2 | pmos | 4.5e-13 | 0.309 | 0.000 | 0.105 | lin | 5.73e-14 | 0.000 | 0.095 | off |
| bias | xmt7 | pmos | 7.47e-13 | 0.000 | 1.200 | 0.104 | sat | 1.83e-14 | 1.080 | 0.094 | off |
| bias | xmt8 | nmos | 7.15e-11 | 1.200 | 0.000 | 0.706 | lin | 8.12e-12 | 0.000 | 0.541 | lin |
| bias | xmt9 | pmos | 1.11e-11 | 1.200 | 0.000 | 0.593 | lin | 1.01e-12 | 0.000 | 0.438 | lin |
| bias | xmt13 | nmos | 3.27e-12 | 0.000 | 1.200 | 0.118 | sat | 1.14e-14 | 1.080 | 0.102 | off |
| bias | xmt10 | pmos | 2.99e-11 | 0.000 | 1.200 | 0.129 | sat | 2.69e-13 | 1.080 | 0.111 | sat |
| bias | xmt11 | nmos | 4.23e-11 | 1.200 | 0.000 | 0.489 | lin | 2.56e-12 | 0.000 | 0.370 | lin |
| bias | xmt12 | pmos | 1.38e-10 | 1.200 | 0.000 | 0.648 | lin | 1.57e-11 | 0.000 | 0.501 | lin |
| bias | xmd1 | nmos | 9.87e-18 | -0.383 | 0.118 | 0.124 | off | 4.45e-19 | 0.219 | 0.104 | off |
| bias | xmd2 | nmos | 3.19e-12 | 0.000 | 0.502 | 0.124 | sat | 1.67e-14 | 0.490 | 0.104 | off |
| bias | xmd31 | pmos | 3.85e-12 | 0.502 | 0.000 | 0.129 | lin | 1.11e-13 | 0.000 | 0.098 | lin |
| trimdac | xmpd | pmos | 1.26e-08 | 0.203 | 0.203 | 0.102 | sat | 1.33e-08 | 0.301 | 0.093 | sat |
| trimdac | xmc0 | pmos | 2.01e-13 | 0.203 | 0.000 | 0.102 | lin | 2.81e-14 | 0.000 | 0.093 | off |
| trimdac | xms0_1 | nmos | 5.45e-15 | -0.191 | 1.009 | 0.118 | off | 4.92e-19 | 0.822 | 0.102 | off |
| trimdac | xmc1 | pmos | 2.11e-13 | 0.203 | 0.000 | 0.102 | lin | 3.18e-14 | 0.000 | 0.093 | off |
| trimdac | xmc2 | pmos | 2.32e-13 | 0.203 | 0.000 | 0.102 | lin | 3.91e-14 | 0.000 | 0.093 | off |
| trimdac | xmc3 | pmos | 2.73e-13 | 0.203 | 0.000 | 0.102 | lin | 5.36e-14 | 0.000 | 0.093 | off |
| trimdac | xmc4 | pmos | 3.55e-13 | 0.203 | 0.000 | 0.102 | lin | 8.27e-14 | 0.000 | 0.093 | off |
| trimdac | xmc5 | pmos | 1.62e-09 | 0.203 | 0.964 | 0.102 | sat | 1.71e-09 | 0.708 | 0.093 | sat |
| trimdac | xmc6 | pmos | 3.24e-09 | 0.203 | 0.964 | 0.102 | sat | 3.41e-09 | 0.707 | 0.093 | sat |
| trimdac | xmc7 | pmos | 1.5e-12 | 0.203 | 0.000 | 0.102 | lin | 4.9e-13 | 0.000 | 0.093 | lin |
| trimdac | xms7_1 | nmos | 5.45e-15 | -0.191 | 1.009 | 0.118 | off | 4.92e-19 | 0.822 | 0.102 | off |
| trimdac | xmdd_1 | nmos | 4.87e-09 | 0.144 | 0.144 | 0.118 | sat | 5.12e-09 | 0.288 | 0.102 | sat |
| trimdac | xmdo_1 | nmos | 4.91e-11 | 0.139 | 0.286 | 0.118 | sat | 5.09e-11 | 0.190 | 0.102 | sat |
| trimdac | xmr1 | pmos | 3.22e-13 | 0.119 | 0.119 | 0.106 | sat | 3.37e-13 | 0.219 | 0.095 | sat |
| trimdac | xmj1 | pmos | 0 | 0.000 | -0.000 | 0.106 | off | 0 | -0.000 | 0.095 | off |
| trimdac | xmjd_1 | nmos | 2.32e-13 | 0.006 | 0.006 | 0.118 | lin | 5.61e-15 | 0.029 | 0.102 | off |
| trimdac | xmjo_1 | nmos | 2.89e-13 | -0.046 | 0.286 | 0.118 | sat | 5.65e-15 | 0.189 | 0.102 | off |
| trimdac | xml | nmos | 8.25e-13 | 0.440 | 0.000 | 0.121 | lin | 3.2e-13 | 0.000 | 0.120 | lin |
| trimdac | xmrp | pmos | 1.01e-09 | 0.203 | 0.376 | 0.102 | sat | 1.06e-09 | 0.202 | 0.093 | sat |
| trimdac | xmrn | nmos | 2.73e-12 | 0.000 | 0.824 | 0.118 | sat | 1.03e-14 | 0.878 | 0.102 | off |
| trimdac | xmcl | pmos | 1.01e-09 | 0.322 | 0.322 | 0.106 | sat | 1.06e-09 | 0.388 | 0.096 | sat |

Headroom at the slow corner: the vcm amplifier tail (XMP3) has 0.32 V, the ib1 and ib2 cascodes 0.32 V and the sinks 0.26 V, so the sinks hold their ratio down to a pin voltage of about 0.36 V. The DAC bits run with 0.71 V.

## Benches and runs

| file | use |
|---|---|
| benches/startup_blocks.sp | start-up of bias and trimdac, prints t_start_us, settle_ms, vcm_sag_mv, vpr_release_ms. It writes startup_wave.txt for plots |
| benches/dac_codes.sp | DC code sweep with bias, prints vpr, VSG, replica and divider currents, gate and junction leakage per code |
| tools/gen_bias.py, tools/gen_trimdac.py | write the two circuits. Edit these, not the .sp files |
| tools/run_all.sh | both benches at every corner, two runs at a time |
| tools/opcheck.sh | cold .op at eight codes and three corners |
| tools/op_table.py | builds the operating-point bench above |

Both benches were run at typical, slow and fast. The start-up bench takes about 10 s per corner.

## Open problems

- vcm noise is 5.3 uV/rtHz at 100 Hz, 1.7 uV/rtHz at 1 kHz and 122 uVrms from 100 Hz to 12 kHz at typical (.noise on v(vcm)). Flicker noise of the quarter-supply stack (8 nA, small devices) and of the amplifier inputs dominates. If stage1 or stage2 refers vcm to the input other than as a common mode, vcm needs a low-pass filter (for example a pseudo-resistor and cap_cmim, bypassed while settle is high) or larger stack and input devices. This has not been done.
- At the fast corner the pseudo-resistor unit (W = 0.15 um, L = 1 um, n-well at vdd) runs at VSG = 15 mV for code 96. The replica is then far from saturation (VSD = VSG, about 0.5 Ut), so it carries only about 40 % of the forward current I_F, and the pseudo-resistors are correspondingly stronger than the trim assumes. The trim absorbs this, but the trimmed corner will drift between 27 and 70 C. The same unit leaks 130 to 164 fA per junction at 70 C, which is about half of I_F and well above the 60 fA allowed on the AMP1 input node. Tying the n-well to vcm instead of vdd was tried. It removes the junction leakage but leaves the replica at VSG near 0 at the fast corner, so it is not a fix. A longer or narrower unit, or a lower I_F, is a decision for the architecture.
- The residual current at code 0 is 8.5 pA at the fast corner (15 % of the code-96 current), against 1 %. It is the divider output stack near VGS = 0. A 40-device stack halves it but breaks the cold .op at the slow corner. Raising the divider sources slightly above vss, with a small bleed that pulls isum below them at code 0, is the next step.
- The leakage cancel matches the replica drain junctions to within 1 pA at 70 C (1.2 %), and the replica gate current adds 1.0 to 1.7 %. The 1 % target is not met at typical (gate current) or fast (junction residual).
- idac is 12.5 nA rather than about 0.1 uA. The DAC reference diode must be 1/LSB times the reference in fingers, and a 1000-finger diode stalled the transient solver at the settle edge.
- The settle high time is 0.88 to 1.24 ms over corners. It follows the inverter threshold and the PMOS mirror ratio.
- Benches sink the bias current with a ramp that follows the supply. An ideal 1 uA sink from t = 0 with the supply at 0 V stalls ngspice early in the ramp.

## Design failures met on the way

- PMOS copies with one wide finger were 6 to 13 % off ratio, so every copy was built from 1 um fingers of the input device.
- A 5T amplifier with an L = 2 um NMOS mirror had 22 % mirror error from the 0.3 V VDS difference, so the load became a stack of short devices (2 % error).
- An L = 4 um NMOS sink for the level resistor was 13 % high at fast from DIBL, so it became an 8-device stack of short devices with its own diode (within 3 %).
- The amplifier inputs at L = 1 um left XMB with 40 mV VSD at the fast corner, so they were made L = 4 um for a higher VSG.
- Long narrow NMOS leaked 1.6 nA at VGS = 0 at the fast corner (halo effect). Every pA-level NMOS became a stack of 0.13 um devices.
- The first timer was sized for pA instead of nA (C times dV over t is 1.2 nA for 1 ms), so it was rebuilt with a 1/50 finger mirror.
- The replica junctions leaked 24 pA into vpr at 70 C (50 % of the replica current), so a dummy-junction cancel was added.
- XML as a 4-device stack at VGS 0.8 V tunnelled 6 pA into vpr, so it became one minimum device with a clamped gate.
- A 40-device divider stack broke the cold .op at the slow corner, so it was changed back to 20 devices.
- Stacks switched by settle, and a divider sink on vpr that pulled it below vss at release, stalled the transient solver at the settle edge. The reset and pull-down are now single devices, and the divider sinks from rd.
- Node m had no capacitance and stalled the solver when XMD3 was switched by settle. XMD3 is now an always-on weak stack and m carries 75 fF.
- The startup bench first set code 192 instead of 96, which was caught because its vpr disagreed with the DC sweep.
