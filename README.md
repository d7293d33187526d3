# Tusqo

Tusqo is a switched-capacitor charge-amplifier readout for capacitive sensors of 1 to 8 pF, built on IHP SG13G2 with the 3.3 V sg13_hv devices. A two-stage Miller OTA with a 3-bit cap_cmim compensation bank, set by the trim pins `t[2:0]`, keeps the closed-loop pole Q inside 0.5 to 0.707 at each sensor's feedback factor, so that a 1 V output step settles to 0.1 % well within 1.5 us for every sensor. A track-and-hold drives the result onto the 2 pF pin load.

```
                 t[2:0]                     vref
                   |                          |
     +---------- ccbank ====== c1, vo ======= ota  (inp = vref, inn = sens)
     |             |                          |
     |   rst       |                          vo ---- th ---- out (2 pF)
clk -+- clkgen ----+--- rst, exc, ref, trk ---+       |
nul -+             |                          |       |
                 scnet: Cf, Cref, reset switch, sensor and Cref drivers
                   |
                  exc ---- Cx (sensor) ---- sens
ibias (5 uA) -> bias -- vbn, vbc --> ota, th
```

Each 200 kHz clock period is one conversion. While `clk` is high the OTA is reset into unity gain with the bank's reset branch connected. When `clk` falls, the reset opens, the sensor plate `exc` steps from `vexh` to `vexl`, and `vo` rises from `vref` by (vexh − vexl)·Cx/Cf. The track-and-hold follows `vo` while `clk` is low and holds the result on `out` through the next reset.

## Results

The OTA and the bank are drawn as one hard core (`layout/core.tcl`). Every bench simulates the core's extracted layout (capacitance only) inside the readout, with the other blocks on their schematics (junction areas and estimated wire loads). Every figure below comes from the clean-clone `.ci/run` of 2026-12-25 (commit def3e33), at the five corners of the specification, with each sensor on the code that the trim bench picks at tt. The DC gain row of the core alone and the layout rows come from `signoff run signoff/core.toml`, the rest from `signoff run signoff/tusqo.toml`.

| row | limit | worst figure | where | core |
|---|---|---|---|---|
| settling to ±1 mV, 1, 4 and 8 pF | at most 1.5 us | 0.351 us | ss_hot, 8 pF | extracted |
| settling (stretch) | at most 1.0 us | 0.351 us | ss_hot, 8 pF | extracted |
| amplify-phase phase margin | 55 to 80° | 67.3 to 71.0° | every corner | extracted |
| pole Q, each sensor on its code | 0.5 to 0.707 | 0.604 to 0.673 | every corner | extracted |
| DC gain of the core alone | at least 68 dB | 86.5 dB | ss_hot | extracted |
| DC gain of the core in the readout's deck | at least 68 dB | 86.5 dB | ss_hot | extracted |
| code speed-up at 8 pF | at most 0.4 | 0.330 | tt | extracted |
| input offset sigma, 50 samples | at most 4 mV | 1.95 mV | tt | extracted |
| power | at most 0.6 mW | 0.421 mW | tt | extracted |
| output noise at 8 pF (estimate from .noise, stretch) | at most 2 mV | 1.27 mV | ff_hot | extracted |
| held step, tt | 0.97 to 1.03 V | 0.999 V | tt | extracted |
| held step, every corner | 0.85 to 1.15 V | 0.909 to 1.110 V | ss and ff | extracted |
| reset-phase phase margin | at least 45° | 58.9° | ff_hot, 8 pF | extracted |
| buffer phase margin | at least 55° | 67.1° | ff_hot | extracted |
| phase generator gap | at least 10 ns | 10.7 ns | ff_cold | schematic only |
| falling clock to excitation | at most 40 ns | 15.6 ns | tt | schematic only |
| held step with `nul` high, 4 pF, tt | 0.97 to 1.03 V | 0.999 V | tt | extracted |
| held step with `nul` high, 4 pF, every corner | 0.85 to 1.15 V | 0.878 to 1.147 V | ss and ff | extracted |
| third conversion after a supply ramp against the steady value | at most 1 mV | 0.002 mV | ss_hot | extracted |
| trim picks against the code table | 0 changed | 0 | tt | extracted |
| model's picks against the code table | 0 changed | 0 | tt | extracted |
| kit DRC of the core | no error | none | | layout |
| LVS of the core | match | 39 devices and 13 ports match | | layout |
| own check of LU.b and wide-line spacing | no violation | none, tightest space 0.600 um on Metal5 | | layout |
| model's 0.1 % settling against the transistors, 1, 4 and 8 pF on their codes and 8 pF on the 1 pF code | at most 15 % | 2.8 % | ff_cold, 1 pF | extracted |

The held step moves by about 10 % at the slow and fast corners because Cf follows the capacitor corner while the bench sensor does not. The offset is from fixed-seed mismatch on the extracted core's devices. The same benches were run once at the crossings of the corner ranges, with the extracted core, where every row held (`doc/crossings.md`).

The settling and noise model in `tusqo/` takes its parameters from port runs on the extracted core at each corner, picks the code for any sensor from 1 to 8 pF, and predicts settling, Q, phase margin and noise. The code ranges, the pins and the trim procedure are in the datasheet (`doc/datasheet.md`). The sensors between the table values were run on their model codes at the five corners (`make confirm`), with Q 0.532 to 0.686 and settling within 0.378 us, and the record is in `doc/confirm.md`. The plots in `doc/plots/` were made by `make plots` (conversion and loop gain over the corners), `make curves` (the model's settling against Cx) and `make picture` (the layout). The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Getting started

You need ngspice, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (the layout scripts use the `klayout` module of `$PYTHON_EXE`, or of `python3` where that is not set), and `signoff`.

```
make demo    # the conversion at tt for 1, 4 and 8 pF: settling, step and power
make test    # what CI runs: netlists, layout, rule check, pytest, signoff run on both configurations, the pending list
```

To trim a sensor, measure its capacitance and run the model's command on it:

```
make model                   # the model bench at the five corners, which measures the model's parameters
python3 -m tusqo.code 2.6p   # code, vexl, settling, Q, phase margin and noise for a 2.6 pF sensor
```

`make layout` runs `layout/core.tcl` in Magic and writes `build/layout/core.gds`, and `make rules` measures the substrate-tie distance (LU.b) and the wide-line spacing on it. `make codes` runs the trim bench at tt on the extracted core and copies its picks to `benches/codes.inc`, which every bench reads. The trim bench took about 70 s with 8 workers. `make model` took 153 s with 8 cores. `make curves` draws the model's settling against Cx for every code and corner and writes the code ranges at tt to `benches/code_ranges.csv`, and `make confirm` runs both edges of every range and five sensors between the table values on transistors at the five corners. `make crossings` runs the benches at the crossings of the corner ranges, `make plots` and `make picture` redraw the plots, and `make schematics` types out the phase generator's sheet from `xschem/gen/gen_clkgen.py`.

pytest checks the model, its port runs and its commands, the trim rule, the trim search's parsing and deck text, the layout rule script and the measurements inside the bench decks, each on cases with known answers. The deck cases cover the conversion, loop-probe (with the pole Q), DC-gain, offset, noise, power-up, phase-generator and speed-up decks, and each also has a case with a missing or wrong input, which must end in an error or leave its figure unset, so that the row reads as not measured. The model is checked against a second-order step with its closed-form overshoot and settling, Q and phase margin for one pair of poles given in both orders, the two Q definitions on a loop with a right-half-plane zero, the code rule on both sides of each edge, and missing, garbled and truncated parameters. The port decks are run on a fake core and a fake readout of ideal parts with known values, and the recorded parameters of the extracted core at tt are in `tests/cases/ports_tt.json`, with the commands that made them in `tests/cases/ports_README.txt`. The rule script's cases are small GDS files that `tests/cases/make_rule_cases.py` writes at test time, on both sides of each rule's edge.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/tusqo.toml` runs every bench at every corner on the readout with the extracted core and holds each figure to the locked limits of the specification. `signoff run signoff/core.toml` checks the drawn core alone: the kit's DRC, LVS against the schematics of `ota` and `ccbank`, and the DC gain of its extraction at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which `make test` prints. While you design, `signoff sim signoff/tusqo.toml BENCH --corner tt` runs one bench. Four planted faults in `tests/faults/` are applied to a copy of the project in every run, and each must make its check fail: a swapped Cref phase, a reset switch that bypasses the nulling resistor (in the core's schematic and layout alike), a unit of bit 2 of the bank wired to bit 1 (in both views), which moves the model's code for the 1 pF sensor, and an input-pair finger wired with the other side in the layout, which LVS must catch.

The clean-clone `.ci/run` of 2026-12-25 (commit def3e33) took 476 s on 8 cores, `make test` included.

## Blocks

| cell | kind | ports |
|---|---|---|
| ota | xschem, drawn in the core | inp inn c1 vo vbn vbc vdd vss |
| ccbank | xschem, drawn in the core | c1 vo t0 t1 t2 rst rstb vdd vss |
| bias | xschem | ibias vbn vbc vdd vss |
| scnet | xschem | sens vo exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd vss |
| th | xschem | vo out fb trk trkb vbn vbc vdd vss |
| clkgen | xschem (generated) | clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd vss |
| core | SPICE, `spice/core.spice`; layout, `layout/core.tcl` | inp inn c1 vo t0 t1 t2 rst rstb vbn vbc vdd vss |
| readout | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out vo_amp vo_net fb |
| tusqo | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out |

`readout` exposes the loop nodes (`vo_amp` is the OTA and bank output, `vo_net` the network and T/H side, `fb` the buffer's inverting input) so that the loop-gain benches can break each loop. `tusqo` joins them.

## Folders

| folder | content |
|---|---|
| xschem/ | leaf schematics, and in gen/ the script that types out the phase generator's sheet |
| spice/ | core, readout and tusqo |
| layout/ | the core's Magic script, the resistor block step, the rule check and the layout picture script |
| benches/ | ngspice decks, the code table codes.inc, the model's code ranges code_ranges.csv (written by `make curves`), trim_pins.inc (the code's trim pins), conversion_circuit.inc, the clocked bench circuit that the conversion and speed-up decks share, and sens_load.inc, the second readout on which the noise bench and the model measure the loads on sens and vo |
| tusqo/ | the settling and noise model (`model.py`), its port runs (`ports.py`), its command bench (`agreement.py`), the code command (`code.py`), the code ranges and curves (`curves.py`), the confirmation of sensors between the table values (`confirm.py`), the trim search and the plots (Python) |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots |
