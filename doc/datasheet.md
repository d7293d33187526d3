# Tusqo datasheet

Tusqo reads an off-chip capacitive sensor of 1 to 8 pF once every clock period and holds the result on `out`. You connect the sensor between `exc` and `sens`, feed the reference pins and a 5 uA bias current, and tie the compensation code for your sensor on `t[2:0]`. While `clk` is high the amplifier is reset. When `clk` falls, the sensor plate steps from `vexh` to `vexl` and the output rises above `vref` by (vexh − vexl)·Cx/Cf, with Cf = 1 pF. You choose vexl = vexh − 1 pF·1 V/Cx for a 1 V step, which settles to ±1 mV in about 0.3 us for every sensor on its code.

The amplifier is a two-stage Miller OTA. Its compensation capacitor is a 3-bit bank, so that the closed-loop pole Q stays between 0.5 and 0.707 at your sensor's feedback factor: a small sensor takes a large Cc and a large sensor a small one. Tusqo is delivered as one drawn hard macro of 228.9 × 156.5 um (0.0358 mm²), which holds the hard core (OTA and bank), the switched-capacitor network, the track-and-hold, the bias and the phase generator, wired together with supply rings round the outline and every pin on the boundary. You place it from its LEF abstract.

The figures come from three views of the same benches. The macro view simulates the full extraction (capacitance only) of the drawn macro, top-level wiring included. The block view simulates the five blocks' own extractions together, without the wiring between them, and the schematic view the blocks' schematics, which carry junction areas and no wire loads. The readout's main rows are given in all three views below (section Views). Every other transistor figure is from the block view unless a table says otherwise. Model figures come from the settling and noise model in `tusqo/`, whose parameters are measured on the block view at the same corner. Each figure names the run that made it:

| name | run |
|---|---|
| sign-off run | `signoff run` of every configuration in `signoff/` (`make signoff`) of 2026-12-25, commit 746bdc7 |
| schematic run | `signoff sim signoff/tusqo.toml` of the same benches with `--schematic`, commit 746bdc7 |
| macro run | `signoff run signoff/readout.toml` and `signoff run signoff/macro.toml`, commit e3a6bf9 |
| view runs | `signoff sim signoff/tusqo.toml` of conversion, conversion_nul, loopgain, resetloop, bufferloop and residue at the five corners, with and without `--schematic`, commit ac45572 |
| model run | `make model` (the model bench at the five corners), commit 746bdc7 |
| curves run | `make curves` on the parameters of the model run, commit 746bdc7 |
| confirmation run | `make confirm`, commit 746bdc7 |
| CI | the clean-clone `.ci/run` of 2026-12-26, commit 40e6d2f, which gave the same figures as the sign-off run and the macro run |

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
| sens | input | sensor sense plate, the summing node | top | Metal4 | 78.60, 156.00 |
| exc | output | sensor drive plate | left | Metal4 | 0.50, 66.40 |
| out | output | held result, up to 2 pF of load | bottom | Metal3 | 112.90, 0.50 |

Keep your own routes to `sens` short and away from switching nets: 1 fF from a 3.3 V edge onto `sens` moves `out` by about 3.3 mV. Inside the macro, `sens` runs over a grounded shield and no phase net crosses it.

## Operating conditions

| parameter | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | −40 to 85 °C |
| sensor Cx | 1 to 8 pF, with 0 to 0.5 pF from each plate to ground (pads and wiring) |
| output | vref to vref + 1 V |
| clock | 200 kHz, 50 % duty cycle |

## Timing

| phase | clk | reset switch | bank | exc | Cref plate with nul high | track-and-hold |
|---|---|---|---|---|---|---|
| reset | high | closed | code plus reset branch | vexh | vexl | hold |
| amplify | low | open | code | vexl | vexh | track |

Every switch opens before the next one closes. The result is valid on `out` from about 0.4 us after the falling clock edge to the next falling edge.

