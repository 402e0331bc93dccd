# ilotrimfrontend datasheet

ilotrimfrontend is one low-noise neural-recording channel for IHP SG13G2, delivered as a hard macro. You connect an electrode to vin and a reference electrode to vref, sink a 1 uA bias current from ibias, set an 8-bit trim code, and read the amplified signal on vout with your sampler. The channel amplifies by 139 V/V (42.9 dB) from a low corner of 1 Hz to an upper corner near 12 kHz. The low corner is set per die by the trim code, which you find once with the production trim below and then hold static.

The macro has two capacitive-feedback stages. AMP1 (C0/C1 = 44 pF/4 pF) has a large thick-oxide PMOS input pair and carries most of the gain and all of the noise budget. AMP2 (C2in/C2fb = 6.3 pF/0.5 pF) drives the 2 pF load through a follower that keeps vout near mid-supply. The low corner comes from a pseudo-resistor across C1, whose gate is set by a diode-connected replica fed from the trim DAC, so its resistance follows Ut/I_DAC and not the threshold voltage. Three static pins select a gain of 1100 V/V, an upper corner of 4.7 kHz and a per-channel reference buffer that keeps a shared reference electrode unloaded (see Modes).

Each figure below says where it comes from. "Extracted" means stage1 simulated from its drawn layout with the other blocks as schematics; "schematic" means every block as a schematic; "model" means the Python model of the channel, whose parameters come from block simulations at the same corner. Unless a section names another run, the figures are from the CI run of 2026-12-24 on commit 6f23ec9 (`signoff run signoff/frontend.toml`, corners typical, slow and fast).

## Ports

The macro is the subcircuit `channel vdd vss ibias vin vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 settle gain band refbuf vout`.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Supply, 1.2 V nominal |
| vss | supply | 0 V | Ground and substrate |
| ibias | input | one diode drop below vdd | Sink 1.00 uA from this pin; the macro draws it from vdd |
| vin | input | AC-coupled, at 0 V DC in every figure | Recording electrode, through C0 (44 pF) |
| vref | input | AC-coupled, at 0 V DC in every figure | Reference electrode, through its own C0 (with refbuf low through a switch, see Operating conditions) |
| trim7 to trim0 | input | CMOS levels, static | Trim code, trim7 is the MSB |
| settle | input | CMOS levels | High closes the reset switches on every pseudo-resistor node; its fall starts the slow release. Tie low if you do not use it |
| gain | input | CMOS levels, static | High sets 1100 V/V, low 139 V/V |
| band | input | CMOS levels, static | High sets the upper corner to 4.7 kHz, low to 12 kHz |
| refbuf | input | CMOS levels, static | High puts the reference buffer between vref and its C0; low connects vref to C0 directly and powers the buffer down |
| vout | output | vcm (3/8 of vdd) plus the follower's VGS at rest. At code 96: 0.60 to 0.64 V at the typical, slow and fast corners and 0.57 V at ss, 70 C, 1.08 V (operating points of the ac and freedc benches, extracted); 0.06 to 0.07 V higher with gain high at the three corners (stage2's schematic runs in the model bench, from the channel's levels in that mode). Lower still at a low supply with fast transistors and a high temperature, a crossing no run gives | Drives up to 2 pF; 0.21 V peak at full signal |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Bias current | 1.00 uA sunk from ibias |
| Load on vout | 2 pF |
| Source impedance | 1 kOhm on vin and on vref (its noise is counted) |
| Electrodes' DC level | 0 V (vss) on vin and vref in every figure. With refbuf low, vref reaches its C0 through a switch whose resistance peaks between its two thresholds, so with the electrodes near 0.4 V the switch's noise fails the noise row at slow. Keep the reference electrode near vss, or set refbuf high |
| Signal | up to 1.5 mV peak at vin |

## Bias and power-up

Sink 1.00 uA from ibias with a current source that works down to about 0.3 V below vdd. The macro copies this current to every block through cascode mirrors and sets its common level vcm at 3/8 of the supply. Nothing else needs to be biased.

