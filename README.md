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
| vref | input | Reference electrode, AC-coupled through its own C0 |
| trim7 .. trim0 | input | Trim code at CMOS levels, trim7 is the MSB; static during operation |
| settle | input | CMOS level. High closes the reset switches on every pseudo-resistor node; its fall starts the slow release. Tie low when unused |
| gain | input | CMOS level, static while recording. High sets 1100 V/V, low 139 V/V |
| band | input | CMOS level, static while recording. High sets the upper corner to 4.7 kHz, low to 12 kHz |
| refbuf | input | CMOS level, static while recording. High puts the reference buffer between vref and its C0; low connects vref to C0 and powers the buffer down |
| vout | output | Drives the 2 pF sampling load, at vcm plus the follower's VGS (0.61 to 0.67 V) |

After power-up the macro waits for supply-good (0.93 V or less at every corner), holds its pseudo-resistor nodes in reset for a further 3.45 to 4.48 ms and releases them over about 180 us, so supply ramps of up to 10 ms end before the release. A system whose supply ramps more slowly holds settle high until the supply is up. Raise settle for 0.5 ms or more during a stimulation artefact or an electrode step: vout is back within 10 mV of its level within 2 ms of settle's fall (row recovery).

## How the benches find the operating point

ngspice does not find the channel's DC operating point by itself: the nodes held only by pseudo-resistors carry picoamperes next to blocks that carry nanoamperes, and gmin and source stepping fail at gmin = 1e-15. Every small-signal bench therefore first simulates a 5.5 ms power-up through the fast settle (powerup/), then starts its operating point from the settled levels, with each pseudo-resistor node held at its settled level through a 1e18 H inductor. The inductor is open at every frequency the benches analyse (over 2e17 Ohm at 0.04 Hz), and the current it carries at DC is the node's leakage, which the leakage bench prints as a share of the pseudo-resistor's forward current. PR2's inner nodes are held on the straight line between the chain's ends, their zero-current level. stage2's hn, which charges from one unit current and is still rising when the power-up ends, starts from 0 V, and PR2's gate from one replica VSG below vfb. Newton may take 1000 iterations; a bench whose solver falls back to stepping or to a transient operating point fails. Transient benches power the channel up in their own transient and start the tone after the release. The trim procedure powers the channel up once for each code it reads. A bench in another mode powers the channel up with that mode's pins held from the supply ramp on (`python3 -m powerup DECK --mode NAME:gain_pin=1,band_pin=0`), because Newton does not cross a mode change from another mode's settled levels.

The holds are a claim that the held levels are the channel's DC point, so the freedc bench solves the operating point twice from the same settled levels, once held and once with every hold removed, and row freedc_vout bounds the distance of vout between the two. The startup and ramp rows judge the end of a power-up against that free operating point, not against the tail of their own record.

The benches simulate stage1 as extracted from its layout (`make extract`), with the fingers of each transistor merged into one device. The leakage bench alone uses stage1's schematic: each cap_cmim unit has 55 mOhm in series, so the current balance at AMP1's inputs, which sums terms of amperes, rounds to picoamperes on the extracted netlist, where the schematic holds it to a few femtoamperes (design note 31).

## Results

Every figure below comes from the CI run of 2026-12-23 (`.ci/run` on a clean clone of commit 72b344f with an empty HOME, 1048 s on 8 cores, which runs the unit tests and `signoff run` on signoff/frontend.toml and signoff/stage1.toml). stage1 is the extracted layout in every bench except the leakage rows, which use its schematic (see above); bias, trimdac and stage2 are schematics. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The ac, noise, loop, freedc, ramp and recovery figures are at code 96; the trim rows are at the code the trim chose; the model rows are at the model's own code for 1 Hz.

| Figure | Limit | Typical | Slow | Fast | Netlist of stage1 | Status |
|---|---|---|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | 41.9 to 43.9 | 42.61 | 42.63 | 42.57 | extracted | met |
| Upper -3 dB corner (kHz) | 9 to 15 | 11.23 | 11.69 | 10.22 | extracted | met |
| Trimmed low corner (Hz), chosen code | 0.85 to 1.15 | 0.999, 105 | 1.001, 109 | 1.001, 71 | extracted | met |
| Trim yield, 30 samples at slow | 95 % or more | | 30 of 30 | | extracted | met |
| Input-referred noise, 100 Hz to 12 kHz (uVrms) | 7 or less | 3.97 | 3.60 | 4.69 | extracted | met |
| THD at 1.5 mV, 1 kHz, 1.08 V, 0 / 70 C (%) | 1 or less | 0.091 / 0.103 | 0.066 / 0.059 | 0.104 / 0.142 | extracted | met |
| Power (uW) | 45 at typical | 25.2 | | | extracted | met |
| Transient gain of a 1 mV, 1 kHz tone (dB) | 41.9 to 43.9 | 42.61 | 42.63 | 42.57 | extracted | met |
| AMP1 / AMP2 phase margin in the channel (deg) | 60 or more | 80.8 / 95.2 | 80.4 / 95.0 | 82.2 / 95.5 | extracted | met |
| AMP1 phase margin, stage1 configuration (deg) | 60 or more | 80.8 | 80.4 | 82.2 | extracted | met |
| Bias start-up after a 10 us ramp (us) | 100 or less | 33 | 38 | 28 | extracted | met |
| Release of the fast settle against the free operating point, out1 / vout (us) | 2000 or less | 76 / 78 | 136 / 528 | 73 / 75 | extracted | met |
| vout free against held at the operating point (mV) | 30 or less | 2.1 | 1.3 | 4.5 | extracted | met |
| The same at ss, 70 C, 1.08 V (mV) | 30 or less | | 6.2 | | extracted | met |
| vout's shift for 1 fA into AMP2's inverting input (mV, reported) | | -7.1 | -7.6 | -5.6 | extracted | |
| Distance from the operating point 5 ms after a 1 ms / 10 ms supply ramp (mV) | 10 or less | 2.3 / 2.2 | 1.3 / 1.5 | 4.6 / 4.7 | extracted | met |
| Recovery after a 50 mV step inside a 0.5 ms settle pulse (us) | 2000 or less | 0 | 0 | 0 | extracted | met |
| vout 100 ms after the same step without settle (mV, reported) | | 98 | 89 | 82 | extracted | |
| Leakage into AMP1's inputs, vin / vref side (% of PR1's forward current) | 10 or less | 1.4 / 0.9 | 0.6 / 0.4 | 4.5 / 2.0 | schematic | met |
| Leakage into AMP2's inverting input (% of PR2's capacity n Ut/R2) | 10 or less | 2.5 | 1.1 | 6.7 | schematic | met |
| PR1's corner over PR2's | 20 to 40 | 24.1 | 26.6 | 23.6 | extracted | met |
| NEF (stretch) | 6 or less | 6.42 | | | extracted | missed |
| Low corner at 0 / 70 C after a trim at 27 C (stretch, Hz) | 0.5 to 2 | 1.09 / 0.92 | 1.08 / 0.90 | 1.09 / 1.19 | extracted | met |
| Output offset sigma, 30 samples (stretch, mV) | reported | 3.6 | | | extracted | |
| Model's low corner against the transistors' at the model's code (%) | 10 or less | 4.6 | 5.0 | 5.8 | extracted and model | met |
| Model's code for 1 Hz at typical | 80 to 120 | 101 | | | model | met |
| Code chosen by the trim | 16 to 250 | 105 | 109 | 71 | extracted | met |

stage1's layout is DRC and LVS clean in the same run (SIGNOFF PASS for signoff/stage1.toml), 453.1 by 603.5 um (0.273 mm2, the figure stage1.area_um2). bias, trimdac and stage2 are not drawn; from their device areas at stage1's density they are estimated at 0.036, 0.002 and 0.023 mm2, and the macro at 0.335 mm2 before top-level wiring. The operating point at code 96 puts vcm at 0.451 / 0.406 / 0.498 V, vout at 0.643 / 0.666 / 0.607 V and AMP1's tail 0.287 / 0.112 / 0.492 V below vdd (typical / slow / fast), with 21.0 / 20.5 / 21.6 uA from the supply.

Both configurations end in SIGNOFF PASS. The planted faults are caught in the same run: six C2fb units instead of five (gain 41.02 dB at fast, row gain), a replica of 64 units instead of 128 (the model's code 50 at typical, row model_code_typical), and one C0 unit of the layout on a vref track (LVS).

The runs outside CI are in the datasheet. On the revision 3 circuits (schematic, 2026-12-23): `make vout-hold` keeps vout within 13.0 mV (fast) and 5.7 mV (ss, 70 C, 1.08 V) of its operating point over 20 s; after 2 s of the full-swing tone (`make thd-long`) THD is 0.042 to 0.255 % and vout has moved -33 to -38 mV, still falling by 17 to 19 mV/s; `make trim-hot` trims every process at 70 C and both supplies to 0.999 to 1.002 Hz; `make crossings` (stage1 extracted) meets every row at slow, 70 C and fast, 0 C. `make trim-mc`, `make model-yield` and `make startup-mc` were run on the revision 2 circuits and are not repeated.

signoff/pending lists what is not met or not built, each with its reason: where vout settles under a long full-swing tone, the layout of the blocks other than stage1 and of the macro, and the modes and reference buffer that the specification names as later work. The stretch row NEF is missed at 6.42.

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