| figure | schematic | extracted | run |
|---|---|---|---|
| falling clock to excitation step, tt | 15.2 ns | 16.6 ns | clktiming bench |
| least break-before-make gap | 11.1 ns at ff_cold | 12.07 ns at ff_cold | clktiming bench |
| settling to ±1 mV at `out`, 1, 4 and 8 pF on their codes | 0.157 to 0.274 us, no operating point for 1 pF at ff_cold | 0.217 to 0.341 us (worst at ss_hot, 8 pF) | conversion bench |
| third conversion after a 10 us supply ramp against the steady value, 8 pF | within 0.005 mV | within 0.002 mV | powerup bench |

The schematic figures come from the schematic run and the extracted ones from the sign-off run. The clktiming bench loads each phase net with the gates that it drives in the drawn blocks and an estimate of its route (0.15 fF/um over 250 to 450 um). The codes are chosen on the extraction, which loads vo and sens more than the schematics do, so the schematic view settles faster with a lower Q. On the schematics the conversion at ff_cold for 1 pF and the reset loop at ff_cold for 4 pF stopped with "timestep too small" in the operating point. The extracted runs at the same corner converge.

## Views

The readout's main rows in the three views, at the five corners for 1, 4 and 8 pF on their codes unless a row says otherwise. The schematic and block columns come from the view runs, and the macro column from the macro run.

| row | limit | schematic | blocks extracted | macro extracted |
|---|---|---|---|---|
| settling to ±1 mV at `out` | at most 1.5 us | 0.157 to 0.274 us, no operating point for 1 pF at ff_cold | 0.217 to 0.341 us | 0.218 to 0.342 us |
| amplify-phase phase margin | 55 to 80° | 69.6 to 74.2° | 67.2 to 70.7° | 67.1 to 70.7° |
| pole Q | 0.5 to 0.707 | 0.542 to 0.629 | 0.609 to 0.676 | 0.610 to 0.676 |
| reset-phase phase margin, least | at least 45° | 59.6° at ff_hot, 8 pF, no operating point for 4 pF at ff_cold | 58.8° at ff_hot, 8 pF | 58.8° at ff_hot, 8 pF |
| buffer phase margin, least | at least 55° | 64.2° at ff_hot | 63.0° at ff_hot | 63.0° at ff_hot |
| zero-input residue at `out`, 4 pF | within ±3 mV | −1.00 to −2.33 mV | −0.62 to −1.49 mV | −0.50 to −1.51 mV |
| least break-before-make gap, 4 pF with `nul` high | at least 10 ns | 11.13 ns at ff_cold | 12.09 ns at ff_cold | 12.00 ns at ff_cold |
| held step at tt | 0.97 to 1.03 V | 0.9985 to 0.9987 V | 0.9856 to 0.9857 V | 0.9856 to 0.9857 V |
| power at tt | at most 0.6 mW | 0.470 mW | 0.471 mW | 0.471 mW |

The wiring between the blocks adds about 11 fF to sens, most of it from the grounded shield under its route, and 0.014 fF of phase-edge coupling (`signoff extract` of the macro against scnet and the core alone, commit e3a6bf9). The gaps are read in the conversion deck on the phase nets as the readout sees them. The schematic view's two missing points stopped with "timestep too small" in the operating point, and both extracted views converge there.

## Trim procedure

1. Measure the sensor's capacitance Cx between its plates, and the capacitance from each plate to ground with the sensor in place (its pads and your wiring). The pad on `sens` lowers the feedback factor and with it Q, so a sensor with small pads needs a larger Cc than the benches' 0.5 pF pads give it.
2. Run the model's command on them from the project's folder, for example `python3 -m tusqo.code 2.6p --pad 0.2p`. Without `--pad` it takes 0.5 pF, and it prints the pads that it assumed. It reads the parameters that the model run measured at tt, chooses the code, and prints vexl for a 1 V step (also with `nul` high) and the predicted settling, Q, phase margin, static gain error and noise. With `--corner ss_hot` it predicts the same code's figures at that corner. Without a model run it says which run to make, and it refuses a Cx outside 1 to 8 pF and a pad that is negative, above 0.5 pF or not a number.
3. Tie `t[2:0]` to the code. The code is chosen at tt and holds over supply, temperature and process.
4. Set vexl as printed: vexh − 1 pF·1 V/Cx with `nul` low, or vexh − 1 pF·1 V/(Cx − 1 pF) with `nul` high.