At power-up the macro waits for supply-good, which fires at 0.73 to 0.93 V of vdd over process, temperature and passives (0.93 V at ss, 70 C; eight mismatch samples there read 0.914 to 0.953 V). A timer then holds every pseudo-resistor node in reset for a further 3.45 to 4.48 ms and releases the reset switches over about 180 us, so a supply ramp of up to 10 ms has ended before the release. If your supply ramps more slowly, hold settle high until it is up. The bias currents are within 5 % of final 40 to 54 us after a 10 us supply ramp (row bias_startup). AMP1's output and vout are within 10 mV of the operating point 122 to 542 us after the start of a 10 us ramp (rows release_out1 and release_vout), and within 4 mV 5 ms after the end of a 1 ms or a 10 ms ramp (rows ramp_1ms and ramp_10ms). Wait 6 ms after a fast supply ramp, or 5 ms after the end of a slow one, before you record or trim.

### Artefacts and the settle pin

A stimulation artefact or an electrode step of 10 mV or more drives AMP1 and vout into their rails, and without help they return only as fast as the pseudo-resistors allow: 100 ms after a 50 mV step vout is still 78 to 104 mV off its level (recovery bench). Raise settle during the artefact, for 0.5 ms or more. While settle is high the reset switches hold AMP1's inputs at vcm and PR2 shorted, and its fall starts the same slow release as at power-up, with no timer in the path. After a 50 mV step inside a 0.5 ms settle pulse, vout is within 10 mV of its level from the moment settle falls at every corner (row recovery, 2 ms or less).

## Modes

Three static pins select the mode. Set them before you record and keep them static while you record. Every bench in this datasheet powers the channel up in its mode; a change of mode during operation was not simulated, so raise settle for 0.5 ms after you change a pin.

| gain | band | refbuf | Gain (dB) | Upper corner (kHz) | Noise, 100 Hz to the upper corner (uVrms) | Supply current (uA) |
|---|---|---|---|---|---|---|
| low | low | low | 42.69 | 11.78 | 2.70 | 19.07 |
| low | high | low | 42.53 | 4.91 | 2.12 | 18.71 |
| high | low | low | 61.18 | 11.64 | 2.53 | 22.11 |
| high | high | low | 61.09 | 4.90 | 1.87 | 19.56 |
| low | low | high | not measured | not measured | 4.00 (to 12 kHz) | 26.66 |

The table is at typical, from the modes and cmrr benches at code 96 (schematic stage2 and refbuf, extracted stage1). Over the corners (typical, slow, fast) the gain with gain high is 61.18, 61.24 and 60.81 dB (row gain_1100, 59.8 to 61.8 dB), the upper corner with gain high 11.64, 9.46 and 10.79 kHz (row f_high_1100, 9 to 15 kHz), with band high 4.91, 5.01 and 4.69 kHz (row f_high_4k7, 4.0 to 5.4 kHz) and with both high 4.90, 4.63 and 4.56 kHz (row f_high_1100_4k7). AMP2's phase margin is 89.6 deg or more in every mode, THD at 0.19 mV peak with gain high is 0.54 % or less at 1.08 V, 0 and 70 C (row thd_1100), and the trimmed low corner reads 0.945 to 1.005 Hz in every mode at every corner (rows f_low_trimmed_1100, _4k7, _1100_4k7 and _refbuf).

With gain high, 27 more 1 pF units join C2in from out1, and two of C2fb's five 0.1 pF units are left floating, so AMP2's gain is 33.3/0.3 and AMP1 drives 33 pF rather than 53 pF. PR2's corner then sits about 14 times below PR1's. AMP2 switches on gain slices of its tail and folding sinks, each with its own degeneration, and its follower takes 100 nA more. With band high, AMP2's tail loses its band slice, and with gain high also three of its four gain slices. With gain low, the gain units' plate floats at vcm (its junctions sit in the vcm well at zero bias) and is reset during settle.

### Reference buffer and common-mode rejection

With refbuf low, vref reaches its C0 through a switch, and the reference input looks like 8.8 to 9.1 pF. Sixty-four channels sharing one reference electrode load it with about 0.58 nF. With refbuf high, a unity-gain buffer drives the reference-side C0, vref reaches the buffer's input through 40 pF, and the reference input looks like 0.007 to 0.012 pF. The buffer takes 7.6 uA and draws nothing when refbuf is low.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| CMRR at 50 Hz, buffer on (dB, row cmrr_buf, 60 or more) | 83.1 | 71.3 | 64.2 |
| CMRR at 50 Hz, buffer off (dB, reported) | 52.3 | 54.0 | 39.5 |
| Gain change under a 50 mV peak, 50 Hz common-mode tone, buffer off (dB, row cm_range, 1 or less) | 0.011 | 0.014 | 0.010 |
| Noise added by the buffer, 100 Hz to 12 kHz (uVrms) | 2.82 | 2.62 | 3.17 |
| NEF with the buffer on | 7.29 | 6.63 | 8.58 |

