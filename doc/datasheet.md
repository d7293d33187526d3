# Tusqo datasheet

Tusqo reads an off-chip capacitive sensor of 1 to 8 pF once every clock period and holds the result on `out`. You connect the sensor between `exc` and `sens`, feed the reference pins and a 5 uA bias current, and tie the compensation code for your sensor on `t[2:0]`. While `clk` is high the amplifier is reset. When `clk` falls, the sensor plate steps from `vexh` to `vexl` and the output rises above `vref` by (vexh − vexl)·Cx/Cf, with Cf = 1 pF. You choose vexl = vexh − 1 pF·1 V/Cx for a 1 V step, which settles to ±1 mV in about 0.3 us for every sensor on its code. With `lp` high the readout draws 0.18 mW in place of 0.47 mW and settles in about 0.5 us.

The amplifier is a two-stage Miller OTA. Its compensation capacitor is a 3-bit bank, so that the closed-loop pole Q stays between 0.5 and 0.707 at your sensor's feedback factor: a small sensor takes a large Cc and a large sensor a small one. Tusqo is delivered as one drawn hard macro of 228.9 × 156.5 um (0.0358 mm²), which holds the hard core (OTA and bank), the switched-capacitor network, the track-and-hold, the bias and the phase generator, wired together with supply rings round the outline and every pin on the boundary. You place it from its LEF abstract.

The figures come from three views of the same benches. The macro view simulates the full extraction (capacitance only) of the drawn macro, top-level wiring included. The block view simulates the five blocks' own extractions together, without the wiring between them, and the schematic view the blocks' schematics, which carry junction areas and no wire loads. The readout's main rows are given in all three views below (section Views). Every other transistor figure is from the block view unless a table says otherwise. Model figures come from the settling and noise model in `tusqo/`, whose parameters are measured on the block view at the same corner. Each figure names the run that made it:

| name | run |
|---|---|
| sign-off run | `signoff run` of every configuration in `signoff/` (`make signoff`) of 2026-12-26, commit 49e4b85, with every block extracted and, for `signoff/readout.toml` and `signoff/macro.toml`, the full extraction of the macro |
| schematic run | `signoff sim signoff/tusqo.toml` of conversion, conversion_nul, loopgain, resetloop, bufferloop and residue with `--schematic` at the five corners, commit 70e58dd |
| model run | `make model` at the five corners, commit 53e8186, which runs the model bench of the sign-off |
| low-power model run | `make model-lp`, commit 53e8186 |
| curves run | `make curves` on the parameters of the model run, commit 53e8186 |
| confirmation runs | `make confirm` on the code ranges of commit 53e8186, with the model's settling on the parameters of the model run, and `make confirm-macro`, commit 8d7fd34, on the code ranges of an earlier model and before the low-power mode |
| ripple run | `signoff sim signoff/ripple/ripple.toml ripple` at the five corners in both power modes, commit 49e4b85 |
| CI | the clean-clone `.ci/run` of commit f140218, named in the README, which gave the figures of the sign-off run to the digits shown here, with the bias pin's leakage added to the clocked benches, and the model run's figures for the model's rows |

The corners are tt (3.3 V, 27 °C), ss_cold and ss_hot (3.0 V, −40 and 85 °C, slow devices and worst-case passives) and ff_cold and ff_hot (3.6 V, −40 and 85 °C, fast devices and best-case passives).

## Pins

The macro is 228.88 × 156.50 um (35,820 um², 0.0358 mm²). Every pin is a labelled metal rectangle that touches the outline, and the position is the centre of that rectangle in um from the macro's lower-left corner. The LEF abstract (`build/layout/tusqo.lef`, written by `make layout`) gives the same pins on the same metals and edges, with the signal pins drawn on along their wires into the macro, and covers the rest of the metal as obstruction.