For a 2.6 pF sensor with 0.5 pF pads, on the parameters of the model run, the command prints code 2 (Q 0.654 from a phase margin of 68.3°, dominant pair Q 0.615), settling of 0.260 us, vexl = 1.615 V (1.375 V with `nul` high) and 0.50 mV rms of noise at tt. With no pad (`--pad 0`) the same sensor takes code 3, with Q 0.621 and settling of 0.269 us. Without the model, the code of the nearest table sensor (4 pF, code 1) gave this sensor Q 0.773 (62.2°) on the loop-gain bench at tt in an earlier run, outside the window.

## Code table

The bank adds Cc = C0 + code·Cu between the OTA's first-stage output and vo, with C0 = 2 and Cu = 1 cap_cmim units of 0.145 pF. Cc below is measured at the ports of the extracted core at tt, so it includes the wiring between c1 and vo.

The code for a sensor is the one that the model picks by the trim's rule. Q is taken from the amplify-phase phase margin through Q = √(cos PM)/sin PM, as the loop-gain bench does. A code qualifies when its Q lies in 0.515 to 0.686 and its settling moves by less than 5 % when Cc is 5 % higher and when it is 5 % lower, and the fastest qualifying code is picked. The 5 % test keeps codes away from the places where a ring of the step crosses the edge of the ±1 mV band, where the settling time jumps. In three bands of Cx no code qualifies, because the bank's binary steps at its low end are coarser than the band of steady settling. A sensor there takes the code whose Q lies nearest the middle of 0.5 to 0.707 (the window rule). Its settling is still far below the limit but can move by more than 5 % with Cc.

With 0.5 pF from each plate to ground:

| Cx (pF) | code | Cc (pF) | rule |
|---|---|---|---|
| 1.000 to 1.331 | 4 | 0.905 | trim |
| 1.338 to 2.169 | 3 | 0.755 | trim |
| 2.175 to 3.288 | 2 | 0.617 | trim |
| 3.294 to 3.900 | 2 | 0.617 | window |
| 3.906 to 5.487 | 1 | 0.459 | trim |
| 5.494 to 7.006 | 1 | 0.459 | window |
| 7.013 to 8.000 | 0 | 0.317 | trim |

With no pad:

| Cx (pF) | code | Cc (pF) | rule |
|---|---|---|---|
| 1.000 to 1.175 | 5 | 1.047 | trim |
| 1.181 to 1.806 | 4 | 0.905 | trim |
| 1.812 to 2.612 | 3 | 0.755 | trim |
| 2.619 to 3.738 | 2 | 0.617 | trim |
| 3.744 to 4.325 | 2 | 0.617 | window |
| 4.331 to 5.906 | 1 | 0.459 | trim |
| 5.913 to 7.362 | 1 | 0.459 | window |
| 7.369 to 7.463 | 0 | 0.317 | window |
| 7.469 to 8.000 | 0 | 0.317 | trim |

These ranges come from the curves run, on a 0.1 pF grid refined to 0.01 pF at each change of code (`benches/code_ranges.csv` and `benches/code_ranges_no_pad.csv`). For pads between 0 and 0.5 pF the edges lie between the two tables, and the model's command gives the code. The confirmation run simulated both edges of every range in both tables and the sensors 1.6, 2.6, 3.3, 5.0 and 6.5 pF with 0.5 pF pads, each on its code, on transistors at the five corners. Every one of the 37 sensors kept its loop-gain Q within 0.521 to 0.693 and settled within 0.390 us at every corner, with no miss, and the edges with no pad gave Q 0.521 to 0.693. The tables are in `doc/confirm.md`. The same 37 sensors were run again on the macro's full extraction at tt, ss_hot and ff_cold (`make confirm-macro`, the layout of commit e3a6bf9 with the command of commit 8d7fd34, 902 s on 3 cores). Q stayed within 0.522 to 0.692 and the settling within 0.390 us, with no miss, and each sensor's Q moved by at most 0.001 and its settling by at most 0.9 % from the run with the blocks extracted. The tables are in `doc/confirm_macro.md`.

