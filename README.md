# ilotrimfrontend

ilotrimfrontend is a hard macro for IHP SG13G2: one low-noise neural-recording channel for wearable and implantable recording chips. It amplifies an electrode signal by 139 V/V (42.9 dB) from a low corner trimmed to 1 Hz up to an upper corner near 12 kHz, and drives a 2 pF sampling load from a 1.08 to 1.32 V supply. The low corner is set per die by an 8-bit trim code. The code sets the gate of every pseudo-resistor through a diode-connected replica fed by a binary current DAC, so the pseudo-resistance follows Ut/I_DAC rather than the threshold voltage.

The circuits use sg13_lv MOS, cap_cmim and rppd, as the specification lists, except that every gate touching a pseudo-resistor node is a thick-oxide sg13_hv_pmos (both input pairs, every pseudo-resistor unit and the replica), because the thin-oxide gate tunnelling current is larger than the picoamperes the pseudo-resistors carry. A few more thick-oxide devices stand where a row cannot be met with thin oxide, each with its reason beside it in the netlist: the reset switches on pseudo-resistor nodes and the follower that drives PR2's gate during the fast settle (thin-oxide switches leak through their gate overlap), AMP1's NMOS cascodes (output resistance), the trim DAC's divider (a thin-oxide NMOS conducts nanoamperes at VGS = 0 at ff, 70 C) and the input pairs of the vcm buffer and the timer comparator (they sit on a ladder tap of about 1 GOhm).

This is revision 3: every pseudo-resistor node has its own DC point, a supply-good detector and a settle pin restore the channel after slow supply ramps and input artefacts, and three static mode pins select a gain of 1100 V/V, a 4.7 kHz spike band and a per-channel reference buffer. stage1 (AMP1 with its capacitors and pseudo-resistors) is drawn (layout/stage1.py, `make layout`), 453 by 585 um (0.265 mm2), and simulated as extracted; the other blocks are schematics with estimated wire loads. The macro has no logic (the trim code and the mode pins are static pins), so no logic bench or OpenROAD flow applies to it.

The ilotrimfrontend datasheet is the user guide: ports, biasing, the trim procedure, every figure at each corner, and the plots.

```
 vin ----------C0--+--[AMP1]--+--C2in (+ gain units)--+--[AMP2 in slices]--+---- vout (2 pF)
                   | C1, PR1  |                       | C2fb               |
 vref -[refbuf]-C0-+ (mirror) |                       +-PR2--vfb-[follower]+
                   |          |
 trim7..0 -> [trimdac: 8-bit DAC -> 64:1 divider -> hv replica at vcm] -> vpr (PR gates)
 ibias, settle -> [bias: cascode mirrors, vcm = 3/8 vdd, supply-good, fast settle] -> every block
 gain, band, refbuf: static mode pins
```

| Block | File | Contents |
|---|---|---|
| stage1 | circuits/stage1.sp | AMP1, a folded-cascode OTA with a 3000/0.6 um thick-oxide PMOS pair at 6.5 uA per side and rppd folding sinks, biased from a 0.25 uA reference; C0 = 44 pF and C1 = 4 pF per side in 1 pF cap_cmim units; one PR unit across each C1; complementary reset switches |
| stage2 | circuits/stage2.sp | AMP2, a folded-cascode OTA with a 400/0.5 um thick-oxide pair whose tail and rppd-degenerated folding sinks come in slices that the gain and band pins switch; C2in/C2fb = 6.3/0.5 pF, and with gain high 27 more 1 pF units onto out1 and C2fb at 0.3 pF; PR2, four 0.3/54 um thick-oxide units from the inverting input to vfb, whose common gate sits one unit VSG below the midpoint of the inverting input and vfb and follows the output swing; the vout follower; AMP2's reference input at vcm through its own filter |
| trimdac | circuits/trimdac.sp | 8-bit binary current DAC with a 52 pA LSB, 64:1 divider and the replica of 128 PR units |
| bias | circuits/bias.sp | Cascode mirrors from ibias, vcm at 3/8 of the supply from a buffered diode ladder, supply-good (0.73 to 0.93 V), and the fast settle: after power-up for 3.5 to 4.5 ms past supply-good, and while the settle pin is high; released over about 180 us |
| refbuf | circuits/refbuf.sp | Reference buffer: with refbuf high a unity-gain amplifier with a 1500/0.4 um thick-oxide pair at 7 uA drives the reference-side C0, its gate reached from vref through 40 pF and biased at vcm by two thick-oxide pseudo-resistor units; with refbuf low a switch passes vref to C0 and the buffer draws no current |
| channel | circuits/channel.sp | The macro: the five blocks and nothing else |

The PR unit is a 0.3/1.5 um sg13_hv_pmos with its well on vcm. At the trimmed code it conducts 25 pS at VDS = 0 (40 GOhm, 1 Hz with C1 = 4 pF).

## Ports

The subcircuit is `channel vdd vss ibias vin vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 settle gain band refbuf vout`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 1.2 V nominal; vss is the substrate |
| ibias | input | Sink 1.00 uA out of this pin; the macro draws it from vdd |
| vin | input | Electrode, AC-coupled through C0 |
| vref | input | Reference electrode, AC-coupled through its own C0. The figures hold with both electrodes at 0 V DC, as every bench applies them. With refbuf low, vref reaches C0 through a switch whose resistance peaks between its two thresholds, and with the electrodes near 0.4 V its noise fails the noise row at slow; keep the reference electrode near vss, or set refbuf high |
| trim7 .. trim0 | input | Trim code at CMOS levels, trim7 is the MSB; static during operation |
| settle | input | CMOS level. High closes the reset switches on every pseudo-resistor node; its fall starts the slow release. Tie low when unused |
| gain | input | CMOS level, static while recording. High sets 1100 V/V, low 139 V/V |
| band | input | CMOS level, static while recording. High sets the upper corner to 4.7 kHz, low to 12 kHz |
| refbuf | input | CMOS level, static while recording. High puts the reference buffer between vref and its C0; low connects vref to C0 and powers the buffer down |
| vout | output | Drives the 2 pF sampling load. Rests at vcm (3/8 of vdd) plus the follower's VGS: at code 96, 0.60 to 0.64 V at the typical, slow and fast corners and 0.57 V at ss, 70 C, 1.08 V (operating points of the ac and freedc benches, extracted); 0.06 to 0.07 V higher with gain high at the three corners (stage2's schematic runs in the model bench, from the channel's levels in that mode). Lower still at a low supply with fast transistors and a high temperature, a crossing no run gives |

After power-up the macro waits for supply-good (0.93 V or less at every corner), holds its pseudo-resistor nodes in reset for a further 3.45 to 4.48 ms and releases them over about 180 us, so supply ramps of up to 10 ms end before the release. A system whose supply ramps more slowly holds settle high until the supply is up. Raise settle for 0.5 ms or more during a stimulation artefact or an electrode step: vout is back within 10 mV of its level within 2 ms of settle's fall (row recovery).

## How the benches find the operating point

ngspice does not find the channel's DC operating point by itself: the nodes held only by pseudo-resistors carry picoamperes next to blocks that carry nanoamperes, and gmin and source stepping fail at gmin = 1e-15. Every small-signal bench therefore first simulates a 5.5 ms power-up through the fast settle (powerup/), then starts its operating point from the settled levels, with each pseudo-resistor node held at its settled level through a 1e18 H inductor. The inductor is open at every frequency the benches analyse (over 2e17 Ohm at 0.04 Hz), and the current it carries at DC is the node's leakage, which the leakage bench prints as a share of the pseudo-resistor's forward current. PR2's inner nodes are held on the straight line between the chain's ends, their zero-current level. stage2's hn, which charges from one unit current and is still rising when the power-up ends, starts from 0 V, and PR2's gate from one replica VSG below vfb. Newton may take 1000 iterations; a bench whose solver falls back to stepping or to a transient operating point fails. Transient benches power the channel up in their own transient and start the tone after the release. The trim procedure powers the channel up once for each code it reads. A bench in another mode powers the channel up with that mode's pins held from the supply ramp on (`python3 -m powerup DECK --mode NAME:gain_pin=1,band_pin=0`), because Newton does not cross a mode change from another mode's settled levels.