| pin | direction | function | side | metal | position (um) |
|---|---|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V, the TopMetal1 ring 2.0 to 3.8 um inside the outline | bottom | TopMetal1 | 3.50, 1.90 |
| vss | supply | ground, the Metal5 ring on the outline | left, full height | Metal5 | 0.75, 78.25 |
| clk | input | 200 kHz conversion clock, reset while high, amplify while low | left | Metal4 | 0.50, 65.70 |
| ibias | input | 5 uA bias current into the pin | bottom | Metal3 | 66.20, 0.50 |
| vref | input | output baseline and OTA common mode, 1.4 V | top | Metal3 | 85.00, 156.00 |
| vexh | input | sensor excitation high level, 2.0 V | left | Metal4 | 0.50, 68.50 |
| vexl | input | sensor excitation low level | left | Metal4 | 0.50, 67.80 |
| t0 | input | compensation code, least significant bit | bottom | Metal3 | 90.20, 0.50 |
| t1 | input | compensation code | bottom | Metal3 | 89.40, 0.50 |
| t2 | input | compensation code, most significant bit | bottom | Metal3 | 88.60, 0.50 |
| nul | input | low: Cref is a fixed load. High: Cref subtracts (vexh − vexl)·Cref | left | Metal4 | 0.50, 67.10 |
| lp | input | low: full power. High: every tail and sink at a third of its current, static | bottom | Metal3 | 143.38, 0.50 |
| sens | input | sensor sense plate, the summing node | top | Metal4 | 78.60, 156.00 |
| exc | output | sensor drive plate | left | Metal4 | 0.50, 66.40 |
| out | output | held result, for a load of 2 pF. A much lighter load leaves the buffer below 55° of phase margin, and `out` rings after a kick. | bottom | Metal3 | 112.90, 0.50 |

Keep your own routes to `sens` short and away from switching nets: 1 fF from a 3.3 V edge onto `sens` moves `out` by about 3.3 mV. Inside the macro, `sens` runs over a grounded shield and no phase net crosses it.

## Operating conditions

| parameter | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | −40 to 85 °C |
| sensor Cx | 1 to 8 pF, with 0 to 0.5 pF from each plate to ground (pads and wiring) |
| output | vref to vref + 1 V |
| clock | 200 kHz, 50 % duty cycle |
| `lp` | static, 0 or vdd, changed between conversions |

## Timing

| phase | clk | reset switch | bank | exc | Cref plate with nul high | track-and-hold |
|---|---|---|---|---|---|---|
| reset | high | closed | code plus reset branch | vexh | vexl | hold |
| amplify | low | open | code | vexl | vexh | track |

Every switch opens before the next one closes. The result is valid on `out` from about 0.4 us after the falling clock edge (0.7 us with `lp` high) to the next falling edge.

| figure | schematic | extracted | run |
|---|---|---|---|
| falling clock to excitation step, tt | 15.2 ns | 16.6 ns | clktiming bench |
| least break-before-make gap | 11.1 ns at ff_cold | 12.07 ns at ff_cold | clktiming bench |
| settling to ±1 mV at `out`, 1, 4 and 8 pF on their codes | 0.159 to 0.294 us | 0.225 to 0.365 us (worst at ss_hot, 8 pF) | conversion bench |
| the same with `lp` high | 0.326 to 0.630 us | 0.415 to 0.644 us (worst at ss_hot, 8 pF) | conversion bench |
| third conversion after a 10 us supply ramp against the steady value, 8 pF | within 0.005 mV | within 0.003 mV | powerup bench |

The schematic figures come from the schematic run (the clktiming and powerup figures from the schematic run of commit 746bdc7) and the extracted ones from the sign-off run. The clktiming bench loads each phase net with the gates that it drives in the drawn blocks and an estimate of its route (0.15 fF/um over 250 to 450 um). The codes are chosen on the extraction, which loads vo and sens more than the schematics do, so the schematic view settles faster with a lower Q.

## Views

The readout's main rows in the three views, at the five corners for 1, 4 and 8 pF on their codes unless a row says otherwise. The schematic column comes from the schematic run, and the block and macro columns from the sign-off run.

| row | limit | schematic | blocks extracted | macro extracted |
|---|---|---|---|---|
| settling to ±1 mV at `out` | at most 1.5 us | 0.159 to 0.294 us | 0.225 to 0.365 us | 0.226 to 0.366 us |
| amplify-phase phase margin | 55 to 80° | 70.1 to 74.8° | 67.6 to 71.3° | 67.6 to 71.3° |
| pole Q | 0.5 to 0.707 | 0.531 to 0.621 | 0.598 to 0.668 | 0.598 to 0.668 |
| reset-phase phase margin, least | at least 45° | 59.7° at ff_hot, 8 pF | 58.9° at ff_hot, 8 pF | 58.9° at ff_hot, 8 pF |
| buffer phase margin with 2 pF on `out`, least | at least 55° | 64.0° at ff_hot | 62.8° at ff_hot | 62.8° at ff_hot |
| zero-input residue at `out`, 4 pF | within ±3 mV | −1.13 to −1.94 mV | −0.67 to −0.99 mV | −0.28 to −0.70 mV |
| least break-before-make gap, 4 pF with `nul` high | at least 10 ns | 11.17 ns at ff_cold | 12.09 ns at ff_cold | 12.00 ns at ff_cold |
| held step at tt | 0.97 to 1.03 V | 0.9974 to 0.9975 V | 0.9869 V | |
| power at tt | at most 0.6 mW | 0.469 mW | 0.469 mW | |
| settling with `lp` high | at most 1.5 us | 0.326 to 0.630 us | 0.415 to 0.644 us | 0.417 to 0.645 us |

The wiring between the blocks adds about 11 fF to sens, most of it from the grounded shield under its route, and 0.014 fF of phase-edge coupling (`signoff extract` of the macro against scnet and the core alone, commit e3a6bf9, before the low-power mode). The gaps are read in the conversion deck on the phase nets as the readout sees them. The macro view runs the conversion, the residue and the loops, so its held step and power are not measured there.

## Trim procedure

1. Measure the sensor's capacitance Cx between its plates, and the capacitance from each plate to ground with the sensor in place (its pads and your wiring). The pad on `sens` lowers the feedback factor and with it Q, so a sensor with small pads needs a larger Cc than the benches' 0.5 pF pads give it.
2. Run the model's command on them from the project's folder, for example `python3 -m tusqo.code 2.6p --pad 0.2p`. Without `--pad` it takes 0.5 pF, and it prints the pads that it assumed. It reads the parameters that the model run measured at tt, chooses the code, and prints vexl for a 1 V step (also with `nul` high) and the predicted settling, Q, phase margin, static gain error and noise. With `--corner ss_hot` it predicts the same code's figures at that corner. Without a model run it says which run to make, and it refuses a Cx outside 1 to 8 pF and a pad that is negative, above 0.5 pF or not a number.
3. Tie `t[2:0]` to the code. The code is chosen at tt and holds over supply, temperature and process.
4. Set vexl as printed: vexh − 1 pF·1 V/Cx with `nul` low, or vexh − 1 pF·1 V/(Cx − 1 pF) with `nul` high.
5. If you run the readout with `lp` high, repeat step 2 with `--lp` (for example `python3 -m tusqo.code 2.6p --pad 0.2p --lp`). It reads the parameters that the low-power model run measured with `lp` high, and without that run it says to make it (`make model-lp`). The low-power code can differ from the full-power one, so a system that switches `lp` switches `t[2:0]` with it.

For a 2.6 pF sensor with 0.5 pF pads, on the parameters of the model run, the command prints code 2 (Q 0.645 from a phase margin of 68.8°, dominant pair Q 0.615), settling of 0.276 us, vexl = 1.615 V (1.375 V with `nul` high) and 0.50 mV rms of noise at tt. With no pad (`--pad 0`) the same sensor also takes code 2, with Q 0.677 and settling of 0.260 us. The command takes about half a minute, most of it in the model's transients for the eight codes. With `--lp` it takes code 3 by the window rule, with Q 0.585, settling of 0.536 us and 0.49 mV rms of noise (low-power model run), because code 2's settling moves by 19 % for ±5 % of Cc at low power. Without the model, the code of the nearest table sensor (4 pF, code 1) gave this sensor Q 0.773 (62.2°) on the loop-gain bench at tt in an earlier run, outside the window.

## Code table

The bank adds Cc = C0 + code·Cu between the OTA's first-stage output and vo, with C0 = 2 and Cu = 1 cap_cmim units of 0.145 pF. Cc below is measured at the ports of the extracted core at tt, so it includes the wiring between c1 and vo.

The code for a sensor is the one that the model picks by the trim's rule. Q is taken from the amplify-phase phase margin through Q = √(cos PM)/sin PM, as the loop-gain bench does. A code qualifies when its Q lies in 0.515 to 0.686 and its settling moves by less than 5 % when Cc is 5 % higher and when it is 5 % lower, and the fastest qualifying code is picked. The 5 % test keeps codes away from the places where a ring of the step crosses the edge of the ±1 mV band, where the settling time jumps. In a few bands of Cx no code qualifies, because the bank's binary steps at its low end are coarser than the band of steady settling. A sensor there takes the code whose Q lies nearest the middle of 0.5 to 0.707 (the window rule). Its settling is still far below the limit but can move by more than 5 % with Cc.

With 0.5 pF from each plate to ground:

| Cx (pF) | code | Cc (pF) | rule |
|---|---|---|---|
| 1.000 to 1.062 | 4 | 0.905 | trim |
| 1.069 to 1.263 | 5 | 1.047 | window |
| 1.269 to 1.887 | 3 | 0.755 | trim |
| 1.894 to 2.044 | 3 | 0.755 | window |
| 2.050 to 2.944 | 2 | 0.617 | trim |
| 2.950 to 3.594 | 2 | 0.617 | window |
| 3.600 to 5.056 | 1 | 0.459 | trim |
| 5.062 to 6.375 | 1 | 0.459 | window |
| 6.381 to 8.000 | 0 | 0.317 | trim |

With no pad:

| Cx (pF) | code | Cc (pF) | rule |
|---|---|---|---|
| 1.000 to 1.056 | 5 | 1.047 | trim |
| 1.062 to 1.544 | 4 | 0.905 | trim |
| 1.550 to 1.725 | 5 | 1.047 | window |
| 1.731 to 2.356 | 3 | 0.755 | trim |
| 2.363 to 2.488 | 3 | 0.755 | window |
| 2.494 to 3.394 | 2 | 0.617 | trim |
| 3.400 to 4.006 | 2 | 0.617 | window |
| 4.012 to 5.481 | 1 | 0.459 | trim |
| 5.487 to 6.731 | 1 | 0.459 | window |
| 6.738 to 8.000 | 0 | 0.317 | trim |

These ranges come from the curves run, on a 0.1 pF grid refined to 0.01 pF at each change of code (`benches/code_ranges.csv` and `benches/code_ranges_no_pad.csv`). For pads between 0 and 0.5 pF the edges lie between the two tables, and the model's command gives the code. The confirmation run simulated both edges of every range in both tables and the sensors 1.6, 2.6, 3.3, 5.0 and 6.5 pF with 0.5 pF pads, each on its code, on transistors at the five corners at full power. Every one of the 43 sensors kept its loop-gain Q within 0.537 to 0.704 and settled within 0.365 us at every corner, with no miss. The model's settling, on parameters measured in the same run, differed from the transistors' by at most 7.1 % in 211 of the 215 runs, and by 18.2 to 19.3 % in four (section Settling against the sensor). The tables are in `doc/confirm.md`. The sensors of code ranges drawn on an earlier model were run on the macro's full extraction at tt, ss_hot and ff_cold before the low-power mode (`make confirm-macro`, the layout of commit e3a6bf9 with the command of commit 8d7fd34, 902 s on 3 cores): Q stayed within 0.522 to 0.692 and the settling within 0.390 us, with no miss, and each sensor's Q moved by at most 0.001 and its settling by at most 0.9 % from the run with the blocks extracted. The tables are in `doc/confirm_macro.md`.

The three table sensors on their codes at tt, from the model run and the trim bench of `make codes` (commit 49e4b85, which gave the same codes):

| sensor | code | Q from the loop-gain runs | model Q_pm | model pair Q | settling, transistors | settling, model | settling move for ±5 % of Cc (trim bench) |
|---|---|---|---|---|---|---|---|
| 1 pF | 4 | 0.647 | 0.646 | 0.602 | 0.275 us | 0.272 us | 2.2 % |
| 4 pF | 1 | 0.666 | 0.662 | 0.642 | 0.273 us | 0.272 us | 3.6 % |
| 8 pF | 0 | 0.629 | 0.621 | 0.616 | 0.304 us | 0.303 us | 3.1 % |

Over the five corners the pole Q of the three sensors on their codes stays within 0.598 to 0.668 and the phase margin within 67.6 to 71.3° (loopgain bench, sign-off run). On the 1 pF code the 8 pF sensor settles about three times slower, so its own code speeds the conversion up by a factor of 0.342 (speedup bench, sign-off run). With `lp` high the table has its own codes (section Low-power mode).

## Settling against the sensor

![Model settling against Cx](plots/settling_vs_cx.png)

The plot gives the model's 0.1 % settling for every code over 1 to 8 pF at each corner at full power (curves run), with the code that each sensor with 0.5 pF pads takes drawn bold. On its code every sensor settles in 0.192 to 0.362 us over the five corners in the model, against the 1.5 us of the specification. The data are in `doc/plots/settling_vs_cx.csv`.

The model predicts the bench's own quantity. It starts from the measured clock-to-excitation delay and solves the nodes c1, vo and sens with the pair and the output stage on their measured large-signal curves and the pair clipped to its slew currents. The hold capacitor joins vo through its switch, whose resistance is measured at nine levels of vo, and the track-and-hold buffer is a two-pole section whose first stage slews at its measured rates. The settling is the last exit of `out` from ±1 mV of its final value. The model's gain A(s) is the two-pole Miller gain with its right-half-plane zero, plus the first stage's mirror doublet, the bank switches' series resistance and the hold capacitor behind its switch, and its feedback factor reaches the sensor through the driver's resistance. Against the transistors it agrees as follows (model run, and with `lp` high the low-power model run, for 1, 4 and 8 pF on their codes and 8 pF on the 1 pF sensor's code):

| corner | worst settling error | model phase margin against the loop-gain bench | worst settling error, `lp` high |
|---|---|---|---|
| tt | 0.91 % (1 pF) | within 0.45° | 1.88 % (1 pF on code 5) |
| ss_cold | 1.17 % (8 pF) | within 0.10° | 0.79 % (8 pF) |
| ss_hot | 1.13 % (1 pF) | within 0.33° | 0.62 % (1 pF on code 5) |
| ff_cold | 0.85 % (1 pF) | within 0.46° | 4.07 % (1 pF on code 5) |
| ff_hot | 0.79 % (1 pF) | within 0.41° | 2.52 % (1 pF on code 5) |

The limit on the settling error is 15 %, and the model does not meet it everywhere. Where a ring of the step peaks close to the ±1 mV band, the transistors' last ring is about a fifth higher than the model's, so a sensor whose ring lies between the two settles one ring later than the model predicts. Of the 215 runs of the confirmation, four differ by more than 15 %, all inside or at the edge of a band of the window rule: 3.3 pF with 0.5 pF pads on code 2 at tt (0.230 us against 0.281 us), ss_cold and ss_hot (0.274 us against 0.339 us, 19.3 %), and 2.044 pF with 0.5 pF pads on code 3 at ff_cold (18.2 %). The other 211 agree within 7.1 %. The model bench holds three such edge sensors to the 15 % at every corner, and that row stays open at 19.3 % (README, Sign-off). Every one of these sensors settles far below 1.5 us on transistors.

## Static gain error

The held step over vref for a nominal 1 V step (conversion bench, sign-off run, every block extracted):

| corner | 1 pF | 4 pF | 8 pF |
|---|---|---|---|
| tt | 0.9869 V | 0.9869 V | 0.9869 V |
| ss_cold | 0.8994 V | 0.8994 V | 0.8993 V |
| ss_hot | 0.8990 V | 0.8990 V | 0.8989 V |
| ff_cold | 1.0942 V | 1.0943 V | 1.0942 V |
| ff_hot | 1.0936 V | 1.0935 V | 1.0935 V |

At tt the gain error is −1.31 % extracted and −0.25 % on the schematics (0.9974 to 0.9975 V, schematic run). The loop's own part is 1/(1 + β·A0), about 0.01 % (model, parameters of the model run). The extraction adds 11 fF from sens to vo beside the Cf units, so Cf reads 1.012 pF at tt (model run), which accounts for 1.2 %. The hold node couples to vo through the open hold switch by 0.27 fF, and as vo returns to vref during the hold the held output follows by 0.26 to 0.31 mV per volt over the corners (feedthrough bench of th alone, sign-off run), about 0.03 %. Before the hold switches were cut to the 10 ns R·C rule that coupling was 2.0 fF and moved the held output by 1.85 to 2.19 mV per volt. At the slow and fast corners the error follows Cf, whose cap_cmim value moves by about ±10 % with the capacitor corner while the sensor does not. A ratio of Cx to Cf is what you read, so you calibrate the excitation or the result once against a known capacitor.

## Offset

With vexl held at vexh, every conversion is a zero step, and the held output minus vref is the readout's zero-input residue. It adds the OTA's offset, the buffer's offset and the charge that the switches leave on sens and on the hold node.

| figure | schematic | extracted | run |
|---|---|---|---|
| zero-input residue at `out`, 4 pF, over the corners | −1.13 to −1.94 mV | −0.67 to −0.99 mV | residue bench |
| residue sigma at `out`, 30 fixed-seed mismatch samples at tt | 1.85 mV | 2.38 mV | residue bench |
| input offset sigma of the core alone, 50 samples at tt | | 1.42 mV | offset bench |

The reset leaves sens at vref plus the OTA's input offset, and the amplify phase holds it there, so that offset reaches `out` once, as does the buffer's own offset. Their spreads add in quadrature (1.42 and about 1.3 mV give about 1.9 mV, against 1.85 and 2.38 mV measured). Thirty samples give a sigma to about ±13 %, and the draws change with the order of the devices, which differs between the views and with each layout change (1.83 mV extracted before the low-power mode). The buffer's input pair is sized for an offset of about 1.3 mV (a unity-gain deck of the buffer alone, not kept). The limit on both spreads is 4 mV, and on the residue ±3 mV at every corner.

## Null mode

With `nul` high the Cref plate steps the other way from the sensor, and the step is (vexh − vexl)·(Cx − Cref)/Cf with Cref = 1 pF. A 1 V step then needs Cx of at least 1.5 pF at vexh = 2.0 V, and for a smaller sensor the model's command says so in place of a vexl. The 4 pF sensor with vexl set for a 1 V step held 0.9835 V at tt and 0.866 to 1.127 V over the corners with every block extracted, and 0.9972 V at tt on the schematics (conversion_nul bench, sign-off run and schematic run). Cref/Cf of the drawn network is 0.998 at every corner (`signoff run signoff/scnet.toml`).

## Power and noise

| figure | schematic | extracted | run |
|---|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.469 mW | 0.469 mW | conversion bench |
| output noise at 8 pF, worst corner | 1.29 mV rms at ff_hot | 1.25 mV rms at ff_hot | noise bench |
| output noise at 8 pF, tt | 1.06 mV rms | 1.03 mV rms, and 1.00 mV from the model | noise bench; model run |

The stretch limit on the noise is 2 mV. The schematic figures of this table come from `signoff sim signoff/tusqo.toml noise --schematic` at the five corners, commit 70e58dd, and the extracted ones from the sign-off run.
The noise is an estimate from .noise, since the simulator has no periodic noise analysis and its devices are silent in a transient. It adds three terms: the amplify-phase output noise, the noise sampled on `sens` when reset opens times (Ctot − Cf)/Cf, and kT/C of the 1 pF hold capacitor. The bench measures the chip's own capacitance on `sens` and Cf in the same deck (1.155 pF and 1.000 pF at tt). The model integrates the OTA's measured input noise through its closed loops in the same way.

## Low-power mode

With `lp` high the bias cell switches two more units in parallel with its reference device, so that every tail and sink of the OTA and the buffer carries a third of its current, and each nulling resistor gains a second section, so that its product with the stage's gm keeps its full-power value. `lp` is a static input. Change it between conversions and discard the conversion that follows. The bias lines' return to their operating point after a change of `lp` was simulated on the bias cell alone, not on the readout. Scaling both stages of the OTA together leaves the pole Q where it was, so the code table holds for 4 and 8 pF, and the settling stretches by about the square root of 3.

| figure, every block extracted | limit | full power | `lp` high |
|---|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.6 mW, and 0.2 mW with `lp` high | 0.469 mW | 0.179 mW |
| settling to ±1 mV at `out`, 1, 4 and 8 pF on their codes, five corners | at most 1.5 us | 0.225 to 0.365 us | 0.415 to 0.644 us |
| the same on the macro's full extraction | at most 1.5 us | 0.226 to 0.366 us | 0.417 to 0.645 us |
| amplify-phase phase margin | 55 to 80° | 67.6 to 71.3° | 67.4 to 70.9° |
| pole Q | 0.5 to 0.707 | 0.598 to 0.668 | 0.605 to 0.671 |
| reset-phase phase margin, least | at least 45° | 58.9° at ff_hot, 8 pF | 59.1° at ff_hot, 8 pF |
| buffer phase margin with 2 pF on `out`, least | at least 55° | 62.8° at ff_hot | 65.7° at ff_hot |
| held step at tt, 1, 4 and 8 pF | 0.97 to 1.03 V | 0.9869 V | 0.9867 to 0.9868 V |
| output noise at 8 pF, tt and worst corner (estimate) | 2 mV (stretch) | 1.03 and 1.25 mV rms | 1.02 and 1.23 mV rms |
| supply current of the bias cell | | 10.5 to 11.2 uA | 8.9 to 9.5 uA |

The rows come from the sign-off run, the noise with `lp` high from `signoff sim signoff/tusqo.toml noise --at lp=1` at the five corners (commit 70e58dd), and the bias cell's current from operating-point decks of the drawn bias cell alone at the five corners in both modes, run while it was drawn and not kept. On the schematics the power with `lp` high is 0.178 mW at tt and at most 0.197 mW at ff_hot (schematic run), and the noise is 1.05 mV rms at tt. The noise hardly changes: the OTA's noise density rises as its gm falls, while the closed-loop bandwidth falls with the same gm, so the integrated noise stays near its full-power value.

The trim search at tt with `lp` high (`make codes-lp`, commit 49e4b85) keeps code 1 for 4 pF and code 0 for 8 pF. For 1 pF no code passes its rule: code 4 still has Q 0.650 and settles in 0.403 us, but its settling moves by 20 % for ±5 % of Cc, because a ring of the slower step lies on the edge of the band. The 1 pF sensor therefore takes code 5 by the window rule (Q 0.610, 0.516 us), and `benches/codes_lp.inc` holds the low-power table that every bench reads with `lp` high:

| sensor | full-power code | low-power code | low-power Q at tt | low-power settling at tt |
|---|---|---|---|---|
| 1 pF | 4 | 5 (window rule) | 0.610 | 0.516 us |
| 4 pF | 1 | 1 | 0.671 | 0.495 us |
| 8 pF | 0 | 0 | 0.645 | 0.547 us |

The model's command with `--lp` finds the same for the 1 pF sensor: no code passes the rule, and the window rule gives code 5, as in the table (low-power model run). Both codes 4 and 5 were run with `lp` high at the five corners (`signoff sim signoff/tusqo.toml conversion loopgain --at csens=1p --at lp=1 --at code=4,5`, commit 49e4b85): code 4 gave Q 0.644 to 0.650 and 0.352 to 0.559 us, code 5 Q 0.605 to 0.610 and 0.451 to 0.599 us, so either meets every row. Between the table values, take the model's low-power code (Trim procedure, step 5).

## Supply rejection

The readout has one supply, and its ripple reaches the result. A sine of 10 mV peak on vdd during three conversions of the 8 pF sensor (a zero step and two full steps) moves the held results, read in the middle of the hold, as follows, at the worst phase of the ripple against the clock (ripple run, every block extracted; `make ripple` runs tt and ff_hot):

| ripple on vdd | full power, tt | full power, worst corner | `lp` high, tt | `lp` high, worst corner |
|---|---|---|---|---|
| 100 kHz | 5.0 mV | 5.7 mV (ss_hot) | 9.4 mV | 10.8 mV (ss_hot) |
| 1 MHz | 50.7 mV | 55.9 mV (ff_hot) | 84.1 mV | 99.3 mV (ff_hot) |
| 10 MHz | 16.2 mV | 23.6 mV (ff_cold) | 10.9 mV | 12.5 mV (ff_cold) |

At 10 MHz the held output also carries the ripple, so it moves by more at other instants of the hold.

The zero step moves as much as the full steps, so the error is an offset that the reset takes from the supply, not a gain error. Near 1 MHz the reset-phase follower, which crosses at about 1.8 MHz (0.95 MHz with `lp` high), leaves part of the ripple on `sens`, and the amplify phase multiplies it by 1 + Ctot/Cf, about 11 at 8 pF. Filter the supply: 100 Ω and 10 nF, with about 14 mV of drop at full power, put 1 MHz about 16 dB down. There is no limit on the supply rejection in the specification.

## Curves over the corners

![Conversions over the corners](plots/conversion_corners.png)

The conversion waveform at tt and the third conversion's error around the ±1 mV band at each corner, for 1, 4 and 8 pF on their codes at full power (`make plots`, commit 49e4b85, every block extracted).

![Loop gain over the corners](plots/loopgain_corners.png)

The amplify-phase loop gain at each corner for the three sensors on their codes at full power (`make plots`, commit 49e4b85, every block extracted).

## Layout

![Tusqo macro layout](plots/tusqo_layout.png)

The macro places the five blocks with the network turned a quarter at the upper left, so that `sens` and `vo` leave it eastward and its phase ports face down. `sens` rises in the 14.9 um channel between the network and the core over a grounded Metal3 plate, branches into the core's input and ends at its pin on the top edge. The core's trim and bias lines turn south between `sens` and the core, so that nothing crosses `sens`. The track-and-hold, also turned, fills the core's empty lower-left corner. The phase generator sits at the lower-left corner, away from `sens`, with the bias cell beside it, and the phase nets run on Metal4 tracks in a 6 um gap under the network, below the whole of the `sens` route. `vo` from the network crosses the channel to the track-and-hold and meets the core's `vo`, brought down on Metal5, where the `tusqo` cell joins them with one strap. A second strap joins `fb` to `out` under the track-and-hold. `lp` enters at the bottom edge under the core, rises into the core's reset branch and runs west on Metal4 along the bottom to the track-and-hold and the bias cell. A vss ring on Metal5 and a vdd ring on TopMetal1 run round the outline, and every block's supplies are tied to them.

| check | macro |
|---|---|
| outline | 228.88 × 156.50 um, 35,820 um² (limit 0.05 mm²) |
| kit DRC | no error (`readout` and `tusqo`) |
| LVS | 254 devices match, with 18 ports on `readout` and 15 on `tusqo` |
| LEF against the layout | size, each pin on its own net's metal, all metal under a pin or an obstruction |
| own check of LU.b and wide-line spacing | no violation (`make rules`) |

These come from the sign-off run. The picture was made by `make picture`.

![Hard core layout](plots/core_layout.png)

The hard core holds the OTA (upper left) and the compensation bank (right), 131 × 128 um with 16,777 um² of drawn area. The input pair is drawn as ABBA with a dummy finger at each end, and the mirror is drawn symmetric about the pair's axis with dummies. The nine bank units sit in a 3 × 3 array, each bit centred on the array's centre, inside a ring of sixteen dummy units, and the two bottom-plate runs of each array row lie 2.8 um apart. The reset capacitor is four 28.85 um units below the array. The reset branch's second nulling section, its `lp` switch and the switch's inverter sit in a band below the reset switch, on the vo side of the switch.

| scnet | th |
|---|---|
| ![scnet layout](plots/scnet_layout.png) | ![th layout](plots/th_layout.png) |
| **bias** | **clkgen** |
| ![bias layout](plots/bias_layout.png) | ![clkgen layout](plots/clkgen_layout.png) |

The switched-capacitor network draws Cf and Cref from one 9.08 um unit, eight each, in a 4 × 4 common-centroid array inside a ring of twenty dummy units, with the top plates on `sens`. Its switches stand in one column east of the array, the reset switch and its half-size dummies nearest the array's sens side, and every phase net enters from the east. The track-and-hold puts its hold capacitor over the switches and the buffer pair, with the bottom plate on vss as a shield, and the pair and mirror are each drawn as dummy, A, B, B, A, dummy. vo enters the hold switch from below and the hold node leaves it above, so that the two nets face each other only across the switch's own gate, and the buffer's second nulling section folds back under the first, with its `lp` switch east of the output stage. The bias cell draws its reference device between the two `lp` units in one row with a dummy at each end, each unit's switch under its drain, interdigitates its other mirror fingers with dummies, draws each rppd as one serpentine with a dummy strip on each side, and puts its decoupling capacitors beside the vbn and vbc outputs. The phase generator is two rows of inverters that share a vdd rail, with its RC delay elements at the east end.

| block | size | drawn area | LVS |
|---|---|---|---|
| core | 131 × 128 um | 16,777 um² | 44 devices, 14 ports |
| scnet | 81.9 × 71.6 um | 5,864 um² | 48 devices, 13 ports |
| th | 63.5 × 28.6 um | 1,816 um² | 39 devices, 10 ports |
| bias | 51.3 × 47.6 um | 2,442 um² | 25 devices, 6 ports |
| clkgen | 57.6 × 26.4 um | 1,523 um² | 98 devices, 12 ports |

For every block the kit's DRC finds no error, LVS matches the schematic, and the project's own check of the substrate-tie distance and the wide-line spacing finds no violation (sign-off run and `make rules`). The pictures were made by `make picture`.
