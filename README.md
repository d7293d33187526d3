# Tusqo

Tusqo is a switched-capacitor charge-amplifier readout for capacitive sensors of 1 to 8 pF, delivered as one drawn hard macro on IHP SG13G2 with the 3.3 V sg13_hv devices. The macro is 228.9 × 156.5 um (0.0358 mm²), with vss and vdd rings round its outline, every pin on its boundary and a LEF abstract to place it by. A two-stage Miller OTA with a 3-bit cap_cmim compensation bank, set by the trim pins `t[2:0]`, keeps the closed-loop pole Q inside 0.5 to 0.707 at each sensor's feedback factor, so that a 1 V output step settles to 0.1 % well within 1.5 us for every sensor. A track-and-hold drives the result onto the 2 pF pin load. With the pin `lp` high every tail and sink runs at a third of its current, which takes the power from 0.47 to 0.18 mW and the worst settling from 0.37 to 0.65 us.

![Tusqo macro](doc/plots/tusqo_layout.png)

The network (scnet, upper left) sits beside the hard core (OTA and bank, right), with `sens` running up the channel between them over a grounded shield to the core's input and the top pin. The track-and-hold (th) fills the core's empty lower-left corner, and the phase generator (clkgen, lower left) and the bias cell sit under the network, so that every phase net stays below the sens route.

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
lp ------------> bias (a third of the current), ccbank and th (longer nulling resistors)
```

Each 200 kHz clock period is one conversion. While `clk` is high the OTA is reset into unity gain with the bank's reset branch connected. When `clk` falls, the reset opens, the sensor plate `exc` steps from `vexh` to `vexl`, and `vo` rises from `vref` by (vexh − vexl)·Cx/Cf. The track-and-hold follows `vo` while `clk` is low and holds the result on `out` through the next reset.

## Results

Every figure comes from a sign-off run at the five corners of the specification, with each sensor on the code that the trim bench picks at tt. The view column says what the bench simulates: the macro is the full extraction (capacitance only) of the drawn macro with its top-level wiring, the blocks are the five blocks' own extractions together without the wiring between them, and a block alone is that block's extraction in its own bench. The run column names the run:

| run | command |
|---|---|
| sign-off run | `make signoff` of 2026-12-26, commit 49e4b85, which took 675 s on 8 cores (`signoff run` of every configuration in `signoff/`) |
| CI run | the clean-clone `.ci/run` of commit f140218 named under Sign-off, which ran `signoff run` on every configuration and gave every figure below to the digits shown, the model's rows included; its clocked benches give the bias pin the pad's leakage, which moved single settling points by up to 0.8 % (where a ring crosses the ±1 mV band) and no worst figure of the table |

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| settling to ±1 mV, 1, 4 and 8 pF | at most 1.5 us | 0.366 us | ss_hot, 8 pF | macro |
| settling (stretch) | at most 1.0 us | 0.366 us | ss_hot, 8 pF | macro |
| settling with `lp` high | at most 1.5 us | 0.645 us | ss_hot, 8 pF | macro |
| amplify-phase phase margin | 55 to 80° | 67.6 to 71.3° | every corner | macro |
| pole Q, each sensor on its code | 0.5 to 0.707 | 0.598 to 0.668 | every corner | macro |
| reset-phase phase margin | at least 45° | 58.9° | ff_hot, 8 pF | macro |
| buffer phase margin with 2 pF on `out` | at least 55° | 62.8° | ff_hot | macro |
| zero-input residue at `out`, 4 pF | within ±3 mV | −0.70 mV (−0.28 to −0.70 mV) | tt | macro, and the macro with its straps |
| phase generator gap, on the macro's phase nets | at least 10 ns | 12.00 ns | ff_cold | macro |
| macro area | at most 0.05 mm² | 0.0358 mm² | | macro |
| amplify-phase phase margin with `lp` high | 55 to 80° | 67.4 to 70.9° | every corner | blocks |
| pole Q with `lp` high | 0.5 to 0.707 | 0.605 to 0.671 | every corner | blocks |
| reset-phase phase margin with `lp` high | at least 45° | 59.1° | ff_hot, 8 pF | blocks |
| buffer phase margin with 2 pF on `out` and `lp` high | at least 55° | 65.7° | ff_hot | blocks |
| held step with `lp` high, tt | 0.97 to 1.03 V | 0.987 V | tt | blocks |
| power with `lp` high | at most 0.2 mW | 0.179 mW | tt | blocks |
| DC gain of the core alone | at least 68 dB | 86.6 dB | ss_hot | core alone (bias on its schematic) |
| DC gain of the core in the readout's deck | at least 68 dB | 86.6 dB | ss_hot | core and bias |
| code speed-up at 8 pF | at most 0.4 | 0.342 | tt | blocks |
| input offset sigma, 50 samples | at most 4 mV | 1.42 mV | tt | core and bias |
| readout offset, sigma of the residue over 30 samples | at most 4 mV | 2.38 mV | tt | blocks |
| power | at most 0.6 mW | 0.469 mW | tt | blocks |
| output noise at 8 pF (estimate from .noise, stretch) | at most 2 mV | 1.25 mV | ff_hot | blocks |
| held step, tt | 0.97 to 1.03 V | 0.987 V | tt | blocks |
| held step, every corner | 0.85 to 1.15 V | 0.899 to 1.094 V | ss and ff | blocks |
| phase generator gap, on bench loads | at least 10 ns | 12.07 ns | ff_cold | clkgen alone, with the drawn gate loads |
| falling clock to excitation | at most 40 ns | 16.6 ns | tt | clkgen alone, with the drawn gate loads |
| held step with `nul` high, 4 pF, tt | 0.97 to 1.03 V | 0.984 V | tt | blocks |
| held step with `nul` high, 4 pF, every corner | 0.85 to 1.15 V | 0.866 to 1.127 V | ss and ff | blocks |
| third conversion after a supply ramp against the steady value | at most 1 mV | 0.003 mV | ff_hot | blocks |
| trim picks against the code table | 0 changed | 0 | tt | blocks |
| model's picks against the code table | 0 changed | 0 | tt | blocks |
| model's 0.1 % settling against the transistors, 1, 4 and 8 pF on their codes and 8 pF on the 1 pF code | at most 15 % | 1.17 % | ss_cold, 8 pF | blocks |
| model's 0.1 % settling against the transistors at code-range edges: 2.113 pF on code 3, 3.219 and 3.3 pF on code 2 | at most 15 % | 19.3 %, not met: the model's agreement fails at the range edges | ss_hot, 3.3 pF | blocks |
| Cref/Cf of scnet alone | 0.99 to 1.01 | 0.998 | ff_cold | scnet alone |
| pedestal of th alone, vo at 1.4, 1.9 and 2.4 V | within ±2 mV | −0.194 mV | ff_cold | th alone |
| held output's move per volt of vo in hold, th alone | within ±0.5 mV/V | 0.311 mV/V | ff_cold | th alone |
| tail current that vbn sets in a copy of the OTA tail | 18 to 22 uA | 19.92 to 20.10 uA | every corner | bias alone |
| sink current that vbn and vbc set in a copy of the OTA sink | 27 to 33 uA | 30.13 to 30.19 uA | every corner | bias alone |
| tail current with `lp` high | 6.0 to 7.33 uA | 6.78 to 6.85 uA | every corner | bias alone |
| sink current with `lp` high | 9 to 11 uA | 10.15 to 10.22 uA | every corner | bias alone |

The same full-power rows of `signoff/tusqo.toml` on the blocks view gave 0.365 us, 67.6 to 71.3°, Q 0.598 to 0.668, 58.9°, 62.8° and a residue of −0.67 to −0.99 mV, and the datasheet gives the schematic, blocks and macro views side by side and a column for each power mode. With 10 mV of ripple on vdd the held results move by up to 56 mV at 1 MHz (99 mV with `lp` high), which the datasheet gives as the readout's supply rejection (`make ripple`).

| block | size | drawn area | kit DRC | LVS | own check of LU.b and wide-line spacing |
|---|---|---|---|---|---|
| core | 131 × 128 um | 16,777 um² | no error | 44 devices and 14 ports match | no violation |
| scnet | 81.9 × 71.6 um | 5,864 um² | no error | 48 devices and 13 ports match | no violation |
| th | 63.5 × 28.6 um | 1,816 um² | no error | 39 devices and 10 ports match | no violation |
| bias | 51.3 × 47.6 um | 2,442 um² | no error | 25 devices and 6 ports match | no violation |
| clkgen | 57.6 × 26.4 um | 1,523 um² | no error | 98 devices and 12 ports match | no violation |
| macro (readout and tusqo) | 228.9 × 156.5 um | 35,820 um² | no error | 254 devices match, with 18 ports (readout) and 15 ports (tusqo) | no violation |

The held step reads about 1.3 % low at tt, mostly because the extraction adds 11 fF from sens to vo beside the Cf units. It moves by about 10 % at the slow and fast corners because Cf follows the capacitor corner while the bench sensor does not. The offsets are from fixed-seed mismatch on the extracted devices. The same benches were run once at the crossings of the corner ranges with every block extracted, before the low-power mode (`doc/crossings.md`).

The settling and noise model in `tusqo/` takes its parameters from port runs (plain decks in `benches/`) on the extracted blocks at each corner, picks the code for any sensor from 1 to 8 pF and the pads measured on its plates, in either power mode, and predicts settling, Q, phase margin and noise. The code ranges, the pins and the trim procedure are in the datasheet. The sensors between the table values, and both edges of every code range with and without pads, were run on their model codes at the five corners at full power (`make confirm`, confirmation run named in the datasheet: 43 sensors, Q 0.537 to 0.704, settling at most 0.365 us, no miss), and the record is in `doc/confirm.md`. The model agrees with the transistors within 1.2 % on the table sensors and within 7.1 % in 211 of the 215 confirmation runs, but not at every range edge: where a ring of the step peaks at the edge of the ±1 mV band it misses the specification's 15 % by up to 19.3 %, after three recorded attempts (design notes, The model at the range edges). Both rows stay open in `signoff/pending`. The plots in `doc/plots/` were made by `make plots` (conversion and loop gain over the corners), `make curves` (the model's settling against Cx) and `make picture` (the layouts). The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Getting started

You need ngspice, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make and a python3 that can make a virtual environment (on Debian, the python3-venv package). The Makefile builds its own environment in `build/venv` from `requirements.txt` on first use, puts it first on the PATH of every step, and runs every Python step, layout script and command bench from it, so nothing is installed outside the project.

```
make demo    # the conversion at tt for 1, 4 and 8 pF: settling, step and power
make test    # what CI runs: netlists, layouts, rule check, pytest, signoff run on every configuration, the pending list
```

To trim a sensor, measure its capacitance and the capacitance of each plate to ground, and run the model's command on them:

```
make model                                   # the model bench at the five corners, which measures the model's parameters
python3 -m tusqo.code 2.6p --pad 0.2p        # code, vexl, settling, Q, phase margin and noise for 2.6 pF with 0.2 pF pads
make model-lp                                # the same with lp high
python3 -m tusqo.code 2.6p --pad 0.2p --lp   # the code and predictions for the low-power mode
```

Run it as `build/venv/bin/python3` where your own python3 lacks the packages. `make layout` runs every block's script in `layout/` in Magic and writes `build/layout/NAME.gds`, then `layout/readout.tcl` places the five blocks, wires them and writes the macro: `build/layout/readout.gds` with the loop nodes apart, `build/layout/tusqo.gds` with them joined and the abstract `build/layout/tusqo.lef`. `make rules` measures the substrate-tie distance (LU.b) and the wide-line spacing on every block and on the macro. `make codes` runs the trim bench at tt with every block extracted and copies its picks to `benches/codes.inc`, which every bench reads, and `make codes-lp` runs it with `lp` high and copies its picks to `benches/codes_lp.inc`, which every bench reads with `lp` high. `make ripple` runs three conversions of the 8 pF sensor with 10 mV of ripple on vdd at 0.1, 1 and 10 MHz, in both power modes, at tt and ff_hot. `make curves` draws the model's settling against Cx for every code and corner and writes the code ranges at tt for 0.5 pF pads to `benches/code_ranges.csv` and for no pad to `benches/code_ranges_no_pad.csv`. `make confirm` runs the sensors between the table values, both edges of every range and both edges of every no-pad range on transistors at the five corners, measures the model's parameters in the same runs and sets the model's settling beside the transistors' (on the code ranges of commit 53e8186, 1,060 s for the runs on 8 cores and 821 s for the record), and `make confirm-macro` runs the same sensors on the macro's full extraction at tt, ss_hot and ff_cold (`doc/confirm_macro.md`, 902 s on 3 cores at commit 8d7fd34, on the code ranges of that commit, which an earlier model drew). `make crossings` runs the benches at the crossings of the corner ranges, `make plots` and `make picture` redraw the plots, and `make schematics` types out the phase generator's sheet from `xschem/gen/gen_clkgen.py`. On 8 cores, `make codes-lp` took 89 s (commit 49e4b85) and `make ripple` 135 s (commit 6b08cac), at commit 746bdc7 `make crossings` took 110 s and `make plots` 70 s, and at commit 53e8186, with other runs beside them, `make model` took 287 s, `make model-lp` 331 s and `make curves` 23 to 30 minutes. The model's command takes about half a minute for one sensor, most of it in the transients of the eight codes.

pytest checks the model, its port runs and its commands, the trim rule, the trim search's parsing and deck text, the layout rule script and the measurements inside the bench decks, each on cases with known answers. The deck cases cover the conversion, loop-probe (with the pole Q), DC-gain, offset, noise, power-up, phase-generator, speed-up, residue, pedestal, feedthrough, supply-ripple, Cref/Cf and bias-current decks, and each also has a case with a missing or wrong input, which must end in an error or leave its figure unset, so that the row reads as not measured. The model is checked against a second-order step with its closed-form overshoot and settling, Q and phase margin for one pair of poles given in both orders, the two Q definitions on a loop with a right-half-plane zero, the code rule on both sides of each edge, the code's change with the pad (1.32 pF takes code 3 with 0.5 pF pads and code 4 with none), the buffer's slew at unequal rates given both ways round, the hold node's R·C at the level the table gives, the swept pair and stage curves, and missing, garbled, negative and truncated inputs. The model's port decks (`benches/port_core.sp`, `port_hold.sp`, `port_noise.sp` and `port_readout.sp`) are run on a fake core, a fake track-and-hold and a fake readout of ideal parts with known values, and the recorded parameters of the extracted core at tt are in `tests/cases/ports_tt.json`, with the commands that made them in `tests/cases/ports_README.txt`. The rule script's cases are small GDS files that `tests/cases/make_rule_cases.py` writes at test time, on both sides of each rule's edge.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/tusqo.toml` runs every bench at every corner on the readout with every block extracted, in both power modes, and holds each figure to the locked limits of the specification and to the project's own rows for `lp` high. `signoff run signoff/NAME.toml` checks one drawn block alone (core, scnet, th, bias, clkgen): the kit's DRC, LVS against its schematic and the block's own rows at every corner. `signoff run signoff/readout.toml` checks the drawn macro with its loop nodes apart: DRC, LVS and the readout's settling (in both power modes), residue, loop and phase-gap rows on its full extraction at every corner. `signoff run signoff/macro.toml` checks the macro as placed, with the two straps that join the loop nodes: DRC, LVS, its LEF against the layout, its area and the residue. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which `make test` prints. `signoff run signoff/tusqo.toml` ends in SIGNOFF OPEN: its row model_agreement_edges, the model's settling against the transistors at three code-range edges, misses the 15 % (19.3 % at ss_hot) and stands in `signoff/pending` as out of reach after three recorded attempts (`doc/attempts/`). Every other configuration ends in SIGNOFF PASS. While you design, `signoff sim signoff/tusqo.toml BENCH --corner tt` runs one bench, and `--at lp=1` runs it in the low-power mode.

