# ilotrimfrontend datasheet

The figures per corner come from the CI run of 2026-12-23 (`signoff run signoff/frontend.toml` on commit d5ec0b7), with stage1 simulated as extracted from its layout and the other blocks as schematics; the leakage rows alone use stage1's schematic. None comes from the model, which is not built. The trim code is 96 wherever no trim was run. The sections on the trim at 70 C, the crossings, the start-up over mismatch and the distortion after 2 s come from the runs outside CI that each names, all of 2026-12-23 and all on the schematic, before stage1 was drawn.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | 0 to 70 C |
| Bias input | 1.00 uA sunk from ibias |
| Load | 2 pF on vout |
| Source | 1 kOhm on vin and vref |

## Figures per corner

The README's results table gives every row at typical, slow and fast from that run. The untrimmed low corner at code 96 is 0.96 / 0.91 / 1.30 Hz and PR1's corner is 32.8 / 30.6 / 331 times PR2's (typical / slow / fast, ac bench). The trim chose codes 101, 106 and 63; the drift bench, trimming at 27 C, chose 101, 114 and 88. The output offset (vout against vcm) has a sigma of 4.7 mV over 30 samples at typical.

## Area

stage1 is 453.1 by 603.5 um (0.273 mm2) as drawn; the capacitor array with its ring of dummies takes the top 310 um. bias, trimdac and stage2 are not drawn, so the area of the whole macro is not reported yet.

## Trim at 70 C

The production trim was run at 70 C for each process at both ends of the supply (`make trim-hot`, 2026-12-23, schematic). Each process takes its passives as in the corners above, typ at typical, wcs at slow and bcs at fast. Every case trimmed into 0.85 to 1.15 Hz with nine readings. The replica's VSG is set by the code and does not move with the supply, while vpr follows vcm at 3/8 of the supply.

| Process | Supply (V) | Code | Low corner (Hz) | Residual (%) | vpr (V) | Replica VSG (mV) |
|---|---|---|---|---|---|---|
| typical | 1.08 | 109 | 0.997 | -0.36 | 0.318 | 88.6 |
| typical | 1.32 | 108 | 0.999 | -0.14 | 0.408 | 88.6 |
| slow | 1.08 | 126 | 0.997 | -0.31 | 0.261 | 144.6 |
| slow | 1.32 | 125 | 1.004 | +0.37 | 0.351 | 144.7 |
| fast | 1.08 | 64 | 0.999 | -0.10 | 0.374 | 33.1 |
| fast | 1.32 | 63 | 1.001 | +0.04 | 0.464 | 33.1 |

## Crossings

The ac bench and both loop benches were run at the slow process at 70 C and at the fast process at 0 C, both at 1.08 V and code 96 (`make crossings`, 2026-12-23, schematic). Every row holds at both. The upper corner at slow, 70 C is the figure nearest its limit, 4 % above 9 kHz.

| Figure | Limit | Slow, 70 C | Fast, 0 C |
|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | 41.9 to 43.9 | 42.50 | 42.65 |
| Upper -3 dB corner (kHz) | 9 to 15 | 9.36 | 12.74 |
| AMP1 phase margin (deg) | 60 or more | 84.7 | 79.3 |
| AMP2 phase margin (deg) | 60 or more | 96.0 | 94.9 |
| Leakage into AMP1's inputs, vin / vref side (% of PR1's forward current) | 10 or less | 4.8 / 3.4 | 4.1 / 1.7 |
| Leakage into AMP2's inverting input (% of PR2's forward current) | 10 or less | 2.5 | 0.04 |
| PR1's corner over PR2's | 20 or more | 638 | 29.0 |
| Untrimmed low corner (Hz) | | 0.76 | 1.17 |
| PR2's corner (Hz) | | 0.0012 | 0.041 |

## Start-up over mismatch

The startup bench was run on 30 fixed-seed mismatch samples (seeds 1 to 30) at the fast and at the slow corner (`make startup-mc`, 2026-12-23, schematic). Every sample meets the rows release_out1, release_vout and bias_startup. In every sample at both corners the last excursion of out1 and of vout comes before the release of the fast settle starts, so the release moves neither output by more than 10 mV. The slow figures are vout still settling from the power-up.

| Figure | Limit | Fast, worst (sample) | Slow, worst (sample) |
|---|---|---|---|
| Bias start-up after a 10 us ramp (us) | 100 or less | 28.0 (26) | 38.5 (26) |
| Last time out1 is outside 10 mV of its settled level (us) | 2000 or less | 80 (26) | 240 (10) |
| Last time vout is outside 10 mV of its settled level (us) | 2000 or less | 79 (26) | 1138 (17) |
| Start of the release of the fast settle (us) | | 1027 to 1285 | 1042 to 1400 |
| vcm at the end of the power-up (V) | | 0.486 to 0.508 | 0.394 to 0.416 |

## Distortion after 2 s

The THD bench was run for 2 s of the 1.5 mV, 1 kHz tone at slow and fast, 1.08 V, 0 and 70 C (`make thd-long`, 2026-12-23, schematic, code 96), with a maximum step of 4 us. THD is taken over the last five cycles. vout's shift is its mean over the last 10 ms against its level from 1.5 to 2 ms, just before the tone starts.

| Process, temperature | THD after 2 s (%) | THD at 12 ms, sign-off run (%) | vout's shift after 2 s (mV) | vout's slope over the last 0.2 s (mV/s) |
|---|---|---|---|---|
| slow, 0 C | 0.068 | 0.078 | -28.1 | -4.2 |
| slow, 70 C | 0.233 | 0.069 | +88.3 | +28.0 |
| fast, 0 C | 0.107 | 0.107 | -23.4 | -15.7 |
| fast, 70 C | 0.074 | 0.157 | +109.7 | +33.7 |

THD stays under the 1 % row in every case. At 70 C vout has not settled after 2 s and is still rising by about 30 mV/s, and at slow, 70 C THD grows with it, from 0.070 % at 12 ms to 0.165 % at 1 s and 0.233 % at 2 s. PR2's corner at slow, 70 C is 0.0012 Hz (crossings above), a time constant of about two minutes, so these runs do not show where vout settles at 70 C.

The 4 us step was checked against the 0.5 us step of the sign-off THD bench on its 12 ms run. It gives 0.157 % against 0.157 % at fast, 70 C and 0.071 % against 0.078 % at slow, 0 C, and both agree within 1 % once vout's ramp over the five cycles is fitted out. vout's drift depends more on the step. Over the first 100 ms at slow, 70 C vout moved 16.6 mV at 4 us and 12.6 mV at 0.5 us, so the shifts above are uncertain by about a third.

## Open items

The Python model and its row, and the planted faults in circuits that come with it, are not built. vout's level under a long full-swing tone at 70 C is not shown (distortion after 2 s, above). signoff/pending lists each with its reason.
