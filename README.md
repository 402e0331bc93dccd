# ilotrimfrontend

ilotrimfrontend is a hard macro for IHP SG13G2: one low-noise neural-recording channel for wearable and implantable recording chips. It amplifies an electrode signal by 139 V/V (42.9 dB) from a low corner near 1 Hz to an upper corner of 12 kHz and drives a 2 pF sampling load from a 1.08 to 1.32 V supply. The low corner is set per die by an 8-bit trim code. The code sets the gate of a PMOS pseudo-resistor through a diode-connected replica fed by a binary current DAC, so the pseudo-resistance follows Ut/I_DAC rather than the threshold voltage.

This is a first cut at schematic level. The mid-band gain, upper corner, power, transient function and the stability of both amplifiers meet the specification at every corner. The trimmed low corner, noise and THD do not yet, for the reasons given below and in doc/design_review.rst.

```
 vin --C0--+--[AMP1]--+--C2in--+--[AMP2]--+-- vout (2 pF)
           |  C1, PR1 |        | C2fb,PR2 |
 vref --C0-+ (mirror) |        +----------+
           |          |
 trim7..0 -> [trimdac: 8-bit DAC -> replica PMOS] -> vpr (gates of PR1, PR2)
 ibias ----> [bias: cascode mirrors, vcm, fast settle] -> every block
```

| Block | File | Contents |
|---|---|---|
| stage1 | circuits/stage1.sp | AMP1, a folded-cascode OTA with a PMOS input pair, C0 = 44 and C1 = 4 cap_cmim units per side, PR1 of two pseudo-resistor units across each C1 |
| stage2 | circuits/stage2.sp | AMP2, a folded-cascode OTA with C2in/C2fb = 38/3 and a bootstrapped PR2 |
| trimdac | circuits/trimdac.sp | 8-bit binary current DAC, 100:1 divider and the replica of 150 pseudo-resistor units |
| bias | circuits/bias.sp | Cascode mirrors from ibias, the common level vcm and the power-on fast settle |
| channel | circuits/channel.sp | The macro: the four blocks and nothing else |

## Ports

The subcircuit is `channel vdd vss ibias vin vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 1.2 V nominal; vss is the substrate |
| ibias | input | Sink 1.00 uA out of this pin; the macro draws it from vdd |
| vin | input | Electrode, AC-coupled through C0 |
| vref | input | Reference electrode, AC-coupled through its own C0 |
| trim7 .. trim0 | input | Trim code at CMOS levels, trim7 is the MSB; static during operation |
| vout | output | Drives the 2 pF sampling load at the common level vcm |

## Results

Every figure below comes from the schematic (no block is drawn yet), from the sign-off run `signoff run signoff/frontend.toml` of 2026-12-22 on the committed netlists. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs); THD is run at 1.08 V and at 0 and 70 C for each process corner.

| Figure | Limit | Worst over corners | Status |
|---|---|---|---|
| Mid-band gain at 1 kHz | 42.9 dB within 1 dB | 42.59 dB (fast) | met |
| Upper -3 dB corner | 9 to 15 kHz | 10.29 kHz (fast) | met |
| Transient gain, whole channel on transistors | 41.9 to 43.9 dB | 42.71 dB (typical) | met |
| Power | 45 uW at typical | 16.1 uW | met |
| AMP1 and AMP2 phase margins | 60 deg or more | 76.7 and 90.4 deg | met |
| Bias start-up | 100 us or less | 625 us (fast), 19 us elsewhere | missed at fast |
| Trimmed low corner | 1 Hz within 15 % | trim does not complete | not met |
| Input-referred noise, 100 Hz to 12 kHz | 7 uVrms or less | 21.0 uVrms (fast) | missed |
| THD at 1.5 mV, 1 kHz, 1.08 V | 1 % or less | 19.7 % (fast, 0 C) | missed |

doc/datasheet.md gives the figures per corner and the open items.

## Commands

You need the IHP SG13G2 kit in $PDK_ROOT, ngspice, Python 3 with numpy and scipy, and the `signoff` command, which this project needs for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off.

Trim the channel at the typical corner. This runs the production trim procedure in trim/ against the simulated channel and prints each measurement, the chosen code and its residual:

```
make trim
```

Run the tests and the whole sign-off (the test command of this project):

```
make test
```

`make trim-mc` trims 200 fixed-seed mismatch samples at the slow corner and prints each code, residual and miss.

## Trim procedure

The trim applies a 1 kHz tone and a 1 Hz tone through the tester's 1 kOhm source and compares the 1 Hz response with the 1 kHz one. It sets the code MSB first and keeps each bit while the 1 Hz response stays above 3.01 dB below mid-band, so it uses nine measurements (one at mid-band and eight codes). It reports the nearer of the two codes around the crossing and the residual of its corner in percent, estimated from a first-order high-pass. A missing or garbled reading, a reading of the wrong tone, or a 1 Hz response above mid-band stops the trim with an error. In simulation each measurement is one .ac point on the whole channel.
