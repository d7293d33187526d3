# Tusqo datasheet

Tusqo reads an off-chip capacitive sensor of 1 to 8 pF once every clock period and holds the result on `out`. You connect the sensor between `exc` and `sens`, feed the reference pins and a 5 uA bias current, and set the compensation code on `t[2:0]` for your sensor. The output step is (vexh − vexl)·Cx/Cf above `vref`, with Cf = 1 pF, so you choose vexl = vexh − 1 pF·1 V/Cx for a 1 V step.

The OTA and its compensation bank form a drawn hard core, and every figure of the readout here comes from benches that simulate that core's extracted layout (capacitance only) with the other blocks on their schematics (junction areas and estimated wire loads). Each figure names the run that made it. `signoff run` means `signoff run signoff/tusqo.toml`, here in the clean-clone `.ci/run` of 2026-12-25 (commit 47e90f3). `trim bench` means the trim search of that run at tt (3.3 V, 27 °C), which `make codes` also runs.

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

## Code table

The bank adds Cc = C0 + code·Cu between the OTA's first-stage output and vo, with C0 = 2 and Cu = 1 cap_cmim units of 0.145 pF. The trim bench runs the readout at tt for every code at 1, 4 and 8 pF and picks each sensor's code, and the code table `benches/codes.inc` holds its picks. Each sensor keeps its code at every corner. Cc below is measured at the ports of the extracted core, so it includes the wiring between c1 and vo. Q is the closed-loop pole Q from the amplify-phase phase margin through Q = √(cos PM)/sin PM.

| code | Cc (pF) | Q at 1 pF | Q at 4 pF | Q at 8 pF |
|---|---|---|---|---|
| 0 | 0.323 | 1.24 | 0.84 | **0.63** |
| 1 | 0.461 | 0.96 | **0.67** | 0.51 |
| 2 | 0.631 | 0.79 | 0.57 | 0.43 |
| 3 | 0.765 | 0.72 | 0.52 | 0.39 |
| 4 | 0.919 | **0.65** | 0.47 | 0.36 |
| 5 | 1.057 | 0.61 | 0.44 | 0.34 |
| 6 | 1.195 | 0.58 | 0.42 | 0.33 |
| 7 | 1.328 | 0.56 | 0.41 | 0.31 |

A code qualifies when its Q lies in 0.515 to 0.686 and its settling moves by less than 5 % when Cc is 5 % higher and when it is 5 % lower. Among the qualifying codes the fastest is picked. The 5 % test keeps codes away from the places where a ring of the step crosses the edge of the ±1 mV band and the settling time jumps.

| sensor | code | Q | settling at tt | settling move for ±5 % of Cc | worst settling over the corners |
|---|---|---|---|---|---|
| 1 pF | 4 | 0.650 | 0.265 us | 4.8 % | 0.351 us at ss_hot, 8 pF being the worst of all |
| 4 pF | 1 | 0.673 | 0.266 us | 3.7 % | |
| 8 pF | 0 | 0.629 | 0.299 us | 2.8 % | |

Over the five corners the pole Q of the three sensors on their codes stays within 0.604 to 0.673, and the phase margin within 67.3 to 71.0° (loopgain bench, signoff run). On the 1 pF code the 8 pF sensor settles about three times slower, so its own code speeds the conversion up by a factor of 0.330 (speedup bench, signoff run).

## Static gain error

The held step over vref for a nominal 1 V step (conversion bench in signoff run):

| corner | 1 pF | 4 pF | 8 pF |
|---|---|---|---|
| tt | 0.9991 V | 0.9989 V | 0.9989 V |
| ss_cold, ss_hot | 0.909 V | 0.909 V | 0.909 V |
| ff_cold, ff_hot | 1.109 to 1.110 V | 1.109 to 1.110 V | 1.109 to 1.110 V |

At tt the gain error is −0.09 to −0.11 %. At the slow and fast corners the error follows Cf, whose cap_cmim value moves by ±10 % with the capacitor corner while the sensor does not. A ratio of Cx to Cf is what you read, so you calibrate the excitation or the result once against a known capacitor.

With `nul` high the step is (vexh − vexl)·(Cx − Cref)/Cf with Cref = 1 pF, so a 1 V step needs Cx of at least 1.5 pF at vexh = 2.0 V. The 4 pF run with vexl set for a 1 V step held 0.9989 V at tt and 0.878 to 1.147 V over the corners (conversion_nul bench in signoff run).

## Trim procedure

1. Measure the sensor's capacitance Cx, including its pads.
2. If Cx is one of the characterised sensors (1, 4 or 8 pF), take its code from the table above. A sensor between those values needs the settling model's code choice, since the bank's steps are coarse enough that the code of the nearest table sensor can leave Q outside 0.5 to 0.707. For example, a 2.6 pF sensor on the 4 pF code gave Q = 0.773 (62.2°) at tt (`signoff sim signoff/tusqo.toml loopgain --corner tt --at csens=2.6p`, commit 47e90f3). The settling model is not part of this release.
3. Set vexl = vexh − 1 pF·1 V/Cx (with `nul` high, vexh − 1 pF·1 V/(Cx − 1 pF)).
4. Tie `t[2:0]` to the code. The code holds over supply, temperature and process.

## Power and timing

| figure | value | run |
|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.421 mW | conversion bench, signoff run |
| falling clock to excitation step | 15.6 ns at tt | clktiming bench, signoff run |
| least break-before-make gap | 10.7 ns at ff_cold | clktiming bench, signoff run |
| third conversion after a 10 us supply ramp against the steady value, 8 pF | within 0.008 mV at every corner | powerup bench, signoff run |

## Layout

![Hard core layout](plots/core_layout.png)

The hard core holds the OTA (upper left) and the compensation bank (right), 131 × 128 um with 16,777 um² of drawn area (`signoff run signoff/core.toml`). The input pair is drawn as ABBA with a dummy finger at each end, and the mirror is drawn symmetric about the pair's axis with dummies. The nine bank units sit in a 3 × 3 array, each bit centred on the array's centre, inside a ring of sixteen dummy units. The reset capacitor is four 28.85 um units below the array. The kit's DRC finds no error, LVS matches the schematic, and the project's own check of the substrate-tie distance and the wide-line spacing finds no violation (`make rules`). The picture was made by `make picture`.