The cmrr bench drives vin and vref through 10 kOhm each, loads vref with 63 times the reference input's capacitance and conductance in that mode, and applies the common-mode tone to both. The buffer's added noise misses its budget of 1.5 uVrms (Open items).

## Trimming the low corner

The trim code sets the low corner. The required code differs from die to die and from corner to corner (about 100 at typical, 60 to 180 over the corners and mismatch), so you trim each die once at test and store its code. The production procedure is Python product code (trim/) and runs as follows:

1. Power the channel up and wait 6 ms.
2. Apply a 1 kHz tone to vin through the tester's 1 kOhm source at code 128, and read the amplitude on vout. This is the mid-band reference.
3. Set bit 7 and apply a 1 Hz tone of the same amplitude. Read vout and divide by the mid-band reading.
4. Keep the bit if the ratio is above 0.7071 (3.01 dB below mid-band), which means the corner is still below 1 Hz and more DAC current is needed; otherwise clear it.
5. Repeat steps 3 and 4 for bits 6 down to 0.
6. Of the final code and the next code up, keep the one whose 1 Hz ratio puts the corner nearer 1 Hz, estimated as a first-order high-pass (corner = 1 Hz x sqrt(1/ratio^2 - 1)).
7. Store the code. The procedure reports it with its residual, the estimated corner's error in percent.

Trim with gain, band and refbuf low. The low corner is set by PR1 across AMP1's C1, which no mode pin touches, so the stored code holds in every mode, and the trim_modes bench checks this at each corner. `make trim-mc` records the mode it trimmed in. The procedure takes nine readings (one at 1 kHz and eight at 1 Hz). It stops with an error on a missing or garbled reading, on a reading of the wrong tone, or on a 1 Hz response above mid-band. `make trim` runs it on the simulated channel at the typical corner, where each reading is one .ac point after a simulated power-up at that code.

## Performance

Every row at the three corners. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with passives wcs; fast is ff, 1.32 V, 70 C with passives bcs. The margin is the least distance to the nearest limit over the corners, in the row's unit. The table was written by `make datasheet` from the CI run named above.

