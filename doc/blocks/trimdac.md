# Trim DAC and replica (revision 2)

The trim DAC turns the 12.5 nA idac reference and the code on trim7 to trim0 into the gate voltage vpr of every pseudo-resistor unit. Every figure below is from the schematic (circuits/trimdac.sp), simulated on 2026-12-22 with benches/blocks/trimdac_codes.sp.

## Design

idac feeds an lv PMOS diode of 240 fingers of 0.15/4 um, so one finger is an LSB of 52 pA. Bit k is a PMOS with 2^k of the same fingers. Its drain reaches the summing node isum through three 0.15/0.13 um NMOS devices in series, gated by its trim pin. Off cells are stopped at the drain, because an lv PMOS finger at VSG = 0 still conducts 8 pA at fast, 70 C. Three short devices in series leak less than one short device or one 10 um long device (short lv devices have a higher threshold).

isum sinks into an hv NMOS diode of 128 fingers of 0.3/10 um, and a two-finger copy sinks I_DAC/64 from vpr. The divider is hv because an lv NMOS conducts about 7 nA per square at VGS = 0 at fast, 70 C, far above the sub-nA currents it must mirror. The fingers are narrow and long so that isum sits 0.1 V or more above vss at fast. The off switches then see a negative VGS, which brings their leakage at code 0 from 127 pA (1/2 um fingers) to 31 pA.

The replica is 128 PR units (sg13_hv_pmos 0.3/1.5 um, as ng=128) with source and well at vcm and gate and drain on vpr. A PR unit then conducts g = I_F/Ut at VDS = 0, with I_F = I_DAC/(64 x 128)/(1 - exp(-VSG/Ut)). The replica's drain junction sits at a reverse bias of VSG only, so vpr loses under 0.7 % of the replica current at 70 C and no leakage cancel is fitted.

The DAC draws the 12.5 nA of idac from vdd and nothing else. The replica current (up to 0.23 nA at code 255) is drawn from vcm.

## Law against code

The deck sinks 12.5 nA from idac, sets vcm to 3/8 vdd and drives the trim pins through 1 kOhm from vdd or vss. A test PR unit has its source and well at vcm, its drain 1 mV below and its gate on vpr. The deck prints each code's DAC current, divider and replica currents, vpr, the replica's VSG, the test unit's conductance and three leakage ratios, then the code for 25 pS interpolated in log(g).

| corner | code for 25 pS | VSG there (mV) | vpr there (V) | vpr at code 255 (V) | VSG at code 32 (mV) |
|---|---|---|---|---|---|
| typical | 103 | 206 | 0.244 | 0.206 | 157 |
| slow | 96 | 327 | 0.078 | 0.046 | 286 |
| fast | 79 | 39 | 0.456 | 0.411 | 18 |
| slow_hot | 117 | 140 | 0.265 | 0.226 | 78 |
| fast_cold | 94 | 222 | 0.183 | 0.146 | 183 |
| fast_low | 80 | 39 | 0.367 | 0.321 | 18 |

| code | DAC current, typical (nA) | divider output, typical (pA) | g, typical (pS) | g, slow (pS) | g, fast (pS) |
|---|---|---|---|---|---|
| 16 | 0.836 | 13.1 | 3.96 | 4.28 | 13.9 |
| 32 | 1.672 | 26.1 | 7.87 | 8.53 | 16.4 |
| 64 | 3.343 | 52.2 | 15.7 | 16.9 | 22.2 |
| 96 | 5.015 | 78.2 | 23.5 | 25.0 | 28.5 |
| 128 | 6.686 | 104.2 | 31.4 | 32.7 | 35.1 |
| 160 | 8.358 | 130.3 | 39.2 | 40.0 | 41.9 |
| 192 | 10.03 | 156.3 | 47.0 | 46.8 | 48.9 |
| 255 | 13.32 | 207.4 | 62.3 | 59.0 | 63.2 |

The DAC current rises with code at every printed code and corner. Near the 25 pS code one step changes g by about 1 % (under 3.5 % down to code 30). Monotonicity was checked only at the printed codes, not at every major transition and not under mismatch.

## Mismatch

30 mismatch samples (seeds 1 to 30) per corner, code for 25 pS:

| corner | mean | sigma | lowest sample | highest sample | mean -3 sigma | mean +3 sigma |
|---|---|---|---|---|---|---|
| typical | 104.9 | 18.1 | 80.8 | 154.7 | 50 | 159 |
| slow | 99.5 | 19.7 | 73.4 | 155.6 | 41 | 158 |
| fast | 80.1 | 16.8 | 52.5 | 125.7 | 30 | 130 |
| slow_hot | 117.6 | 17.4 | 93.9 | 164.6 | 66 | 170 |
| fast_cold | 96.2 | 18.7 | 70.9 | 148.8 | 40 | 152 |
| fast_low | 80.6 | 16.9 | 52.8 | 126.5 | 30 | 131 |

## Leakage at 70 C

Each ratio is the leakage onto a node against the current that node carries: the off cells' current into isum, the gate and junction currents lost from idac, and the difference between the divider output and the replica's channel current on vpr.

| corner, code | isum (%) | idac (%) | vpr (%) |
|---|---|---|---|
| fast, 16 | 1.74 | 0.10 | 0.15 |
| fast, 32 | 0.84 | 0.06 | 0.14 |
| fast, 64 | 0.40 | 0.03 | 0.12 |
| fast, 96 | 0.23 | 0.11 | 0.11 |
| fast_low, 16 | 1.12 | 0.12 | 0.15 |
| fast_low, 32 | 0.53 | 0.09 | 0.14 |
| slow_hot, 16 | 0.16 | 0.10 | 0.66 |
| slow_hot, 96 | 0.02 | 0.09 | 0.24 |
| typical at 70 C, 16 | 0.53 | 0.11 | 0.34 |
| typical at 70 C, 96 | 0.07 | 0.08 | 0.18 |

## Limits

At slow, vpr falls below 50 mV above code 225 (46 mV at 255). The highest 3-sigma code at slow is 158 (vpr about 61 mV), so codes above 225 must not be used there. At fast and fast_low, the replica's VSG falls below 20 mV below code 37. The lowest 3-sigma code there is 30 (VSG about 17 mV), which misses the 20 mV rule by 3 mV. The isum leakage exceeds 1 % below about code 28 at fast and code 20 at fast_low.