The holds are a claim that the held levels are the channel's DC point, so the freedc bench solves the operating point twice from the same settled levels, once held and once with every hold removed, and row freedc_vout bounds the distance of vout between the two. The startup and ramp rows judge the end of a power-up against that free operating point, not against the tail of their own record.

A transient of seconds with gain low drifts on the shipped netlist, because the 27 gain units float on a plate that carries their plus pins, and that node's current balance rounds on the cap_cmim units' 55 mOhm.

The benches simulate stage1 as extracted from its layout (`make extract`), with the fingers of each transistor merged into one device. The leakage bench alone uses stage1's schematic: each cap_cmim unit has 55 mOhm in series, so the current balance at AMP1's inputs, which sums terms of amperes, rounds to picoamperes on the extracted netlist, where the schematic holds it to a few femtoamperes (design note 31).

## Results

Every figure below comes from the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit 6f23ec9 with an empty HOME, 46 min on 8 cores, which runs the unit tests and `signoff run` on signoff/frontend.toml and signoff/stage1.toml). stage1 is the extracted layout in every bench except the leakage rows, which use its schematic (see above); bias, trimdac, stage2 and refbuf are schematics. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The ac, noise, loop, freedc, ramp, recovery, modes and cmrr figures are at code 96; the trim rows are at the code the trim chose; the model rows are at the model's own code for 1 Hz.