You can type the sign-off in any shell once the environment, the netlists and the layouts exist. The trim and model benches are commands, and they run through `benches/run-python` on `build/venv`, whatever python3 your PATH finds. Without that environment they stop with an error that names `make venv`.

```
make venv netlist layout          # once, and after every change to a schematic or a layout script
signoff run signoff/tusqo.toml    # in any shell, from the project's folder
```

In a shell with PATH=/usr/local/bin:/usr/bin:/bin, an empty HOME and the stock python3, which lacks the control package, `signoff run signoff/tusqo.toml` ended in SIGNOFF PASS at commit 70e58dd, before the model's edge row was added, after 478 s on 8 cores.

Six planted faults in `tests/faults/` are applied to a copy of the project in every run, and each must make its check fail: a swapped Cref phase (in scnet's schematic and layout alike), a reset switch that bypasses the nulling resistor (in the core's schematic and layout alike), a unit of bit 2 of the bank wired to bit 1 (in both views), which moves the model's code for the 1 pF sensor, an input-pair finger wired with the other side in the layout, which LVS must catch, the grounded shield under `sens` in the macro tied to the `rst` line beside it, which throws 13.5 to 20.1 mV onto the residue, and the switch across the buffer's second nulling section driven by the wrong polarity of `lp` (in th's schematic and layout alike), which drops the buffer's margin with `lp` high to 49.8° at ff_hot.

The clean-clone `.ci/run` of 2026-12-26 (commit f140218), with PATH=/usr/local/bin:/usr/bin:/bin, the stock /usr/bin/python3 and HOME empty, took 1,542 s on 8 cores, `make test` included. pytest passed its 440 cases. Seven configurations (bias, clkgen, core, macro, readout, scnet and th) ended in SIGNOFF PASS, and tusqo ended in SIGNOFF OPEN with model_agreement_edges at 19.296 % as its one open row, listed in `signoff/pending`. All six planted faults were caught.

## Blocks

| cell | kind | ports |
|---|---|---|
| ota | xschem, drawn in the core | inp inn c1 vo vbn vbc vdd vss |
| ccbank | xschem, drawn in the core | c1 vo t0 t1 t2 rst rstb lp vdd vss |
| bias | xschem; layout, `layout/bias.tcl` | ibias vbn vbc lp vdd vss |
| scnet | xschem; layout, `layout/scnet.tcl` | sens vo exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd vss |
| th | xschem; layout, `layout/th.tcl` | vo out fb trk trkb lp vbn vbc vdd vss |
| clkgen | xschem (generated); layout, `layout/clkgen.tcl` | clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd vss |
| core | SPICE, `spice/core.spice`; layout, `layout/core.tcl` | inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd vss |
| readout | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo_amp vo_net fb |
| tusqo | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out |

`readout` exposes the loop nodes (`vo_amp` is the OTA and bank output, `vo_net` the network and T/H side, `fb` the buffer's inverting input) so that the loop-gain benches can break each loop. `tusqo` joins them. The five blocks are drawn and signed off one by one, and `layout/readout.tcl` assembles them into the macro, whose `readout` cell keeps the loop nodes as labelled stubs facing each other and whose `tusqo` cell adds the two straps.

## Folders

| folder | content |
|---|---|
| xschem/ | leaf schematics, and in gen/ the script that types out the phase generator's sheet |
| spice/ | core, readout and tusqo |
| layout/ | one Magic script a drawn block, the macro's assembly script readout.tcl, the painting helpers, the resistor block step, the rule check and the layout picture script |
| benches/ | ngspice decks, the code tables codes.inc and codes_lp.inc (written by `make codes` and `make codes-lp`), the model's code ranges code_ranges.csv and code_ranges_no_pad.csv (written by `make curves`), trim_pins.inc (the code's trim pins), conversion_circuit.inc, the clocked bench circuit that the conversion and speed-up decks share, sens_load.inc, the second readout on which the noise bench and the model measure the loads on sens and vo, the model's port decks port_*.sp, phase_gaps.inc, the gap measurement that the clktiming and conversion decks source, and run-python, which runs the command benches on build/venv |
| tusqo/ | the settling and noise model (`model.py`), its port runs (`ports.py`), its command bench (`agreement.py`), the code command (`code.py`), the code ranges and curves (`curves.py`), the confirmation of sensors between the table values (`confirm.py`), the trim search and the plots (Python) |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots |
