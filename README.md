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

Every figure below comes from `signoff run signoff/tusqo.toml` in the clean-clone `.ci/run` of 2026-12-25 (commit a9e2c82), on the schematics (with junction areas and estimated wire loads), at the five corners of the specification, with each sensor on the code that the trim search chose at tt. Nothing is drawn yet, so no figure is from an extracted layout.

| row | limit | worst figure | where |
|---|---|---|---|
| settling to ±1 mV, 1, 4 and 8 pF | at most 1.5 us | 0.289 us | ss_hot, 8 pF |
| settling (stretch) | at most 1.0 us | 0.289 us | ss_hot, 8 pF |
| amplify-phase phase margin | 55 to 80° | 65.7 to 69.9° | every corner |
| DC gain of the core | at least 68 dB | 86.5 dB | ss_hot |
| code speed-up at 8 pF | at most 0.4 | 0.338 | tt |
| input offset sigma, 50 samples | at most 4 mV | 1.74 mV | tt |
| power | at most 0.6 mW | 0.421 mW | tt |
| output noise at 8 pF (estimate from .noise, stretch) | at most 2 mV | 1.31 mV | ff_hot |
| held step, tt | 0.97 to 1.03 V | 0.999 V | tt |
| held step, every corner | 0.85 to 1.15 V | 0.909 to 1.110 V | ss and ff |
| reset-phase phase margin | at least 45° | 59.6° | ff_hot, 8 pF |
| buffer phase margin | at least 55° | 67.1° | ff_hot |
| phase generator gap | at least 10 ns | 10.7 ns | ff_cold |
| falling clock to excitation | at most 40 ns | 15.6 ns | tt |
| held step with `nul` high, 4 pF, tt | 0.97 to 1.03 V | 0.999 V | tt |
| held step with `nul` high, 4 pF, every corner | 0.85 to 1.15 V | 0.878 to 1.147 V | ss and ff |
| model against transistors | at most 15 % | not built | |

The held step moves by about 10 % at the slow and fast corners because Cf follows the capacitor corner while the bench sensor does not. The power-up bench also holds the third conversion after a 10 us supply ramp within 1 mV of the steady value at every corner (0.002 mV at worst, ff_cold). The same benches were run once at the crossings of the corner ranges, where every row held (`doc/crossings.md`).

The code table, the pins and the trim procedure are in the datasheet (`doc/datasheet.md`). The plots in `doc/plots/` were made by `make plots` at tt. The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Getting started

You need ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`.

```
make demo    # the conversion at tt for 1, 4 and 8 pF: settling, step and power
make test    # what CI runs: netlists, pytest, signoff run on every configuration, the pending list
```

`make codes` reruns the trim search at tt and rewrites `benches/codes.inc`, which every bench reads. Its run of 2026-12-25 took 153 s with 8 workers and chose the same codes. `make crossings` runs the benches at the crossings of the corner ranges, `make plots` redraws the plots, and `make schematics` types out the generated sheets of `bias`, `clkgen` and `th` from their scripts in `xschem/gen/`.

pytest checks the trim search and the measurements inside the bench decks, each on synthetic signals with known answers. That covers the conversion, loop-probe, DC-gain, offset, noise, power-up, phase-generator and speed-up decks; each also has a case with a missing or wrong input, which must end in an error or leave its figure unset, so that the row reads as not measured.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/tusqo.toml` runs every bench at every corner and holds each figure to the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which `make test` prints. While you design, `signoff sim signoff/tusqo.toml BENCH --corner tt` runs one bench. Two planted faults in `tests/faults/` (a swapped Cref phase and a reset switch that bypasses the nulling resistor) are applied to a copy of the project in every run, and each must make its row fail.

The clean-clone `.ci/run` of 2026-12-25 (commit a9e2c82) took 149 s on 8 cores, `make test` included.

## Blocks

| cell | kind | ports |
|---|---|---|
| ota | xschem | inp inn c1 vo vbn vbc vdd vss |
| ccbank | xschem | c1 vo t0 t1 t2 rst rstb vdd vss |
| bias | xschem (generated) | ibias vbn vbc vdd vss |
| scnet | xschem | sens vo exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd vss |
| th | xschem (generated) | vo out fb trk trkb vbn vbc vdd vss |
| clkgen | xschem (generated) | clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd vss |
| core | SPICE, `spice/core.spice` | inp inn c1 vo t0 t1 t2 rst rstb vbn vbc vdd vss |
| readout | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out vo_amp vo_net fb |
| tusqo | SPICE, `spice/tusqo.spice` | vdd vss clk ibias vref vexh vexl t0 t1 t2 nul sens exc out |

`readout` exposes the loop nodes (`vo_amp` is the OTA and bank output, `vo_net` the network and T/H side, `fb` the buffer's inverting input) so that the loop-gain benches can break each loop. `tusqo` joins them.

## Folders

| folder | content |
|---|---|
| xschem/ | leaf schematics, and in gen/ the scripts that type out the generated ones |
| spice/ | core, readout and tusqo |
| benches/ | ngspice decks, the code table codes.inc, and conversion_circuit.inc, the clocked bench circuit that the conversion and speed-up decks share |
| tusqo/ | trim search and plots (Python) |
| tests/ | pytest cases |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots |
