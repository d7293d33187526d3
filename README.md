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

Every block is drawn by its own Magic script in `layout/`, signed off alone and simulated from its extracted layout (capacitance only) inside the readout. The figures below come from the sign-off runs with every block extracted, at the five corners of the specification, with each sensor on the code that the trim bench picks at tt (`make signoff` of 2026-12-25 at commit 746bdc7, which took 484 s on 8 cores). The last column says which drawn blocks the row's bench simulates as extracted. The readout rows come from `signoff run signoff/tusqo.toml`, each block's own rows from `signoff run signoff/NAME.toml`.

| row | limit | worst figure | where | extracted |
|---|---|---|---|---|
| settling to ±1 mV, 1, 4 and 8 pF | at most 1.5 us | 0.341 us | ss_hot, 8 pF | every block |
| settling (stretch) | at most 1.0 us | 0.341 us | ss_hot, 8 pF | every block |
| amplify-phase phase margin | 55 to 80° | 67.2 to 70.7° | every corner | every block |
| pole Q, each sensor on its code | 0.5 to 0.707 | 0.609 to 0.676 | every corner | every block |
| DC gain of the core alone | at least 68 dB | 86.5 dB | ss_hot | core (bias on its schematic) |
| DC gain of the core in the readout's deck | at least 68 dB | 86.5 dB | ss_hot | core and bias |
| code speed-up at 8 pF | at most 0.4 | 0.329 | tt | every block |
| input offset sigma, 50 samples | at most 4 mV | 1.39 mV | tt | core and bias |
| zero-input residue at `out`, 4 pF | within ±3 mV | −1.49 mV (−0.62 to −1.49 mV) | ff_cold | every block |
| readout offset, sigma of the residue over 30 samples | at most 4 mV | 1.83 mV | tt | every block |
| power | at most 0.6 mW | 0.471 mW | tt | every block |
| output noise at 8 pF (estimate from .noise, stretch) | at most 2 mV | 1.26 mV | ff_hot | every block |
| held step, tt | 0.97 to 1.03 V | 0.986 V | tt | every block |
| held step, every corner | 0.85 to 1.15 V | 0.898 to 1.093 V | ss and ff | every block |
| reset-phase phase margin | at least 45° | 58.8° | ff_hot, 8 pF | every block |
| buffer phase margin | at least 55° | 63.0° | ff_hot | every block |
| phase generator gap | at least 10 ns | 12.07 ns | ff_cold | clkgen, with the drawn gate loads |
| falling clock to excitation | at most 40 ns | 16.6 ns | tt | clkgen, with the drawn gate loads |
| held step with `nul` high, 4 pF, tt | 0.97 to 1.03 V | 0.982 V | tt | every block |
| held step with `nul` high, 4 pF, every corner | 0.85 to 1.15 V | 0.865 to 1.125 V | ss and ff | every block |
| third conversion after a supply ramp against the steady value | at most 1 mV | 0.002 mV | ff_hot | every block |
| trim picks against the code table | 0 changed | 0 | tt | every block |
| model's picks against the code table | 0 changed | 0 | tt | every block |
| model's 0.1 % settling against the transistors, 1, 4 and 8 pF on their codes and 8 pF on the 1 pF code | at most 15 % | 3.7 % | ss_cold | every block |
| Cref/Cf of scnet alone | 0.99 to 1.01 | 0.998 | ff_cold | scnet |
| pedestal of th alone, vo at 1.4, 1.9 and 2.4 V | within ±2 mV | −0.452 mV | ff_cold | th |
| tail current that vbn sets in a copy of the OTA tail | 18 to 22 uA | 20.07 to 20.37 uA | every corner | bias |
| sink current that vbn and vbc set in a copy of the OTA sink | 27 to 33 uA | 30.13 to 30.21 uA | every corner | bias |

| block | size | drawn area | kit DRC | LVS | own check of LU.b and wide-line spacing |
|---|---|---|---|---|---|
| core | 131 × 128 um | 16,777 um² | no error | 39 devices and 13 ports match | no violation |
| scnet | 81.9 × 71.6 um | 5,864 um² | no error | 48 devices and 13 ports match | no violation |
| th | 63.5 × 28.6 um | 1,816 um² | no error | 38 devices and 9 ports match | no violation |
| bias | 51.3 × 47.6 um | 2,442 um² | no error | 19 devices and 5 ports match | no violation |
| clkgen | 57.6 × 26.4 um | 1,523 um² | no error | 98 devices and 12 ports match | no violation |

The rows of the readout that moved between the schematics and the extraction are given for both views in the datasheet (`doc/datasheet.md`). The held step reads about 1.4 % low at tt because the extraction adds 11 fF from sens to vo beside the Cf units and the hold node couples to vo through the open switch. It moves by about 10 % at the slow and fast corners because Cf follows the capacitor corner while the bench sensor does not. The offsets are from fixed-seed mismatch on the extracted devices. The same benches were run once at the crossings of the corner ranges with every block extracted (`doc/crossings.md`).

The settling and noise model in `tusqo/` takes its parameters from port runs on the extracted readout at each corner, picks the code for any sensor from 1 to 8 pF and the pads measured on its plates, and predicts settling, Q, phase margin and noise. The code ranges, the pins and the trim procedure are in the datasheet. The sensors between the table values, and the edges of the code ranges for no pad, were run on their model codes at the five corners (`make confirm`), and the record is in `doc/confirm.md`. The plots in `doc/plots/` were made by `make plots` (conversion and loop gain over the corners), `make curves` (the model's settling against Cx) and `make picture` (the layouts). The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Getting started

You need ngspice, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make and a python3 that can make a virtual environment (on Debian, the python3-venv package). The Makefile builds its own environment in `build/venv` from `requirements.txt` on first use, puts it first on the PATH of every step, and runs every Python step, layout script and command bench from it, so nothing is installed outside the project.

```
make demo    # the conversion at tt for 1, 4 and 8 pF: settling, step and power
make test    # what CI runs: netlists, layouts, rule check, pytest, signoff run on every configuration, the pending list
```

To trim a sensor, measure its capacitance and the capacitance of each plate to ground, and run the model's command on them:

```
make model                              # the model bench at the five corners, which measures the model's parameters
python3 -m tusqo.code 2.6p --pad 0.2p   # code, vexl, settling, Q, phase margin and noise for 2.6 pF with 0.2 pF pads
```

Run it as `build/venv/bin/python3` where your own python3 lacks the packages. `make layout` runs every script in `layout/` in Magic and writes `build/layout/NAME.gds`, and `make rules` measures the substrate-tie distance (LU.b) and the wide-line spacing on every one of them. `make codes` runs the trim bench at tt with every block extracted and copies its picks to `benches/codes.inc`, which every bench reads. `make curves` draws the model's settling against Cx for every code and corner and writes the code ranges at tt for 0.5 pF pads to `benches/code_ranges.csv` and for no pad to `benches/code_ranges_no_pad.csv`. `make confirm` runs the sensors between the table values, both edges of every range and both edges of every no-pad range on transistors at the five corners. `make crossings` runs the benches at the crossings of the corner ranges, `make plots` and `make picture` redraw the plots, and `make schematics` types out the phase generator's sheet from `xschem/gen/gen_clkgen.py`. On 8 cores at commit 746bdc7, `make model` took 140 s, `make curves` 725 s, `make confirm` 659 s, `make crossings` 110 s and `make plots` 70 s.

pytest checks the model, its port runs and its commands, the trim rule, the trim search's parsing and deck text, the layout rule script and the measurements inside the bench decks, each on cases with known answers. The deck cases cover the conversion, loop-probe (with the pole Q), DC-gain, offset, noise, power-up, phase-generator, speed-up, residue, pedestal, Cref/Cf and bias-current decks, and each also has a case with a missing or wrong input, which must end in an error or leave its figure unset, so that the row reads as not measured. The model is checked against a second-order step with its closed-form overshoot and settling, Q and phase margin for one pair of poles given in both orders, the two Q definitions on a loop with a right-half-plane zero, the code rule on both sides of each edge, the code's change with the pad (1.32 pF takes code 3 with 0.5 pF pads and code 4 with none), and missing, garbled, negative and truncated inputs. The port decks are run on a fake core and a fake readout of ideal parts with known values, and the recorded parameters of the extracted core at tt are in `tests/cases/ports_tt.json`, with the commands that made them in `tests/cases/ports_README.txt`. The rule script's cases are small GDS files that `tests/cases/make_rule_cases.py` writes at test time, on both sides of each rule's edge.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/tusqo.toml` runs every bench at every corner on the readout with every block extracted and holds each figure to the locked limits of the specification. `signoff run signoff/NAME.toml` checks one drawn block alone (core, scnet, th, bias, clkgen): the kit's DRC, LVS against its schematic and one row of its own at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which `make test` prints. While you design, `signoff sim signoff/tusqo.toml BENCH --corner tt` runs one bench. Four planted faults in `tests/faults/` are applied to a copy of the project in every run, and each must make its check fail: a swapped Cref phase (in scnet's schematic and layout alike), a reset switch that bypasses the nulling resistor (in the core's schematic and layout alike), a unit of bit 2 of the bank wired to bit 1 (in both views), which moves the model's code for the 1 pF sensor, and an input-pair finger wired with the other side in the layout, which LVS must catch.

The clean-clone `.ci/run` of 2026-12-25 (commit 32ff521), with PATH=/usr/local/bin:/usr/bin:/bin, the stock /usr/bin/python3 and an empty HOME, took 587 s on 8 cores, `make test` included, and every configuration ended in SIGNOFF PASS.

## Blocks

| cell | kind | ports |
|---|---|---|
| ota | xschem, drawn in the core | inp inn c1 vo vbn vbc vdd vss |
| ccbank | xschem, drawn in the core | c1 vo t0 t1 t2 rst rstb vdd vss |
| bias | xschem; layout, `layout/bias.tcl` | ibias vbn vbc vdd vss |
| scnet | xschem; layout, `layout/scnet.tcl` | sens vo exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd vss |
| th | xschem; layout, `layout/th.tcl` | vo out fb trk trkb vbn vbc vdd vss |
| clkgen | xschem (generated); layout, `layout/clkgen.tcl` | clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd vss |
| core | SPICE, `spice/core.spice`; layout, `layout/core.tcl` | inp inn c1 vo t0 t1 t2 rst rstb vbn vbc vdd vss |
| readout | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out vo_amp vo_net fb |
| tusqo | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out |

`readout` exposes the loop nodes (`vo_amp` is the OTA and bank output, `vo_net` the network and T/H side, `fb` the buffer's inverting input) so that the loop-gain benches can break each loop. `tusqo` joins them. The five blocks are drawn and signed off one by one; the assembled macro, with its floorplan and top-level wiring, is not drawn yet (`signoff/pending`).

## Folders

| folder | content |
|---|---|
| xschem/ | leaf schematics, and in gen/ the script that types out the phase generator's sheet |
| spice/ | core, readout and tusqo |
| layout/ | one Magic script a drawn block, the resistor block step, the rule check and the layout picture script |
| benches/ | ngspice decks, the code table codes.inc, the model's code ranges code_ranges.csv and code_ranges_no_pad.csv (written by `make curves`), trim_pins.inc (the code's trim pins), conversion_circuit.inc, the clocked bench circuit that the conversion and speed-up decks share, and sens_load.inc, the second readout on which the noise bench and the model measure the loads on sens and vo |
| tusqo/ | the settling and noise model (`model.py`), its port runs (`ports.py`), its command bench (`agreement.py`), the code command (`code.py`), the code ranges and curves (`curves.py`), the confirmation of sensors between the table values (`confirm.py`), the trim search and the plots (Python) |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots |
