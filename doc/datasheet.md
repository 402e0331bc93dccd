# ilotrimfrontend datasheet

Every figure on this page comes from the schematic (estimated wire loads, no block drawn yet), from the sign-off run `signoff run signoff/frontend.toml` of 2026-12-22 on the committed netlists. None comes from the model, which is not built, or from an extracted layout. The trim code is 96 wherever no trim was run.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | 0 to 70 C |
| Bias input | 1.00 uA sunk from ibias |
| Load | 2 pF on vout |
| Source | 1 kOhm on vin and vref |

## Figures per corner

Corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V, 70 C, passives bcs).

| Figure | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | 41.9 to 43.9 | 42.67 | 42.70 | 42.59 | ac | met |
| Upper -3 dB corner (kHz) | 9 to 15 | 11.16 | 11.76 | 10.29 | ac | met |
| Gain of a 1 mV, 1 kHz tone in a transient (dB) | 41.9 to 43.9 | 42.71 | 42.73 | 42.73 | tran | met |
| Power (uW) | 45 at typical | 16.1 | | | power | met |
| AMP1 phase margin (deg) | 60 or more | 77.0 | 77.6 | 76.7 | amp1_loop | met |
| AMP2 phase margin (deg) | 60 or more | 90.6 | 90.4 | 91.1 | amp2_loop | met |
| Bias start-up after a 10 us ramp (us) | 100 or less | 18 | 19 | 625 | startup | missed at fast |
| Input-referred noise, 100 Hz to 12 kHz (uVrms) | 7 or less | 17.1 | 20.8 | 21.0 | noise | missed |
| NEF (stretch) | 6 or less | 22.1 | | | noise | missed |
| Low -3 dB corner at code 96, untrimmed (Hz) | | 3.24 | 6.05 | 20.7 | ac | reported |
| Low corner of AMP1 alone at code 96 (Hz) | | 0.60 | 0.83 | 9.9 | ac | reported |
| Low corner of AMP2 alone at code 96 (Hz) | | 3.14 | 5.94 | 16.5 | ac | reported |
| Trimmed low corner (Hz) | 0.85 to 1.15 | no value | no value | no value | trim | not met |
| Output settles within 10 mV of vcm after power-up: out1, vout (us) | | 47, 79 | 233, 304 | 127, 125 | startup | reported |
| End of the fast settle after the start of the ramp (us) | | 893 | 1103 | 619 | startup | reported |

THD at 1.5 mV peak and 1 kHz, at 1.08 V (thd bench; limit 1 %):

| Process | 0 C | 70 C |
|---|---|---|
| typical | 0.34 % | 0.45 % |
| slow | 0.38 % | 0.21 % |
| fast | 19.7 % | 2.4 % |

The untrimmed output offset at typical, over 28 of 30 fixed-seed mismatch samples of the offset bench, has a mean of -95 mV and a sigma of 122 mV. Two samples did not reach an operating point and are not counted.

## Open items

The trim search does not complete: at low codes AMP2's single PR2 unit cannot carry its input node's gate current and the channel loses its operating point. AMP1's inputs carry picoamperes of gate tunnelling current, against the 0.33 pA that PR1 carries at 1 Hz, so even a completed trim would not reach 1 Hz at the fast corner. The noise is set by the shot noise of the input pairs' gate current and the flicker noise of the pairs. doc/design_review.rst gives each of these cases, and signoff/pending lists every open row with its reason.

Area is not reported until stage1 is drawn.