The three table sensors on their codes at tt, from the model run and the trim bench of `make codes` (commit 746bdc7, which gave the same codes):

| sensor | code | Q from the loop-gain runs | model Q_pm | model pair Q | settling, transistors | settling, model | settling move for ±5 % of Cc (trim bench) |
|---|---|---|---|---|---|---|---|
| 1 pF | 4 | 0.656 | 0.654 | 0.601 | 0.256 us | 0.254 us | 3.0 % |
| 4 pF | 1 | 0.676 | 0.672 | 0.644 | 0.260 us | 0.255 us | 3.7 % |
| 8 pF | 0 | 0.638 | 0.630 | 0.617 | 0.290 us | 0.289 us | 3.0 % |

Over the five corners the pole Q of the three sensors on their codes stays within 0.609 to 0.676 and the phase margin within 67.2 to 70.7° (loopgain bench, sign-off run). On the 1 pF code the 8 pF sensor settles about three times slower, so its own code speeds the conversion up by a factor of 0.329 (speedup bench, sign-off run).

## Settling against the sensor

![Model settling against Cx](plots/settling_vs_cx.png)

The plot gives the model's 0.1 % settling for every code over 1 to 8 pF at each corner (curves run), with the code that each sensor with 0.5 pF pads takes drawn bold. On its code every sensor settles in 0.194 to 0.371 us over the five corners, against the 1.5 us of the specification. The data are in `doc/plots/settling_vs_cx.csv`.

The model predicts the bench's own quantity. It starts from the measured clock-to-excitation delay, solves the nodes c1, vo and sens with the first stage clipped to its slew currents, shares the hold capacitor's charge with vo at the start of tracking, passes vo through the track-and-hold buffer as a two-pole section, and takes the last exit of `out` from ±1 mV of its final value. Against the transistors it agrees as follows (model bench, CI, for 1, 4 and 8 pF on their codes and 8 pF on the 1 pF code):

| corner | worst settling error | model phase margin against the loop-gain bench |
|---|---|---|
| tt | 2.0 % (4 pF) | within 0.46° |
| ss_cold | 3.7 % (1 pF) | within 0.14° |
| ss_hot | 2.9 % (1 pF) | within 0.34° |
| ff_cold | 2.9 % (1 pF) | within 0.55° |
| ff_hot | 2.2 % (1 pF) | within 0.47° |

The limit on the settling error is 15 %. For sensors at the edges of the code ranges and in the bands of the window rule, a ring of the step lies close to the ±1 mV band, and there the model's settling differs from the transistors' by up to 25 % (5.906 pF with no pad on code 1 at tt: 0.288 us against 0.229 us, confirmation run, `doc/confirm.md`), and 58 of its 185 runs differ by more than 15 %. Both stay far below 1.5 us. The model's gain A(s) is the two-pole Miller gain with its right-half-plane zero, plus the first stage's mirror doublet and the bank switches' series resistance, and its feedback factor reaches the sensor through the driver's resistance. Without those three terms its phase margin read up to 5.6° high.

## Static gain error

The held step over vref for a nominal 1 V step (conversion bench, sign-off run, every block extracted):

| corner | 1 pF | 4 pF | 8 pF |
|---|---|---|---|
| tt | 0.9857 V | 0.9856 V | 0.9856 V |
| ss_cold | 0.8983 V | 0.8983 V | 0.8982 V |
| ss_hot | 0.8981 V | 0.8980 V | 0.8979 V |
| ff_cold | 1.0927 V | 1.0926 V | 1.0926 V |
| ff_hot | 1.0920 V | 1.0919 V | 1.0919 V |

