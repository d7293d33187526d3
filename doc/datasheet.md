# Tusqo datasheet

Tusqo reads an off-chip capacitive sensor of 1 to 8 pF once every clock period and holds the result on `out`. You connect the sensor between `exc` and `sens`, feed the reference pins and a 5 uA bias current, and set the compensation code on `t[2:0]` for your sensor. The output step is (vexh − vexl)·Cx/Cf above `vref`, with Cf = 1 pF, so you choose vexl = vexh − 1 pF·1 V/Cx for a 1 V step.

All figures here are from the schematics (junction areas and estimated wire loads, nothing extracted) and name the run that made them. `signoff run` means `signoff run signoff/tusqo.toml`, here in the clean-clone `.ci/run` of 2026-12-25 (commit a9e2c82), whose figures match those given. `trim search` means `make codes` at tt (3.3 V, 27 °C).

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

The trim search ran the readout for every code at 1, 4 and 8 pF at tt and chose the code in `benches/codes.inc`. Each sensor keeps its code at every corner. Cc is the bank capacitance between the OTA's first-stage output and vo. Q is the closed-loop pole Q from the amplify-phase phase margin. The table is from the `make codes` run of 2026-12-25.

| code | Cc (pF) | Q at 1 pF | Q at 4 pF | Q at 8 pF |
|---|---|---|---|---|
| 0 | 0.240 | 1.35 | 0.89 | **0.66** |
| 1 | 0.361 | 1.02 | **0.70** | 0.53 |
| 2 | 0.481 | 0.86 | 0.61 | 0.46 |
| 3 | 0.601 | 0.77 | 0.55 | 0.41 |
| 4 | 0.721 | **0.70** | 0.50 | 0.38 |
| 5 | 0.842 | 0.65 | 0.47 | 0.36 |
| 6 | 0.962 | 0.62 | 0.45 | 0.34 |
| 7 | 1.082 | 0.59 | 0.43 | 0.33 |

| sensor | code | settling at tt (trim search) | worst settling over corners (signoff run) |
|---|---|---|---|
| 1 pF | 4 | 0.227 us | 0.289 us at ss_hot, 8 pF being the worst of all |
| 4 pF | 1 | 0.219 us | |
| 8 pF | 0 | 0.240 us | |

Codes that put Q nearer 0.55 were passed over because their settling moves by 6 to 21 % for ±5 % of Cc, where a ring crosses the edge of the ±1 mV band. The 8 pF sensor on the 1 pF code settles in 0.709 us, so the code speeds the 8 pF conversion up by a factor of 0.338 (speedup bench in signoff run).

## Static gain error

The held step over vref for a nominal 1 V step (conversion bench in signoff run):

| corner | 1 pF | 4 pF | 8 pF |
|---|---|---|---|
| tt | 0.9992 V | 0.9990 V | 0.9990 V |
| ss_cold, ss_hot | 0.909 V | 0.909 V | 0.909 V |
| ff_cold, ff_hot | 1.109 to 1.110 V | 1.109 to 1.110 V | 1.109 to 1.110 V |

At tt the gain error is −0.08 to −0.10 %. At the slow and fast corners the error follows Cf, whose cap_cmim value moves by ±10 % with the capacitor corner while the sensor does not. A ratio of Cx to Cf is what you read, so you calibrate the excitation or the result once against a known capacitor.

With `nul` high the step is (vexh − vexl)·(Cx − Cref)/Cf with Cref = 1 pF, so a 1 V step needs Cx of at least 1.5 pF at vexh = 2.0 V. The 4 pF run with vexl set for a 1 V step held 0.9989 V at tt and 0.878 to 1.147 V over the corners (conversion_nul bench in signoff run).

## Trim procedure

1. Measure the sensor's capacitance Cx, including its pads.
2. Take the code of the table sensor nearest Cx: 1 pF, 4 pF or 8 pF.
3. Set vexl = vexh − 1 pF·1 V/Cx (with `nul` high, vexh − 1 pF·1 V/(Cx − 1 pF)).
4. Tie `t[2:0]` to the code. The code holds over supply, temperature and process.

The codes were characterised at 1, 4 and 8 pF only. A code choice for a sensor between those values is the job of the settling model, which is not built yet.

## Power and timing

| figure | value | run |
|---|---|---|
| power at 3.3 V, 27 °C, with the 5 uA feed | 0.421 mW | conversion bench, signoff run |
| falling clock to excitation step | 15.6 ns at tt | clktiming bench, signoff run |
| least break-before-make gap | 10.7 ns at ff_cold | clktiming bench, signoff run |
| third conversion after a 10 us supply ramp against the steady value, 8 pF | within 0.002 mV at every corner | powerup bench, signoff run |