| Figure | Limit | Typical | Slow | Fast | Netlist of stage1 | Status |
|---|---|---|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | 41.9 to 43.9 | 42.69 | 42.70 | 42.63 | extracted | met |
| Upper -3 dB corner (kHz) | 9 to 15 | 11.78 | 12.05 | 10.94 | extracted | met |
| Trimmed low corner (Hz), chosen code | 0.85 to 1.15 | 0.999, 105 | 1.002, 109 | 1.002, 71 | extracted | met |
| Trim yield, 30 samples at slow | 95 % or more | | 30 of 30 | | extracted | met |
| Input-referred noise, 100 Hz to 12 kHz (uVrms) | 7 or less | 2.81 | 2.59 | 3.35 | extracted | met |
| THD at 1.5 mV, 1 kHz, 1.08 V, 0 / 70 C (%) | 1 or less | 0.318 / 0.289 | 0.325 / 0.203 | 0.226 / 0.479 | extracted | met |
| Power (uW) | 45 at typical | 22.9 | | | extracted | met |
| Transient gain of a 1 mV, 1 kHz tone (dB) | 41.9 to 43.9 | 42.69 | 42.70 | 42.64 | extracted | met |
| AMP1 / AMP2 phase margin in the channel (deg) | 60 or more | 79.4 / 91.0 | 78.9 / 90.5 | 81.1 / 92.3 | extracted | met |
| Bias start-up after a 10 us ramp (us) | 100 or less | 48 | 54 | 40 | extracted | met |
| Release of the fast settle against the free operating point, out1 / vout (us) | 2000 or less | 123 / 139 | 157 / 542 | 122 / 123 | extracted | met |
| vout free against held at the operating point (mV) | 30 or less | 1.5 | 1.5 | 3.7 | extracted | met |
| The same at ss, 70 C, 1.08 V (mV) | 30 or less | | 5.8 | | extracted | met |
| vout's shift for 1 fA into AMP2's inverting input (mV, reported) | | -7.2 | -7.6 | -5.7 | extracted | |
| Distance from the operating point 5 ms after a 1 ms / 10 ms supply ramp (mV) | 10 or less | 1.6 / 1.5 | 1.5 / 1.8 | 3.7 / 3.1 | extracted | met |
| Recovery after a 50 mV step inside a 0.5 ms settle pulse (us) | 2000 or less | 0 | 0 | 0 | extracted | met |
| vout 100 ms after the same step without settle (mV, reported) | | 83 | 104 | 78 | extracted | |
| Leakage into AMP1's inputs, vin / vref side (% of PR1's forward current) | 10 or less | 1.4 / 1.0 | 0.2 / 0.8 | 4.5 / 2.0 | schematic | met |
| Leakage into AMP2's inverting input (% of PR2's capacity n Ut/R2) | 10 or less | 0.5 | 1.5 | 5.0 | schematic | met |
| PR1's corner over PR2's | 20 to 40 | 24.0 | 26.7 | 23.2 | extracted | met |
| Gain with gain high (dB) | 59.8 to 61.8 | 61.18 | 61.24 | 60.81 | extracted | met |
| Upper corner with gain high (kHz) | 9 to 15 | 11.64 | 9.46 | 10.79 | extracted | met |
| Upper corner with band high, 139 / 1100 V/V (kHz) | 4.0 to 5.4 | 4.91 / 4.90 | 5.01 / 4.63 | 4.69 / 4.56 | extracted | met |
| Noise in the modes 139, 139 at 4.7 kHz, 1100, 1100 at 4.7 kHz (uVrms, 100 Hz to the upper corner) | 7 or less | 2.70, 2.12, 2.53, 1.87 | 2.49, 1.95, 2.39, 1.77 | 3.22, 2.69, 2.96, 2.17 | extracted | met |
| AMP2's phase margin with gain high, band high, both (deg) | 60 or more | 130.5, 90.0, 102.6 | 124.0, 89.6, 109.5 | 131.8, 91.5, 104.8 | extracted | met |
| THD at 0.19 mV, 1 kHz, 1.08 V with gain high, 0 / 70 C (%) | 1 or less | 0.231 / 0.448 | 0.311 / 0.437 | 0.272 / 0.537 | extracted | met |
| Trimmed low corner with gain high, band high, both, buffer on (Hz) | 0.85 to 1.15 | 0.994, 0.962, 0.957, 0.998 | 0.996, 0.968, 0.963, 1.005 | 0.991, 0.963, 0.945, 1.001 | extracted | met |
| CMRR at 50 Hz with the reference buffer, 64 channels on one 10 kOhm reference (dB) | 60 or more | 83.1 | 71.3 | 64.2 | extracted | met |
| The same without the buffer (dB, reported) | | 52.3 | 54.0 | 39.5 | extracted | |
| Gain change under a 50 mV peak, 50 Hz common-mode tone (dB) | 1 or less | 0.011 | 0.014 | 0.010 | extracted | met |
| Noise added by the reference buffer (uVrms) | 1.5 or less at typical | 2.82 | 2.62 | 3.17 | extracted | open |
| Supply current, default / gain high / buffer on (uA) | | 19.1 / 22.1 / 26.7 | 18.4 / 21.3 / 25.8 | 19.8 / 23.1 / 27.5 | extracted | |
| NEF (stretch) | 6 or less | 4.34 | | | extracted | met |
| NEF with the buffer on (reported) | | 7.29 | 6.63 | 8.58 | extracted | |
| Low corner at 0 / 70 C after a trim at 27 C (stretch, Hz) | 0.5 to 2 | 1.09 / 0.92 | 1.08 / 0.90 | 1.10 / 1.19 | extracted | met |
| Output offset sigma, 30 samples (stretch, mV) | reported | 3.1 | | | extracted | |
| Model's low corner against the transistors' at the model's code (%) | 10 or less | 4.6 | 4.9 | 6.1 | extracted and model | met |
| Model's code for 1 Hz at typical | 80 to 120 | 100 | | | model | met |
| Code chosen by the trim | 16 to 250 | 105 | 109 | 71 | extracted | met |

stage1's layout is DRC and LVS clean in the same run (SIGNOFF PASS for signoff/stage1.toml), 453.1 by 584.6 um (0.265 mm2, the figure stage1.area_um2). bias, trimdac, stage2 and refbuf are not drawn; from their device areas at stage1's density they are estimated at 0.040, 0.003, 0.131 and 0.117 mm2, and the macro at 0.555 mm2 before top-level wiring. The operating point at code 96 puts vcm at 0.451 / 0.406 / 0.498 V, vout at 0.624 / 0.643 / 0.597 V and AMP1's tail 0.287 / 0.113 / 0.492 V below vdd (typical / slow / fast).

signoff/frontend.toml ends in SIGNOFF OPEN: every row is met except refbuf_noise, which stands in signoff/pending with its three attempts. The planted faults are caught in the same run: six C2fb units instead of five (row gain), a replica of 64 units instead of 128 (row model_code_typical), one of the C2fb units that gain high should leave floating wired to fb2 (row gain_1100), and one C0 unit of the layout on a vref track (LVS).

The runs outside CI are in the datasheet. `make vout-hold`, `make thd-long`, `make trim-hot`, `make crossings`, `make trim-mc`, `make model-yield` and `make startup-mc` were not repeated on the circuits of this revision's modes (AMP2 in slices, the reference buffer, AMP1's smaller bias overhead); the datasheet gives their last figures with the circuits they ran on.

signoff/pending lists what is not met or not built, each with its reason: the reference buffer's noise, where vout settles under a long full-swing tone, and the layout of the blocks other than stage1 and of the macro.

## Commands

You need the IHP SG13G2 kit in $PDK_ROOT, ngspice, KLayout, Python 3 with numpy and scipy, and the `signoff` command, which this project needs for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make test` | Unit tests, then `signoff run` on every configuration in signoff/ (the test command of this project) |
| `make layout` | Draws stage1 with the kit's PCells into build/stage1.gds |
| `make extract` | Extracts stage1 through `signoff extract` and merges each transistor's fingers into build/stage1_merged.spice |
| `make picture` | Redraws doc/stage1_layout.png from the layout |
| `make datasheet` | Redraws the datasheet's plots in doc/ from the last sign-off run, prints its results table and the area estimate |
| `make model CORNER=slow` | The channel model from block runs at one corner, its code for 1 Hz, and the channel simulated there |
| `make model-yield` | The trim yield at slow predicted by the model from 100 seeded block runs (seeds from 3001) and 20000 drawn dies |
| `make trim` | The production trim at the typical corner, printing each reading, the code and its residual |
| `make trim-mc` | The trim of 200 fixed-seed mismatch samples at the slow corner (seeds 1001 to 1200), eight at a time; prints each code, residual and miss, then the yield |
| `make thd-long` | THD and vout's shift after 2 s of the tone at slow and fast, 1.08 V, 0 and 70 C |
| `make startup-mc` | Power-up with 30 fixed-seed samples at fast and at slow |
| `make vout-hold` | vout over 20 s from the settled channel at fast and at ss, 70 C, 1.08 V, against its free operating point |
| `make trim-hot` | The trim at 70 C for every process at 1.08 and 1.32 V |
| `make crossings` | The ac and loop benches at slow and 70 C, and at fast and 0 C, both at 1.08 V |

`python3 -m blocksim DECK --corner slow` runs a block deck of benches/blocks/ at a corner or crossing. `python3 -m powerup.idealcaps --corner fast --out DIR` runs the freedc bench with ideal capacitors in place of the cap_cmim units on the pseudo-resistor nodes (`--kit` keeps the kit's), to separate the capacitors' rounding from the circuit.

The last four targets run outside CI and start several simulations at once, six for `trim-hot`, four for `thd-long` and `startup-mc` and three for `crossings`. Set `JOBS=N` to run fewer on a shared machine. On the runs of 2026-12-23 each case of `thd-long` took about 34 minutes of one core, `trim-hot` 9 minutes at `JOBS=3`, `startup-mc` 13 minutes at `JOBS=2` and `crossings` about a minute.

## Trim procedure

The trim applies a 1 kHz and a 1 Hz tone through the tester's 1 kOhm source and compares the 1 Hz response with the 1 kHz one. It sets the code MSB first and keeps each bit while the 1 Hz response stays above 3.01 dB below mid-band, so it uses nine measurements (one at mid-band and eight codes). It reports the nearer of the two codes around the crossing and the residual of its corner in percent, estimated from a first-order high-pass. A missing or garbled reading, a reading of the wrong tone, or a 1 Hz response above mid-band stops the trim with an error. In simulation each measurement is one .ac point on the whole channel, after a simulated power-up at that code.

## Channel model

The model (model/, Python with numpy and scipy) gives the gain, both corners of each stage, the input-referred noise and the low corner against code from five block decks (benches/model/) run at the corner: the bias with the trim DAC at 13 codes, one PR unit swept in VSG, the capacitor units of the netlist, and each stage alone with its loop gain and its .noise. The model bench (`python3 -m model bench`, row model_error) picks the code for 1 Hz and simulates the channel there, at half and at twice that code, printing both sides. `make model-yield` predicts the trim yield from the same decks run at 100 mismatch seeds.
