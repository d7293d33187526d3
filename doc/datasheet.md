# Tusqo datasheet

Tusqo reads an off-chip capacitive sensor of 1 to 8 pF once every clock period and holds the result on `out`. You connect the sensor between `exc` and `sens`, feed the reference pins and a 5 uA bias current, and tie the compensation code for your sensor on `t[2:0]`. While `clk` is high the amplifier is reset. When `clk` falls, the sensor plate steps from `vexh` to `vexl` and the output rises above `vref` by (vexh − vexl)·Cx/Cf, with Cf = 1 pF. You choose vexl = vexh − 1 pF·1 V/Cx for a 1 V step, which settles to ±1 mV in about 0.3 us for every sensor on its code.

The amplifier is a two-stage Miller OTA. Its compensation capacitor is a 3-bit bank, so that the closed-loop pole Q stays between 0.5 and 0.707 at your sensor's feedback factor: a small sensor takes a large Cc and a large sensor a small one. The OTA and the bank are a drawn hard core. Every transistor figure below comes from benches that simulate that core's extracted layout (capacitance only), with the other blocks on their schematics (junction areas and estimated wire loads). Model figures come from the settling and noise model in `tusqo/`, whose parameters are measured on the same extracted core at the same corner. Each figure names the run that made it:

| name | run |
|---|---|
| CI | `signoff run signoff/tusqo.toml` in the clean-clone `.ci/run` of 2026-12-25, commit def3e33 |
| model run | `make model` (the model bench at the five corners) of 2026-12-25, commit 2675cc4 |
| curves run | `make curves` on the parameters of the model run, commit 45bc9b3 |
| confirmation run | `make confirm` of 2026-12-25, commit 1053b56 |

The corners are tt (3.3 V, 27 °C), ss_cold and ss_hot (3.0 V, −40 and 85 °C, slow devices and worst-case passives) and ff_cold and ff_hot (3.6 V, −40 and 85 °C, fast devices and best-case passives).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| clk | input | 200 kHz conversion clock, reset while high, amplify while low |
| ibias | input | 5 uA bias current into the pin |
| vref | input | output baseline and OTA common mode, 1.4 V |
| vexh, vexl | input | sensor excitation levels, vexh = 2.0 V |
| t0, t1, t2 | input | compensation code, t0 is the least significant bit |
| nul | input | low: Cref is a fixed load. High: Cref subtracts (vexh − vexl)·Cref |
| exc | output | sensor drive plate |
| sens | input | sensor sense plate, the summing node |
| out | output | held result, up to 2 pF of load |

## Operating conditions

| parameter | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | −40 to 85 °C |
| sensor Cx | 1 to 8 pF, with up to 0.5 pF of pad capacitance on each plate |
| output | vref to vref + 1 V |
| clock | 200 kHz, 50 % duty cycle |

## Timing

| phase | clk | reset switch | bank | exc | Cref plate with nul high | track-and-hold |
|---|---|---|---|---|---|---|
| reset | high | closed | code plus reset branch | vexh | vexl | hold |
| amplify | low | open | code | vexl | vexh | track |

Every switch opens before the next one closes. The result is valid on `out` from about 0.4 us after the falling clock edge to the next falling edge.

| figure | value | run |
|---|---|---|
| falling clock to excitation step | 15.6 ns at tt | clktiming bench, CI |
| least break-before-make gap | 10.7 ns at ff_cold | clktiming bench, CI |
| settling to ±1 mV at `out`, 1, 4 and 8 pF on their codes | 0.223 to 0.351 us (worst at ss_hot, 8 pF) | conversion bench, CI |
| third conversion after a 10 us supply ramp against the steady value, 8 pF | within 0.002 mV at every corner | powerup bench, CI |

## Trim procedure

1. Measure the sensor's capacitance Cx between its plates. The model takes 0.5 pF of pad capacitance from each plate to ground, as the benches do.
2. Run the model's command on it, for example `python3 -m tusqo.code 2.6p`. It reads the parameters that the model run measured at tt, chooses the code, and prints vexl for a 1 V step (also with `nul` high) and the predicted settling, Q, phase margin, static gain error and noise. With `--corner ss_hot` it predicts the same code's figures at that corner. Without a model run it says which run to make, and it refuses a Cx outside 1 to 8 pF.
3. Tie `t[2:0]` to the code. The code is chosen at tt and holds over supply, temperature and process.
4. Set vexl as printed: vexh − 1 pF·1 V/Cx with `nul` low, or vexh − 1 pF·1 V/(Cx − 1 pF) with `nul` high.

For the 2.6 pF example, on the parameters of the model run, the command prints code 2 (Q 0.645 from a phase margin of 68.8°, dominant pair Q 0.605), settling of 0.270 us, vexl = 1.615 V (1.375 V with `nul` high) and 0.50 mV rms of noise at tt. Without the model, the code of the nearest table sensor (4 pF, code 1) gave this sensor Q 0.773 (62.2°) on the loop-gain bench at tt, outside the window.

## Code table

The bank adds Cc = C0 + code·Cu between the OTA's first-stage output and vo, with C0 = 2 and Cu = 1 cap_cmim units of 0.145 pF. Cc below is measured at the ports of the extracted core at tt, so it includes the wiring between c1 and vo.

The code for a sensor is the one that the model picks by the trim's rule. Q is taken from the amplify-phase phase margin through Q = √(cos PM)/sin PM, as the loop-gain bench does. A code qualifies when its Q lies in 0.515 to 0.686 and its settling moves by less than 5 % when Cc is 5 % higher and when it is 5 % lower, and the fastest qualifying code is picked. The 5 % test keeps codes away from the places where a ring of the step crosses the edge of the ±1 mV band, where the settling time jumps. In three bands of Cx no code qualifies, because the bank's binary steps at its low end are coarser than the band of steady settling. A sensor there takes the code whose Q lies nearest the middle of 0.5 to 0.707 (the window rule). Its settling is still far below the limit but can move by more than 5 % with Cc.

| Cx (pF) | code | Cc (pF) | rule |
|---|---|---|---|
| 1.000 to 1.263 | 4 | 0.919 | trim |
| 1.269 to 1.306 | 5 | 1.057 | window |
| 1.313 to 2.056 | 3 | 0.765 | trim |
| 2.062 to 3.125 | 2 | 0.631 | trim |
| 3.131 to 3.831 | 2 | 0.631 | window |
| 3.838 to 5.425 | 1 | 0.460 | trim |
| 5.431 to 6.812 | 1 | 0.460 | window |
| 6.819 to 8.000 | 0 | 0.323 | trim |

These ranges come from the curves run, on a 0.1 pF grid refined to 0.01 pF at each change of code. The confirmation run simulated both edges of every range and the sensors 1.6, 2.6, 3.3, 5.0 and 6.5 pF on their codes, on transistors at the five corners: every one of the 21 sensors kept its loop-gain Q within 0.532 to 0.686 and settled within 0.378 us at every corner, with no miss. The tables are in `doc/confirm.md`.

The three table sensors on their codes at tt, from the model bench, the loop-gain bench and the trim bench (CI):

| sensor | code | Q from the loop-gain bench | model Q_pm | model pair Q | settling, transistors | settling, model | settling move for ±5 % of Cc (trim bench) |
|---|---|---|---|---|---|---|---|
| 1 pF | 4 | 0.650 | 0.649 | 0.595 | 0.265 us | 0.262 us | 4.8 % |
| 4 pF | 1 | 0.673 | 0.669 | 0.642 | 0.266 us | 0.262 us | 3.7 % |
| 8 pF | 0 | 0.629 | 0.621 | 0.607 | 0.299 us | 0.299 us | 2.8 % |

Over the five corners the pole Q of the three sensors on their codes stays within 0.604 to 0.673 and the phase margin within 67.3 to 71.0° (loopgain bench, CI). On the 1 pF code the 8 pF sensor settles about three times slower, so its own code speeds the conversion up by a factor of 0.330 (speedup bench, CI).

## Settling against the sensor

![Model settling against Cx](plots/settling_vs_cx.png)

The plot gives the model's 0.1 % settling for every code over 1 to 8 pF at each corner (curves run), with the code that each sensor takes drawn bold. On its code every sensor settles in 0.194 to 0.361 us over the five corners, against the 1.5 us of the specification. The data are in `doc/plots/settling_vs_cx.csv`.

The model predicts the bench's own quantity. It starts from the measured clock-to-excitation delay, solves the nodes c1, vo and sens with the first stage clipped to its slew currents, shares the hold capacitor's charge with vo at the start of tracking, passes vo through the track-and-hold buffer as a two-pole section, and takes the last exit of `out` from ±1 mV of its final value. Against the transistors it agrees as follows (model bench, CI, for 1, 4 and 8 pF on their codes and 8 pF on the 1 pF code):

| corner | worst settling error | model phase margin against the loop-gain bench |
|---|---|---|
| tt | 1.6 % (4 pF) | within 0.42° |
| ss_cold | 1.5 % (4 pF) | within 0.10° |
| ss_hot | 1.6 % (1 pF) | within 0.34° |
| ff_cold | 2.8 % (1 pF) | within 0.49° |
| ff_hot | 2.3 % (1 pF) | within 0.44° |

The limit on the settling error is 15 %. For sensors at the edges of the code ranges and in the bands of the window rule, a ring of the step lies close to the ±1 mV band, and there the model's settling differs from the transistors' by up to 25 % (3.125 pF on code 2 at tt: 0.281 us against 0.224 us, confirmation run, `doc/confirm.md`). Both stay far below 1.5 us. The model's gain A(s) is the two-pole Miller gain with its right-half-plane zero, plus the first stage's mirror doublet and the bank switches' series resistance, and its feedback factor reaches the sensor through the driver's resistance. Without those three terms its phase margin read up to 5.6° high.

## Static gain error

The held step over vref for a nominal 1 V step (conversion bench, CI):

| corner | 1 pF | 4 pF | 8 pF |
|---|---|---|---|
| tt | 0.9991 V | 0.9989 V | 0.9989 V |
| ss_cold | 0.9089 V | 0.9088 V | 0.9088 V |
| ss_hot | 0.9087 V | 0.9086 V | 0.9086 V |
| ff_cold | 1.1098 V | 1.1097 V | 1.1097 V |
| ff_hot | 1.1093 V | 1.1091 V | 1.1091 V |

At tt the gain error is −0.09 to −0.11 %. The loop's own part is 1/(1 + β·A0), 0.01 % at 1 pF and 0.02 % at 8 pF (model, parameters of the model run). Cf reads 1.0003 pF at tt (model run), which accounts for another 0.03 %. The rest, about 0.05 %, is not in the model. At the slow and fast corners the error follows Cf, whose cap_cmim value moves by about ±10 % with the capacitor corner while the sensor does not. A ratio of Cx to Cf is what you read, so you calibrate the excitation or the result once against a known capacitor.

## Null mode

With `nul` high the Cref plate steps the other way from the sensor, and the step is (vexh − vexl)·(Cx − Cref)/Cf with Cref = 1 pF. A 1 V step then needs Cx of at least 1.5 pF at vexh = 2.0 V, and for a smaller sensor the model's command says so in place of a vexl. The 4 pF sensor with vexl set for a 1 V step held 0.9988 V at tt and 0.878 to 1.147 V over the corners (conversion_nul bench, CI).

## Power and noise

| figure | value | run |
|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.421 mW | conversion bench, CI |
| output noise at 8 pF, worst corner | 1.27 mV rms at ff_hot (the stretch limit is 2 mV) | noise bench, CI |
| output noise at 8 pF, tt | 1.05 mV rms from the bench, 1.00 mV from the model | noise bench, CI; model run |

The noise is an estimate from .noise, since the simulator has no periodic noise analysis and its devices are silent in a transient. It adds three terms: the amplify-phase output noise, the noise sampled on `sens` when reset opens times (Ctot − Cf)/Cf, and kT/C of the 1 pF hold capacitor. The bench measures the chip's own capacitance on `sens` and Cf in the same deck (1.155 pF and 1.000 pF at tt). The model integrates the OTA's measured input noise through its closed loops in the same way.

## Curves over the corners

![Conversions over the corners](plots/conversion_corners.png)

The conversion waveform at tt and the third conversion's error around the ±1 mV band at each corner, for 1, 4 and 8 pF on their codes (`make plots`, extracted core).

![Loop gain over the corners](plots/loopgain_corners.png)

The amplify-phase loop gain at each corner for the three sensors on their codes (`make plots`, extracted core).

## Layout

![Hard core layout](plots/core_layout.png)

The hard core holds the OTA (upper left) and the compensation bank (right), 131 × 128 um with 16,777 um² of drawn area (`signoff run signoff/core.toml`). The input pair is drawn as ABBA with a dummy finger at each end, and the mirror is drawn symmetric about the pair's axis with dummies. The nine bank units sit in a 3 × 3 array, each bit centred on the array's centre, inside a ring of sixteen dummy units. The reset capacitor is four 28.85 um units below the array. The kit's DRC finds no error, LVS matches the schematic, and the project's own check of the substrate-tie distance and the wide-line spacing finds no violation (`make rules`). The picture was made by `make picture`.