At tt the gain error is −1.43 % extracted and −0.13 to −0.15 % on the schematics (0.9985 to 0.9987 V, schematic run). The loop's own part is 1/(1 + β·A0), about 0.01 % (model, parameters of the model run). The extraction adds 11 fF from sens to vo beside the Cf units, so Cf reads 1.012 pF at tt (model run), which accounts for 1.2 %. The hold node couples to vo through the open hold switch by about 2 fF, and as vo returns to vref during the hold the held output follows by about 1.75 mV per volt (scratch runs of th alone while it was drawn, not kept), another 0.2 %. At the slow and fast corners the error follows Cf, whose cap_cmim value moves by about ±10 % with the capacitor corner while the sensor does not. A ratio of Cx to Cf is what you read, so you calibrate the excitation or the result once against a known capacitor.

## Offset

With vexl held at vexh, every conversion is a zero step, and the held output minus vref is the readout's zero-input residue. It adds the OTA's offset, the buffer's offset and the charge that the switches leave on sens and on the hold node.

| figure | schematic | extracted | run |
|---|---|---|---|
| zero-input residue at `out`, 4 pF, over the corners | −1.00 to −2.33 mV | −0.62 to −1.49 mV | residue bench |
| residue sigma at `out`, 30 fixed-seed mismatch samples at tt | 2.37 mV | 1.83 mV | residue bench |
| input offset sigma of the core alone, 50 samples at tt | | 1.39 mV | offset bench |

The reset leaves sens at vref plus the OTA's input offset, and the amplify phase holds it there, so that offset reaches `out` once, as does the buffer's own offset. Their spreads add in quadrature (1.39 and about 1.3 mV give about 1.9 mV, against 1.83 mV measured). The buffer's input pair is sized for an offset of about 1.3 mV (a unity-gain deck of the buffer alone, not kept). The limit on both spreads is 4 mV, and on the residue ±3 mV at every corner.

## Null mode

With `nul` high the Cref plate steps the other way from the sensor, and the step is (vexh − vexl)·(Cx − Cref)/Cf with Cref = 1 pF. A 1 V step then needs Cx of at least 1.5 pF at vexh = 2.0 V, and for a smaller sensor the model's command says so in place of a vexl. The 4 pF sensor with vexl set for a 1 V step held 0.9822 V at tt and 0.865 to 1.125 V over the corners with every block extracted, and 0.9982 V at tt on the schematics (conversion_nul bench, sign-off run and schematic run). Cref/Cf of the drawn network is 0.998 at every corner (`signoff run signoff/scnet.toml`).

## Power and noise

| figure | schematic | extracted | run |
|---|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.470 mW | 0.471 mW | conversion bench |
| output noise at 8 pF, worst corner | 1.30 mV rms at ff_hot | 1.26 mV rms at ff_hot | noise bench |
| output noise at 8 pF, tt | 1.07 mV rms | 1.04 mV rms, and 1.00 mV from the model | noise bench; model run |

The stretch limit on the noise is 2 mV.
The noise is an estimate from .noise, since the simulator has no periodic noise analysis and its devices are silent in a transient. It adds three terms: the amplify-phase output noise, the noise sampled on `sens` when reset opens times (Ctot − Cf)/Cf, and kT/C of the 1 pF hold capacitor. The bench measures the chip's own capacitance on `sens` and Cf in the same deck (1.155 pF and 1.000 pF at tt). The model integrates the OTA's measured input noise through its closed loops in the same way.

## Curves over the corners

![Conversions over the corners](plots/conversion_corners.png)

The conversion waveform at tt and the third conversion's error around the ±1 mV band at each corner, for 1, 4 and 8 pF on their codes (`make plots`, commit 746bdc7, every block extracted).

![Loop gain over the corners](plots/loopgain_corners.png)

The amplify-phase loop gain at each corner for the three sensors on their codes (`make plots`, commit 746bdc7, every block extracted).

## Layout

![Tusqo macro layout](plots/tusqo_layout.png)

The macro places the five blocks with the network turned a quarter at the upper left, so that `sens` and `vo` leave it eastward and its phase ports face down. `sens` rises in the 14.9 um channel between the network and the core over a grounded Metal3 plate, branches into the core's input and ends at its pin on the top edge. The core's trim and bias lines turn south between `sens` and the core, so that nothing crosses `sens`. The track-and-hold, also turned, fills the core's empty lower-left corner. The phase generator sits at the lower-left corner, away from `sens`, with the bias cell beside it, and the phase nets run on Metal4 tracks in a 6 um gap under the network, below the whole of the `sens` route. `vo` from the network crosses the channel to the track-and-hold and meets the core's `vo`, brought down on Metal5, where the `tusqo` cell joins them with one strap. A second strap joins `fb` to `out` under the track-and-hold. A vss ring on Metal5 and a vdd ring on TopMetal1 run round the outline, and every block's supplies are tied to them.

| check | macro |
|---|---|
| outline | 228.88 × 156.50 um, 35,820 um² (limit 0.05 mm²) |
| kit DRC | no error (`readout` and `tusqo`) |
| LVS | 242 devices match, with 17 ports on `readout` and 14 on `tusqo` |
| LEF against the layout | size, each pin on its own net's metal, all metal under a pin or an obstruction |
| own check of LU.b and wide-line spacing | no violation (`make rules`) |

These come from the macro run. The picture was made by `make picture`.

![Hard core layout](plots/core_layout.png)

The hard core holds the OTA (upper left) and the compensation bank (right), 131 × 128 um with 16,777 um² of drawn area. The input pair is drawn as ABBA with a dummy finger at each end, and the mirror is drawn symmetric about the pair's axis with dummies. The nine bank units sit in a 3 × 3 array, each bit centred on the array's centre, inside a ring of sixteen dummy units, and the two bottom-plate runs of each array row lie 2.8 um apart. The reset capacitor is four 28.85 um units below the array.

| scnet | th |
|---|---|
| ![scnet layout](plots/scnet_layout.png) | ![th layout](plots/th_layout.png) |
| **bias** | **clkgen** |
| ![bias layout](plots/bias_layout.png) | ![clkgen layout](plots/clkgen_layout.png) |

The switched-capacitor network draws Cf and Cref from one 9.08 um unit, eight each, in a 4 × 4 common-centroid array inside a ring of twenty dummy units, with the top plates on `sens`. Its switches stand in one column east of the array, the reset switch and its half-size dummies nearest the array's sens side, and every phase net enters from the east. The track-and-hold puts its hold capacitor over the switches and the buffer pair, with the bottom plate on vss as a shield, and the pair and mirror are each drawn as dummy, A, B, B, A, dummy. The bias cell interdigitates its mirror fingers with dummies, draws each rppd as one serpentine with a dummy strip on each side, and puts its decoupling capacitors beside the vbn and vbc outputs. The phase generator is two rows of inverters that share a vdd rail, with its RC delay elements at the east end.

| block | size | drawn area | LVS |
|---|---|---|---|
| core | 131 × 128 um | 16,777 um² | 39 devices, 13 ports |
| scnet | 81.9 × 71.6 um | 5,864 um² | 48 devices, 13 ports |
| th | 63.5 × 28.6 um | 1,816 um² | 38 devices, 9 ports |
| bias | 51.3 × 47.6 um | 2,442 um² | 19 devices, 5 ports |
| clkgen | 57.6 × 26.4 um | 1,523 um² | 98 devices, 12 ports |

For every block the kit's DRC finds no error, LVS matches the schematic, and the project's own check of the substrate-tie distance and the wide-line spacing finds no violation (sign-off run and `make rules`). The pictures were made by `make picture`.
