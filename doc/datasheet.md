# ilotrimfrontend datasheet

Every figure on this page comes from the schematic of revision 2 (estimated wire loads, no block drawn yet), from the sign-off run `signoff run signoff/frontend.toml` of 2026-12-23 on the committed netlists. None comes from the model, which is not built, or from an extracted layout. The trim code is 96 wherever no trim was run.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | 0 to 70 C |
| Bias input | 1.00 uA sunk from ibias |
| Load | 2 pF on vout |
| Source | 1 kOhm on vin and vref |

## Figures per corner

The README's results table gives every row at typical, slow and fast from that run. The untrimmed low corner at code 96 is 0.96 / 0.91 / 1.30 Hz and PR2's corner 0.029 / 0.030 / 0.0021 Hz (typical / slow / fast, ac bench). The trim chose codes 101, 106 and 63; the drift bench, trimming at 27 C, chose 101, 114 and 88.

## Open items

The 30-sample trim yield at slow is not measured: 10 samples stop when the solver does not converge from the settled power-up levels at one of the codes read, and the 20 that ran all trimmed into range. The model, the stage1 layout, the planted faults and the runs outside CI are not built or not run. signoff/pending lists each with its reason. Area is not reported until stage1 is drawn.