| row | limit | unit | typical | slow | fast | least margin |
|---|---|---|---|---|---|---|
| gain | 41.9 to 43.9 | dB | 42.69 | 42.7 | 42.63 | 0.732 |
| f_high | 9 to 15 | kHz | 11.78 | 12.05 | 10.94 | 1.94 |
| f_low_trimmed | 0.85 to 1.15 | Hz | 0.9988 | 1.002 | 1.002 | 0.147 |
| trim_yield | at least 0.95 |  |  | 1 |  | 0.05 |
| noise | at most 7 | uV | 2.813 | 2.588 | 3.351 | 3.65 |
| thd | at most 1 | % | 0.3179, 0.289 | 0.325, 0.2027 | 0.2263, 0.479 | 0.521 |
| power | at most 45 | uW | 22.88 |  |  | 22.1 |
| function_typical | 41.9 to 43.9 | dB | 42.69 |  |  | 0.791 |
| function | 41.9 to 43.9 | dB | 42.69 | 42.7 | 42.64 | 0.736 |
| amp1_phase_margin | at least 60 | deg | 79.35 | 78.9 | 81.09 | 18.9 |
| amp2_phase_margin | at least 60 | deg | 90.96 | 90.46 | 92.34 | 30.5 |
| bias_startup | at most 100 | us | 48 | 54 | 40 | 46 |
| model_error | at most 10 | % | 4.585 | 4.865 | 6.127 | 3.87 |
| nef (stretch) | at most 6 |  | 4.339 |  |  | 1.66 |
| f_low_drift_cold (stretch) | 0.5 to 2 | Hz | 1.094 | 1.079 | 1.095 | 0.579 |
| f_low_drift_hot (stretch) | 0.5 to 2 | Hz | 0.924 | 0.8972 | 1.192 | 0.397 |
| output_offset_sigma (stretch) | reported | mV | 3.091 |  |  |  |
| release_out1 | at most 2000 | us | 123 | 157 | 122 | 1.84e+03 |
| release_vout | at most 2000 | us | 139 | 542 | 123 | 1.46e+03 |
| leakage_pr1_vin_side | at most 10 | % | 1.357 | 0.1995 | 4.506 | 5.49 |
| leakage_pr1_vref_side | at most 10 | % | 1 | 0.7965 | 2.044 | 7.96 |
| leakage_pr2 | at most 10 | % | 0.5218 | 1.541 | 5.022 | 4.98 |
| pr2_corner_below_pr1 | 20 to 40 |  | 24.01 | 26.74 | 23.23 | 3.23 |
| ramp_1ms | at most 10 | mV | 1.555 | 1.497 | 3.746 | 6.25 |
| ramp_10ms | at most 10 | mV | 1.519 | 1.75 | 3.104 | 6.9 |
| recovery | at most 2000 | us | 0 | 0 | 0 | 2e+03 |
| freedc_vout | at most 30 | mV | 1.482 | 1.523 | 3.669 | 26.3 |
| freedc_vout_slow_hot | at most 30 | mV |  | 5.809 |  | 24.2 |
| model_code_typical | 80 to 120 |  | 100 |  |  | 20 |
| trim_code | 16 to 250 |  | 105 | 109 | 71 | 55 |
| cmrr_buf | at least 60 | dB | 83.08 | 71.26 | 64.17 | 4.17 |
| cm_range | at most 1 | dB | 0.01067 | 0.01373 | 0.01012 | 0.986 |
| refbuf_noise | at most 1.5 | uV | 2.823 |  |  | -1.32 |
| gain_1100 | 59.8 to 61.8 | dB | 61.18 | 61.24 | 60.81 | 0.559 |
| f_high_1100 | 9 to 15 | kHz | 11.64 | 9.459 | 10.79 | 0.459 |
| f_high_4k7 | 4.0 to 5.4 | kHz | 4.908 | 5.014 | 4.691 | 0.386 |
| f_high_1100_4k7 | 4.0 to 5.4 | kHz | 4.897 | 4.634 | 4.557 | 0.503 |
| noise_139 | at most 7 | uV | 2.704 | 2.49 | 3.22 | 3.78 |
| noise_4k7 | at most 7 | uV | 2.123 | 1.951 | 2.687 | 4.31 |
| noise_1100 | at most 7 | uV | 2.534 | 2.388 | 2.964 | 4.04 |
| noise_1100_4k7 | at most 7 | uV | 1.875 | 1.767 | 2.171 | 4.83 |
| amp2_phase_margin_1100 | at least 60 | deg | 130.5 | 124 | 131.8 | 64 |
| amp2_phase_margin_4k7 | at least 60 | deg | 89.99 | 89.63 | 91.48 | 29.6 |
| amp2_phase_margin_1100_4k7 | at least 60 | deg | 102.6 | 109.5 | 104.8 | 42.6 |
| thd_1100 | at most 1 | % | 0.2314, 0.4479 | 0.3106, 0.4368 | 0.2721, 0.5366 | 0.463 |
| f_low_trimmed_1100 | 0.85 to 1.15 | Hz | 0.9935 | 0.9963 | 0.9907 | 0.141 |
| f_low_trimmed_4k7 | 0.85 to 1.15 | Hz | 0.9622 | 0.9676 | 0.9626 | 0.112 |
| f_low_trimmed_1100_4k7 | 0.85 to 1.15 | Hz | 0.9565 | 0.9634 | 0.9454 | 0.0954 |
| f_low_trimmed_refbuf | 0.85 to 1.15 | Hz | 0.9984 | 1.005 | 1.001 | 0.145 |

Notes on the table:
- Every row except the three leakage rows runs with stage1 extracted and the other blocks as schematics. The three leakage rows use stage1's schematic, because the 55 mOhm in series with each cap_cmim unit rounds the current balance of the extracted input nodes to picoamperes.
- The ac, noise, loop, freedc, ramp, recovery, modes and cmrr benches run at code 96; the trim rows run at the code the trim chose at each corner. The model rows run at the model's own code for 1 Hz.
- trim_yield is the share of 30 fixed-seed mismatch samples (seeds 1 to 30) at slow that trim into 0.85 to 1.15 Hz.
- output_offset_sigma is the sigma of vout against its nominal level over 30 samples at typical, untrimmed.
- freedc_vout is vout's distance between the operating point solved with every pseudo-resistor node free and the held one.
- ramp_1ms and ramp_10ms take the largest distance of AMP1's inputs, out1 and vout from the free operating point 5 ms after the ramp ends. recovery is 0 us at every corner because vout is already within 10 mV of its level when settle falls.
- The rows with 1100, 4k7 or refbuf in their name are the modes (see Modes). refbuf_noise is open (see Open items).

## The channel model

The model (model/, Python) describes the channel as two capacitive-feedback stages. Each stage's gain is its capacitor ratio with the high-pass of its pseudo-resistor, times T/(1 + T) with T the stage's loop gain. The low corner against code comes from the DAC's bit currents, the replica's VSG against its current, and the PR unit's conductance at VDS = 0 against its VSG. The input-referred noise is stage1's own plus stage2's divided by stage1's gain. Its parameters come from five block decks run at the same corner, through the same models and netlists as the sign-off: the bias with the trim DAC at 13 codes, one PR unit swept in VSG, the capacitor units in the netlist, and each stage alone with its loop gain (Tian probe) and its .noise. The model picks the code for 1 Hz, and the model bench then simulates the whole channel at that code and at half and twice it.

| Figure | Typical, model | Typical, transistors | Slow, model | Slow, transistors | Fast, model | Fast, transistors |
|---|---|---|---|---|---|---|
| Model's code for 1 Hz | 100 | | 104 | | 64 | |
| Low corner at that code (Hz) | 0.996 | 0.952 | 1.005 | 0.958 | 0.998 | 0.940 |
| Error of the low corner (%) | 4.59 | | 4.87 | | 6.13 | |
| Error at half and twice the code (%) | 4.58, 4.57 | | 3.35, 1.91 | | 6.90, 5.44 | |
| Mid-band gain (dB) | 42.71 | 42.69 | 42.72 | 42.70 | 42.65 | 42.63 |
| Upper corner (kHz) | 12.66 | 11.78 | 12.94 | 12.05 | 11.76 | 10.94 |
| Input-referred noise, 100 Hz to 12 kHz (uVrms) | 2.78 | 2.81 | 2.52 | 2.59 | 3.33 | 3.34 |
| Gain with gain high (dB) | 61.24 | 61.18 | 61.32 | 61.24 | 60.88 | 60.81 |
| Upper corner with gain high (kHz) | 14.71 | 11.63 | 13.04 | 9.46 | 13.37 | 10.79 |
| Upper corner with band high (kHz) | 5.05 | 4.91 | 5.16 | 5.01 | 4.83 | 4.69 |
| Upper corner with gain and band high (kHz) | 5.62 | 4.89 | 5.38 | 4.63 | 5.19 | 4.56 |
| PR1's corner, stage1 alone (Hz) | 1.002 | | 1.012 | | 1.005 | |
| PR2's corner, stage2 alone (Hz) | 0.050 | | 0.050 | | 0.050 | |
| stage1's upper corner (kHz) | 96.1 | | 100.9 | | 84.1 | |
| stage2's upper corner (kHz) | 12.9 | | 13.1 | | 12.0 | |

The transistor columns are the whole channel with stage1 extracted, at the model's code; the model bench prints both sides.

The low corner agrees within 6.2 % at the model's code at every corner (row model_error, at most 10 %), with the transistors 4.6 to 6.1 % below the model. In revision 2 it agreed within 2 %; the model has no part for PR2's inner-node capacitors, which moved the untrimmed corner by about 4 % (design note 59). The model takes PR2 as 160 replica units (its four units each carry a 40th of a replica unit's current) and places PR2's corner 20 times below PR1's, where the ac bench reads 23 to 27.

The model gives each mode's gain from its capacitor ratios (C2in with the 27 pF of gain units and C2fb of 0.3 pF with gain high) and its loop gains, from stage1 run with that mode's load and stage2 run with that mode's pins, each stage2 run started from the channel's levels after a power-up in the same mode. The gain agrees within 0.1 dB in every mode at every corner. The upper corner does not: the model reads 7.4 to 7.5 % high in the default mode, 2.9 % high with band high, 14 to 16 % high with gain and band high, and 24 to 38 % high with gain high. Each stage is characterised alone, so the loading of AMP1 by AMP2's moving inverting input near the upper corner (design note 40) is not modelled, and it grows with the 33 pF that AMP1 drives with gain high. Only the low corner is held to the transistors by a row.

## Trim yield

`make trim-mc` trimmed 200 fixed-seed mismatch samples (seeds 1001 to 1200, none of them among CI's) at slow, 1.08 V, 0 C with the production procedure on the schematic of revision 2 (before the four-unit PR2 and supply-good; not repeated on revision 3), on 2026-12-23 with six samples at a time (95 minutes). Every sample trimmed into 0.85 to 1.15 Hz: the yield is 200 of 200 (100 %) with no miss and no failed simulation. The swept corners lie between 0.981 and 1.022 Hz and the largest residual is 2.2 %. The codes run from 60 to 239 with a median of 110, 65 to 188 between the 1st and the 99th percentile, and a spread of 0.22 in ln(code). The run prints each sample's code, residual and corner as it goes and keeps them in build/trim-mc/samples.csv.

The model predicts the yield from the characterised mismatch of the DAC, the replica, the PR unit and AMP1's offset (`make model-yield`, 2026-12-23, schematic of revision 2, not repeated on revision 3). In the CI run named above, the 30 samples at slow on the revision 3 circuits all trimmed into range, with codes 70 to 201 and corners of 0.995 to 1.005 Hz. It ran the references, PR unit and stage1 decks at 100 seeds (3001 to 3100) at slow, took each term's sigma, drew 20000 dies with those sigmas, and trimmed each die on the model with the production procedure.

| Term | Sigma over 100 seeds |
|---|---|
| DAC gain, common to every bit (replica current at code 255) | 9.7 % |
| Each bit apart from the common term, bit 0 to bit 7 | 14, 9.2, 8.0, 6.2, 6.0, 5.6, 5.4, 3.8 % |
| Replica VSG at a given current | 0.62 mV |
| PR unit conductance at a given VSG | 17.8 % |
| AMP1 input offset, which moves PR1's source | 0.54 mV |

The model trims 20000 of the 20000 drawn dies into 0.85 to 1.15 Hz (predicted yield 100 %, corners 0.945 to 1.076 Hz). Their codes have a median of 104 and run from 63 to 174 between the 1st and the 99th percentile (43 to 255 in all, two dies at 255). The spread of the code is 0.22 in ln(code).

| | Transistors, `make trim-mc` | Model, `make model-yield` |
|---|---|---|
| Samples or dies | 200 | 20000 |
| Yield into 0.85 to 1.15 Hz | 100 % (200 of 200) | 100 % (20000 of 20000) |
| Median code | 110 | 104 |
| Codes, 1st to 99th percentile | 65 to 188 | 63 to 174 |
| Spread of ln(code) | 0.22 | 0.22 |

The model's median code sits 5 % below the transistors', as at the nominal slow corner, where the model picks 104 and the trim 106. In both, almost every code lies well inside the DAC's range (the model puts 2 of its 20000 dies at code 255, and they still trim into range), so the yield is set by the trim's resolution and not by its range.

## Low corner against temperature

The drift bench trims at 27 C and then reads the low corner at 0 and 70 C at the same code, at each process corner with that corner's supply (extracted).

| Process corner | Code trimmed at 27 C | Low corner at 0 C (Hz) | at 27 C (Hz) | at 70 C (Hz) |
|---|---|---|---|---|
| typical (1.2 V) | 105 | 1.095 | 0.999 | 0.922 |
| slow (1.08 V) | 118 | 1.079 | 1.001 | 0.897 |
| fast (1.32 V) | 93 | 1.095 | 1.004 | 1.191 |

The corner moves by at most 19 % over 0 to 70 C after a trim at 27 C, inside the 0.5 to 2 Hz of the stretch rows.

## Output offset, power, noise efficiency and area

The untrimmed output offset has a sigma of 3.1 mV over 30 samples at typical (extracted). The channel draws 19.1 uA (22.9 uW) at typical in the default mode, bias reference included. The noise efficiency factor on that current is 4.34 at typical (100 Hz to 12 kHz, 2.81 uVrms), which meets the stretch target of 6 and the architecture's budget of 4.5.

stage1 is drawn: 453.1 by 584.6 um, 0.265 mm2, with its capacitor array in the top 310 um. bias, trimdac, stage2 and refbuf are not drawn. Their area is estimated at 0.040, 0.003, 0.131 and 0.117 mm2 from their device areas at stage1's drawn density (3.40 times its device area), so the macro is estimated at 0.555 mm2 before top-level wiring (`make datasheet`, from the netlists and the drawn stage1).

## Plots

The plots are drawn by `make datasheet` from the CI run named above, from the model bench's records.

![Response at three trim codes](response_codes.png)

The channel's response at the model's code and at half and twice it, typical corner, transistors (solid, extracted) and model (dashed).

![Low corner against trim code](corner_vs_code.png)

The low corner against code at the three corners, model (lines) and transistors (points, extracted).

![Input-referred noise density](noise_density.png)

Input-referred noise density at the model's code, transistors (extracted) and model, 1 kOhm source included.

![stage1 layout](stage1_layout.png)

stage1 as drawn: the capacitor array with its ring of dummies at the top, the input pair in common-centroid quarters below it, PR1 and the reset switches under the array.

## Runs outside CI

The sections below come from runs outside CI, each named with its make target and date. Unless a section says otherwise they were made on the schematic of every block (stage1 included) with the revision 3 circuits before the modes: AMP2 with its 225 nA tail and undegenerated sinks, AMP1 with its 1 uA reference and 2 uA cascode-gate leg, and no reference buffer. None of them was repeated on the circuits with the modes.

### Trim at 70 C

The production trim was run at 70 C for each process at both ends of the supply (`make trim-hot`, 2026-12-23, schematic). Each process takes its passives as in the corners above, typ at typical, wcs at slow and bcs at fast. Every case trimmed into 0.85 to 1.15 Hz with nine readings. The replica's VSG is set by the code and does not move with the supply, while vpr follows vcm at 3/8 of the supply.

| Process | Supply (V) | Code | Low corner (Hz) | Residual (%) | vpr (V) | Replica VSG (mV) |
|---|---|---|---|---|---|---|
| typical | 1.08 | 115 | 0.9995 | -0.05 | 0.315 | 91.1 |
| typical | 1.32 | 114 | 0.9986 | -0.14 | 0.405 | 91.1 |
| slow | 1.08 | 132 | 1.0017 | +0.16 | 0.259 | 146.9 |
| slow | 1.32 | 131 | 0.9993 | -0.07 | 0.349 | 147.0 |
| fast | 1.08 | 72 | 1.0018 | +0.17 | 0.371 | 36.4 |
| fast | 1.32 | 71 | 1.0000 | -0.01 | 0.461 | 36.4 |

### vout held for 20 s

The channel was run for 20 s from its settled state with no signal, at fast and at ss, 70 C, 1.08 V (`make vout-hold`, 2026-12-23, schematic, code 96, 0.1 ms maximum step), on the previous AMP2 with its 225 nA tail, before the gain units; not repeated since. The pseudo-resistor nodes start at their levels at the end of a 5.5 ms power-up, every other node at the DC point those levels give. vout is given against its free operating point.

| Case | vout at the operating point (V) | 0 s | 1 s | 5 s | 10 s | 20 s | Largest distance (mV) |
|---|---|---|---|---|---|---|---|
| fast | 0.6113 | -3.1 | -1.7 | -7.9 | -0.9 | +0.0 | 13.0 |
| ss, 70 C, 1.08 V | 0.6016 | -5.1 | -4.4 | -5.0 | -2.5 | -0.3 | 5.7 |

vout stayed within 20 mV of its operating point in both cases and ended within 0.4 mV of it. A 1 ms maximum step gave a spurious 36 mV excursion at ss, 70 C (design note 57). On the present circuit a transient of seconds with gain low drifts, because the gain units' floating plate carries their plus pins and its current balance rounds on the cap_cmim units' 55 mOhm.

### Ideal capacitors on the pseudo-resistor nodes

The freedc bench was run at fast with every cap_cmim unit on a pseudo-resistor node (AMP1's inputs, AMP2's inputs, PR2's inner nodes and gate) replaced by an ideal capacitor of the unit's value at that corner, and once more on the same netlist with the kit's capacitors (`python3 -m powerup.idealcaps --corner fast`, with and without `--kit`, 2026-12-23, schematic). vout's free level lies 3.29 mV from the held one with ideal capacitors and 3.09 mV with the kit's, and 1 fA into AMP2's inverting input moves vout by -5.57 mV in both. The cap_cmim series resistors therefore add no measurable current at these nodes once only their minus plates sit on them (design note 43).

### Crossings

The ac bench and both loop benches were run at the slow process at 70 C and at the fast process at 0 C, both at 1.08 V and code 96 (`make crossings`, 2026-12-23, stage1 extracted, the other blocks schematic). Every row holds at both. The upper corner at slow, 70 C is the figure nearest its limit, 4 % above 9 kHz. The free operating point at ss, 70 C, 1.08 V is a CI row (freedc_vout_slow_hot).

| Figure | Limit | Slow, 70 C | Fast, 0 C |
|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | 41.9 to 43.9 | 42.49 | 42.63 |
| Upper -3 dB corner (kHz) | 9 to 15 | 9.37 | 12.75 |
| AMP1 phase margin (deg) | 60 or more | 83.8 | 78.6 |
| AMP2 phase margin (deg) | 60 or more | 95.9 | 94.8 |
| PR1's corner over PR2's | 20 to 40 | 31.7 | 24.3 |
| Untrimmed low corner (Hz) | | 0.73 | 1.12 |
| PR2's corner (Hz) | | 0.024 | 0.049 |

### Start-up over mismatch

The startup bench was run on 30 fixed-seed mismatch samples (seeds 1 to 30) at the fast and at the slow corner (`make startup-mc`, 2026-12-23, schematic of revision 2, before supply-good and the 4.4 ms timer; not repeated on revision 3). Every sample meets the rows release_out1, release_vout and bias_startup. In every sample at both corners the last excursion of out1 and of vout comes before the release of the fast settle starts, so the release moves neither output by more than 10 mV. The slow figures are vout still settling from the power-up.

| Figure | Limit | Fast, worst (sample) | Slow, worst (sample) |
|---|---|---|---|
| Bias start-up after a 10 us ramp (us) | 100 or less | 28.0 (26) | 38.5 (26) |
| Last time out1 is outside 10 mV of its settled level (us) | 2000 or less | 80 (26) | 240 (10) |
| Last time vout is outside 10 mV of its settled level (us) | 2000 or less | 79 (26) | 1138 (17) |
| Start of the release of the fast settle (us) | | 1027 to 1285 | 1042 to 1400 |
| vcm at the end of the power-up (V) | | 0.486 to 0.508 | 0.394 to 0.416 |

### Distortion after 2 s

The THD bench was run for 2 s of the 1.5 mV, 1 kHz tone at slow and fast, 1.08 V, 0 and 70 C (`make thd-long`, 2026-12-23, schematic, code 96), with a maximum step of 4 us. THD is taken over the last five cycles. vout's shift is its mean over the last 10 ms against its level from 5 to 5.5 ms, just before the tone starts.

| Process, temperature | THD after 2 s (%) | vout's shift after 2 s (mV) | vout's slope over the last cycles (mV/s) |
|---|---|---|---|
| slow, 0 C | 0.064 | -33.0 | -16.5 |
| slow, 70 C | 0.042 | -33.4 | -16.8 |
| fast, 0 C | 0.093 | -33.2 | -16.8 |
| fast, 70 C | 0.255 | -37.9 | -19.1 |

THD stays under the 1 % row in every case. Under the full-swing tone PR2 rectifies: vout has moved about 33 to 38 mV down after 2 s and is still falling by 17 to 19 mV/s, so where it settles under a long tone is still not shown. In revision 2 the same runs moved vout by -28 to +110 mV. The 4 us step was checked on the 12 ms run in revision 2; drifts from this run are uncertain by about a third (design note 35).

## Open items

signoff/pending lists what is not met, each with its reason. The reference buffer adds 2.82 uVrms at typical against its budget of 1.5 uVrms, after three attempts (design notes 79 to 81): the thick-oxide pair's thermal noise alone is about 1.7 uVrms at the buffer's 8 uA. vout's level under a long full-swing tone is not shown (distortion after 2 s, above, on the previous AMP2). The blocks other than stage1 are not drawn yet. The model's upper corner is not held to the transistors (the channel model, above).
