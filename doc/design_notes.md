# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

## Open bank units floated at the cold corner
At ss, 3.0 V and −40 °C with code 0, the operating point failed in both gmin and source stepping, and the transient started from a state with vo at 0 V. The plate of an open bank unit had no DC path except junction leakage, which is tiny when cold. Each open unit's plate is now parked on c1 by a small PMOS (1 um / 0.4 um) whose gate is the unit's trim bit, so an open unit holds no charge and adds about 1 fF to c1.

## The reset branch node floats in the amplify phase
The node between Crst and Rz has no DC path while the reset switch is open, which is intended, since Crst must keep its charge so that the branch rejoins without a kick. ngspice reports a singular matrix at that node and recovers by gmin stepping. It was seen in one mismatch sample at ss_cold. The node is left floating, and the loop-gain and noise benches stop with an error when their operating point does not tie sens to vo.

## The hand formula for Cc is about 25 % low
The Cc formula of the seed lecture (section "Basic Two-Stage Op Amp") gave 0.84, 0.45 and 0.26 pF for Q = 0.55 with 1, 4 and 8 pF sensors. In the AC runs every code came out with a Q 10 to 14 % higher than predicted, because the formula leaves out the 70 fF on c1, the parasitics on vo and the switch resistance in series with each unit. C0 and Cu were sized from the AC runs, which need about 1.25 times the hand value.

## A parameter named ln breaks the kit models
A scratch deck with `.param ln=...` stopped the MOS models, since ngspice reads `ln` as the logarithm. No project deck uses that name.

## The shell's PDK variable picked the wrong xschem set-up
With PDK set to another kit in the environment, `make netlist` loaded that kit's xschemrc and wrote netlists in which every device was missing. The Makefile now sets PDK itself and deletes a netlist whose build failed, so a broken netlist never counts as up to date.

## Bias cascode drain sat too high
The first bias cell held the drain of every cascoded sink at 0.45 V at tt and 0.49 V at ss_cold, because the replica's source sat higher than planned. The replica resistor went from 160 to 141 kΩ, which gives 0.37 to 0.44 V over the corners.

## Phase generator drew too much current
The first cut drew 2.2 uA at tt and 2.46 uA at ff_cold. Its drivers were about four times larger than their loads need, the slow-edge inverters were 1 um wide and the delay capacitors 123 fF. Smaller drivers, minimum-width slow-edge inverters and 79 fF delay capacitors with longer resistors bring it to 1.5 to 1.8 uA.

## Gap measurement depended on the time step
On the first phase generator a 1 ns maximum step read the gaps 0.7 ns short, so the clktiming bench stepped at 0.2 ns, and a corner took about 60 s. The redrawn generator's delay elements have slower edges, and with a 2 ns maximum step its gaps read within 0.06 ns of the 0.2 ns run, on the short side, in the runs made while it was drawn. The bench now steps at up to 2 ns and takes about 11 s a corner.

## Buffer phase margin and fall time
The buffer's first cut had 49° of phase margin with a 5 kΩ nulling resistor, which 15 kΩ raised to 75°. Its 1 V fall took 150 to 174 ns to settle to 0.1 %, because a 35 uA sink limited the falling slew on 2 pF and the output PMOS gate swung to 2.6 V. The sink is now 50 uA with a 15 uA tail, at the cost of about 20 uA over the planned 45 uA.

## Charge injection of the reset switch
With equal NMOS and PMOS widths the held step was 8 mV high. A wider PMOS fixed tt but left 3.4 mV at ff_cold, since the NMOS channel charge grows with the supply at 1.4 V and the PMOS charge does not. Half-size shorted dummies on sens leave about −1.5 mV at every corner, which offsets the T/H pedestal.

## Floating hold node in the operating point
The T/H holds during reset, so its hold node has no DC path and the operating point failed in the conversion, reset-loop and noise benches. Those benches set `rshunt` to 1 TΩ.

## A failed operating point hid behind the inductor benches
Where the operating point failed, ngspice took one from a transient in which the 1 GH inductor across Cf is open, and the phase margin read 70° in place of 76° with no error. Each such bench now checks that sens and vo agree within 1 mV and otherwise exits with an error.

## Operating point with the phase generator
loopgain at ss_cold and bufferloop at ff_cold failed to find an operating point with the transistor phase generator, though each cell converges alone. The loop benches set initial guesses at vref for the analog nodes and at the phase levels for the control nets, which converges at every corner.

## The code speed-up missed with the first OTA
The first OTA gave a speed-up ratio of 0.431. The trim gave the 1 pF sensor code 3, since codes 4 to 7 moved their settling by 7 to 12 % for ±5 % of Cc, and the 8 pF sensor with code 3 took 0.727 us. At 1 pF the summing node jumps by 0.26 V, beyond the 0.15 V linear range of a pair at a gm/Id of 13, so the OTA slewed at IT/Cc and settling grew faster than Cc. The fixed part of the bank (0.36 pF) also put the 8 pF sensor at Q = 0.52, where settling is slow and sensitive. The tail now carries 20 uA and the pair runs at a gm/Id of 7 (12 um / 4 um), which keeps gmd at 68 uS and doubles the linear range. The fixed part is 0.24 pF. The ratio is 0.338.

## A loop in the speed-up deck lost its vectors
Each transient in a `.control` loop makes a new plot, so a vector set in the first run is gone in the second. The speed-up deck carries the first settling time in a string variable.

## Operating point of the loop benches at the cold crossings
At sf, 3.6 V, −40 °C and at ss with best-case passives, 3.0 V, −40 °C, the loop benches lost their operating point. Gmin and source stepping failed, and ngspice fell back to a transient operating point in which the inductor across Cf is open, so vo sat 1.6 V away from sens. With the clock held low, the reset branch's switch node in the bank connects only to off switches and Crst, and its level is set by leakage, which is tiny when cold. The loop-gain and buffer-loop benches now set `rshunt` to 1 TΩ, as the reset-loop and noise benches already did, and every phase margin at tt moved by less than 0.005°. The noise bench now checks its operating point before its first noise analysis, since the check came too late to protect that result.

## Operating point of the core benches at ss_cold
In the clean-clone `.ci/run` of 2026-12-25, dc_gain read −139 dB at ss_cold. Gmin stepping failed with a singular matrix at the bank's reset-branch node, which floats with rst low, as in the loop benches, and ngspice fell back to a transient operating point in which both servo inductors are open. The dc_gain and offset benches now set `rshunt` to 1 TΩ, and `signoff sim` of dc_gain gave 90.3 dB at ss_cold and 94.2 dB at tt. The dc_gain bench now checks that each servo holds its input within 10 mV of inp before the AC run and exits with an error otherwise; without `rshunt` it stops there at ss_cold.

## A negative capacitor stalled the trim
The trim first made −5 % of Cc with a negative bench capacitor, which stopped the transient with "timestep too small". It then used the next lower code plus a bench capacitor, which left code 0 without a −5 % step. The −5 % step is now a positive capacitor from each of c1 and vo to a grounded behavioural source at twice its own node less the other node, which the transient takes without trouble and which applies to code 0 as well.

## The first −5 % step changed nothing
The first form of that step drove each capacitor from a voltage-controlled source floating on its own node, so the capacitor's current returned through the source into the same node and the trim table showed identical settling for −5 % and nominal. The pytest case that measures 1 pF with the step across it read 1000 fF in place of 950 fF. The sources are grounded now, and the case reads 950 fF.

## The 8 pF sensor had no qualifying code
With the plate estimates on c1 and the trim window narrowed to Q 0.515 to 0.686 with the ±5 % settling test on both sides, the trim of 2026-12-25 on the schematic found no code for the 8 pF sensor: code 0 (0.247 pF at the core's ports) gave Q 0.704, and code 1 (0.367 pF) gave Q 0.554 with settling that moved by 9.7 %. A sweep at tt on the schematic, code 0 with a bench cap_cmim across the core for 13 values of Cc per sensor (a scratch script, not kept), showed one band of steady settling per sensor, from the window's upper edge down to where the first overshoot leaves the ±1 mV band: about 0.26 to 0.32 pF at 8 pF, 0.42 to 0.50 pF at 4 pF and 0.82 to 0.91 pF at 1 pF. A unit of 0.145 pF (9.76 um) in place of 0.12 pF puts code 0, 1 and 4 inside those bands with about 5 % to spare, and keeps the nine-unit array. The trim then chose the same codes (4, 1 and 0) with Q 0.653, 0.666 and 0.631 and settling moves of 2.6, 3.5 and 2.9 %.

## Extraction against the schematic's estimates
`signoff extract signoff/core.toml core` on the first drawn core gave 32 fF from c1 to substrate, 36 fF on the node between Crst and Rz, 11.7 fF from vo to substrate, and 6 fF between c1 and vo. The schematics had carried 10 fF of wire on c1 and on vo, 35 fF on the Crst node, and 2 fF a unit on the bit nets, which came out at 3.3, 7.6 and 16.9 fF for bits 0, 1 and 2. The larger surprise is coupling between the bank's Metal3 and Metal4 runs: 11.7 fF from the bit 0 net to vo and 16.6 fF between the bit 1 and bit 2 nets. An open bit is parked on c1, so that coupling adds to Cc. Cc at the core's ports came out 9 % higher at code 0 (0.323 pF against 0.296 pF) and 3 to 8 % higher at the other codes. The trim on the extracted core kept codes 4, 1 and 0, with settling moves of 4.8, 3.7 and 2.8 % against 2.6, 3.5 and 2.9 % on the schematic. The 1 pF code is now near the 5 % edge, so a later revision of the bank should space the bit runs from vo and from each other.

## Drawn core
The OTA and the bank were drawn as two cells of one Magic script and placed side by side with an 8 um wiring gap. Both passed the kit's DRC and LVS on the first top-level run. Dummy fingers and dummy capacitor units with every terminal on one supply are dropped by LVS, so the schematics carry none. The four dummy MOS fingers are tied to vss or vdd through one Metal2 plate each, and the sixteen dummy units have both plates on vss.

## The model's phase margin read high
The first model, the two-pole Miller gain with its right-half-plane zero and parameters from the port runs, was set against the trim bench's table of the extracted core at tt in a one-off comparison that was not kept. It matched the loop-gain bench's crossover within 1.2 % but read the phase margin 1.9° high for 1 and 4 pF on their codes and up to 5.6° high for 1 pF on code 0, while the 8 pF sensor on code 0 was only 0.6° high. With those margins it took code 3 for the 1 pF sensor, since Q read 0.667 where the trim had measured 0.718. Three effects were missing, each found from a port run at tt. The first stage's short-circuit current lags by 0.9° per MHz (the mirror's pole-zero doublet, a pole at 31.6 MHz), which costs every code alike. The sensor plate is driven through 377 Ω, which lifts β at the crossover and gives back up to 2.5° at 8 pF. The bank's switches put 200 to 800 Ω in series with Cc, which adds damping on the codes with bits on. The port runs now measure all three (`mirror_pole_hz`, `rexc_ohm`, `bank_r_ohm`), the gain A(s) carries the doublet and the switch resistance, β(s) reaches the sensor through the driver, and the transient solves the nodes c1, vo and sens with those branches. `make model` then gave the model's margins within 0.5° of the loop-gain bench at every corner, codes 4, 1 and 0 at tt, and settling within 2.9 % of the transistors.

## Sensors that no code serves under the trim's rule
The model's code choice over 1 to 8 pF at tt (`make curves`) found three bands with no code that passes the trim's rule: about 1.27 to 1.31 pF, 3.13 to 3.83 pF and 5.43 to 6.81 pF. At 6 pF, for example, code 0 gives Q 0.706, above 0.686, and code 1 gives Q 0.572 with settling that moves by 24 % for ±5 % of Cc, because the first overshoot crosses the edge of the ±1 mV band there. The band of steady settling is about 20 % wide in Cc, and the binary bank steps by 43 % and 37 % at its low end. The upper four codes of three bits are the lower four plus the top bit, so their steps repeat the lower steps and cannot grow by a ratio. By hand arithmetic, with each step at most 20 % and C0 = 0.30 pF, unequal weights (0.06, 0.13 and 0.29 pF) reach at most 0.78 pF, short of the 0.85 pF or more that the 1 pF sensor needs, so no choice of C0 and bit weights closes every band. A sensor in these bands takes the code whose Q lies nearest the middle of 0.5 to 0.707, and the model's command says that its settling can move by more than 5 % with Cc. The settling of every such code stays far below 1.5 us. A fourth bit would close the bands.

## Noise bench load on sens
The noise bench took 1 pF for Cref and 0.3 pF for the OTA input and wiring on sens. A second readout in the same deck now measures the chip's own load on sens and Cf at each corner: 1.155 pF and 1.000 pF at tt, 0.15 pF less than assumed. The 8 pF estimate at tt moved from 1.057 to 1.048 mV (`signoff sim signoff/tusqo.toml noise --corner tt`, before and after).

## Timestep failure at the bias pin
The first confirmation run stopped at ff_cold for 5.425 pF on code 1: the transient failed at the first falling clock edge with "timestep too small", naming the node `ibias`. The clocked benches fed the bias pin from an ideal current source with nothing else on the node. The pin now carries 0.5 pF of pad capacitance in the conversion and power-up benches, as the sensor pins do, and the same deck then ran through with a settling of 0.200 us.

The confirmation run after the low-power mode stopped again at ff_cold, for 3.825 pF on code 1, at the same node 12 ns after the falling clock edge. The bias cell's own loop is well damped: a 10 % step of the feed current on the bias cell alone at ff_cold overshoots by 2.6 % with no pad and 2.2 % with 0.5 pF, and by 5.6 % with `lp` high. In the same deck run with gmin lowered to 1e-13, `ibias` moved by 0.5 mV at the edge and the conversion settled in 0.221 us. The failure is therefore the simulator's step control at a node that only an ideal source and a cascode drain drive. A 1 pF pad moved the failure to 1.6 pF at the rising edge, and a current tolerance of 0.1 pA in place of 1 pA moved it to 7.35 pF with no pad, both at ff_cold. At that node only the ideal feed and the cascode's drain carry DC current, so nothing but the drain's output conductance defines its voltage. The pin now carries the pad's leakage as 1 GΩ to ground beside its 0.5 pF, in the conversion and power-up benches, which takes 0.9 nA (0.02 %) from the 5 uA feed. The three failing decks then ran through with settling of 0.220 to 0.224 us.
## Bank bit runs spaced from vo and from each other
On the first drawn core each array row carried its two bottom-plate runs on Metal3 0.3 um apart, and the Metal4 spines of vo and the three bits stood 0.6 um apart in the wiring gap. The extraction put 11.7 fF between the bit 0 net and vo and 16.6 fF between the bit 1 and bit 2 nets. The second run of each row now lies 2.8 um from the first, under the row's own plates, and the spines moved to a pitch of 1.6 um with vo 1.6 um from bit 0. `signoff extract signoff/core.toml core` then gave 6.9 fF from bit 0 to vo and 7.8 fF between bits 1 and 2. The rest is the facing edges of neighbouring plates in the common-centroid array, which the unit pitch sets. Moving the second run to the far side of the row (6.8 um away) took bits 1 and 2 only to 7.1 fF and raised the coupling of bit 1 to c1 from 4.1 to 7.6 fF, so it was not kept.

The trim bench at tt (`signoff sim signoff/tusqo.toml trim --corner tt`, the other blocks on their schematics) was run on both drawings. The codes stayed 4, 1 and 0, and the settling moves for ±5 % of Cc went as below.

| sensor on its code | settling move, first drawing | settling move, spaced runs |
|---|---|---|
| 1 pF, code 4 | 4.61 % | 1.97 % |
| 4 pF, code 1 | 3.71 % | 3.76 % |
| 8 pF, code 0 | 2.83 % | 3.14 % |

An earlier trim run on the first drawing gave 4.83 % for the 1 pF code, and the run above, on the same drawing with the present benches, gives 4.61 %. The spacing also lowered Cc at the core's ports by 1 to 2 % on every code (0.3228 to 0.3175 pF at code 0).

## Buffer offset
Thirty fixed-seed mismatch samples of the 4 pF conversion at tt spread the held step with σ 7.9 mV, against the OTA's 1.95 mV. A unity-gain deck of the buffer alone (a scratch deck, not kept) gave 6.72 mV from its 2 um × 1 um pair and 3 um × 1 um mirror. A 12 um × 4 um mirror put its pole near 17 MHz and left 44° of phase margin at ff_hot, so the area went into the pair instead: 24 um × 3 um (two fingers of 12 um for each side, dummy, M1, M2, M2, M1, dummy) with a 6 um × 2 um mirror. The same deck then gave 1.26 mV on the schematic and on the extraction. The larger pair loads the first stage, and the Miller capacitor grew from 0.60 to 0.87 pF with Rz of 15.9 kΩ, which kept 63° or more at every corner.

## Buffer falling slew
On a fall the buffer slews at about (Isink − Itail)/CL. With the tail at 20 uA for the larger pair and the sink at 50 uA it made 14 V/us, and a 1 V fall took 160 ns at ss_cold, in scratch runs of the buffer that were not kept. The sink is now 60 uA (about 18 V/us in the same runs), which costs 15 uA of supply current and puts the power at tt near 0.47 mW.

## Hold-node coupling to vo
With Metal2 drain and source strips on the hold switches the extraction put 4.4 fF between vo and the hold node. Metal1-only strips with local vias bring it to 2.0 fF. During the hold, vo returns from the result to vref, and that coupling moves the held output by about 1.75 mV per volt of vo (1.92 at ff_cold) in scratch runs of th alone that were not kept. The schematic shows none, and the held 1 V step reads about 0.2 % lower with th extracted.

## Pedestal and the finger count
With MS1 drawn as two fingers but kept as one ng=2 instance in the schematic, the schematic's pedestal read 1.5 mV above the extraction's. Each drawn finger is now its own instance, and the two views agree within 0.5 mV.

## Cref/Cf and the plate run
The first scnet drawing ran the vo and Cref plate tracks side by side along each array row, with 27.7 fF between them. The vo track now runs along the row's bottom and the plate track along its top, which gives 14.6 fF. The extraction still adds 11.1 fF from sens to vo and 9.3 fF from sens to the plate beyond the capacitor units, so the effective Cf is 1.012 pF and the held step reads about 1.2 % low. Cref/Cf is 0.998 at every corner.

## Phase gaps on the drawn loads
The clktiming bench loaded the phase nets with 50 to 300 fF. With the drawn gates (6 to 41 fF each) and a route estimate of 0.15 fF/um (38 to 68 fF) in their place, the first phase generator's least gap fell from 10.68 to 10.67 ns at ff_cold on the schematic, below the 11 ns kept for extraction. Each delay element is now four rppd strips of 0.5 um × 23.5 um (48 kΩ) with a 10 um × 10 um cap_cmim (about 150 fF), which gives 11.1 ns on the schematic and 12.1 ns extracted at ff_cold. Extraction adds 9 to 14 fF to each RC node, so the drawn gaps are about 1 ns longer than the schematic's.

## Serpentine resistors in the bias cell
Magic's rppd snake option drew a second end contact that fails DRC, extracted the wrong length and left notches between the resistor blocks of neighbouring legs. The bias script paints each serpentine from the generator's contact-head geometry with legs 0.4 um apart, and the extracted lengths match the schematic (275.0 and 38.0 um).

## Load on vo once every block was extracted
With every block extracted, the trim bench at tt found no qualifying code for the 4 pF sensor: code 1 gave Q 0.694 (66.2°), above the trim's 0.686, and code 2 moved its settling by 9.9 % for ±5 % of Cc. Loop-gain runs at tt with one block at a time back on its schematic split the rise. The larger buffer pair added 0.010 (the new th schematic against the old one), and the extracted scnet another 0.009, from about 47 fF more on vo than its schematic had (the Cf bottom plates and the plate run beside vo). An AC run of th alone in track (a scratch deck, not kept) read 1.165 pF at its input against 1.101 pF before the pair grew. The hold capacitor went from 25.8 um (1.003 pF) to 24 um (0.868 pF), so that vo sees the load that the code table was set on, and the hold node still carries about 1.03 pF with the buffer's input. In scratch configurations with th on its schematic and the other blocks extracted, 24.2 um gave the 4 pF sensor Q 0.677 and 23.6 um gave 0.672 at tt.

## Code choice and the sensor's pads
The code table and the model assumed 0.5 pF from each sensor plate to ground, as the benches have. With 1 fF in place of those pads, sensors at the edges of the code ranges on the model's codes reached Q 0.70 to 0.737 at tt, ss_hot and ff_cold, because a smaller pad on sens raises the feedback factor. The model's command now takes the measured pad (`--pad`) and chooses the code for it, and `make curves` writes a second set of code ranges for no pad. On the present design the no-pad ranges sit about 20 % higher in Cx than the 0.5 pF ranges (code 4 from 1.18 to 1.81 pF against 1.00 to 1.33 pF), and the confirmation ran both edges of each of them on its no-pad code at the five corners with Q 0.521 to 0.693 and no miss (`make confirm`, commit 746bdc7).

## Phase generator and bias beside each other under scnet
The floorplan put the phase generator at the bottom-left corner and the bias cell beside it, both under scnet. Side by side they need 57.6 + 51.3 = 109 um, while scnet turned a quarter and the channel beside it leave about 87 um. Both cells are now turned a quarter as well. The phase generator's outputs then face east and rise through a 6.8 um column between it and the bias cell into the 6 um gap of phase tracks under scnet, and the bias cell's ports face down, so ibias drops straight to its pin and vbn and vbc run east along the bottom to the core and to th. The left column sets the macro's height, and the core sits 23.3 um above the bottom ring with about 18 um under it that holds only the out, fb, vbn and vbc wiring and supply ties.

## Phase gaps read inside the conversion
The clktiming bench steps at up to 2 ns, while the conversion deck steps at up to 4 ns. The macro's gaps are read from its own phase nets in the conversion with `nul` high, so the two step limits were compared on the same cells (every block extracted, no top wiring, `signoff sim signoff/tusqo.toml conversion_nul` against `signoff run signoff/clkgen.toml`). The least gap at ff_cold read 12.09 ns in the conversion and 12.07 ns in clktiming. The gap measurement itself lives once, in `benches/phase_gaps.inc`, which both decks source after setting their own node names and edge times.

## Port runs typed in Python
The model's port runs were decks typed as Python string lists in `tusqo/ports.py`. They are now plain decks in `benches/` (`port_core.sp` with `.param code` and `.param reset`, `port_noise.sp` and `port_readout.sp`), and the model's command bench puts the sign-off header and netlist in place of their core include, sets the parameters and reads what they print. `make model` was run at the five corners once before the move and once after it, the second run on commit ac45572 with the new decks, which also carried the sourced phase-gap script. Both ran on the same cells. Every corner's parameter file came out byte for byte the same, and so did the model bench's figures.

| corner | gmd, code 0 | Cc, code 0 and code 7 | Cc with reset | Cf | model codes, 1, 4 and 8 pF | settle_error_pct, both runs |
|---|---|---|---|---|---|---|
| tt | 69.53 uS | 317.3 and 1326.7 fF | 4.910 pF | 1.012 pF | 4, 1, 0 | 1.989 |
| ss_cold | 74.50 uS | 345.9 and 1455.0 fF | 5.232 pF | 1.111 pF | 4, 1, 0 | 3.739 |
| ss_hot | 60.78 uS | 345.9 and 1455.5 fF | 5.169 pF | 1.111 pF | 4, 1, 0 | 2.858 |
| ff_cold | 79.50 uS | 288.9 and 1198.1 fF | 4.586 pF | 0.913 pF | 4, 1, 0 | 2.931 |
| ff_hot | 65.10 uS | 288.8 and 1198.4 fF | 4.560 pF | 0.913 pF | 4, 1, 0 | 2.221 |

Keep the element order of `port_core.sp`. A trial deck with the same elements but the trim pins and the core ahead of the AC holds read c1_f 0.3 % lower on code 0 at tt (156.698 against 157.143 fF) and c2_f 0.2 % lower on code 5, while every conductance and Cc stayed the same to six digits. The 1 F holds on the driven ports are about twelve decades larger in admittance than the ports, so the port currents keep only a few digits, and the pivot order that follows from the element order decides the last of them.

## Low-power bias and the cascode line
With `lp` high, M1A and M1B (each 2 um × 2 um like M1) join the reference device through their own drain switches, so the 5 uA feed splits three ways. With the vbc generator left as it was, its M3 branch fell to a third as well and vbc dropped to about 0.96 V at tt. The reference device's drain fell to about 0.03 V and left saturation, the tail copy drew 8.0 to 9.4 uA in place of 6.7 uA, and the sinks sat within 0.05 V of VDSAT. Full power already had only 0.061 V of margin at ff_hot. A half unit M3A now joins M3 with `lp` high, so that the vbc branch keeps 2.0 uA, and the replica M5 went from 1 um × 1 um to 0.5 um × 1 um. Every sink's drain now stands at least 0.14 V above VDSAT in both modes (`signoff run signoff/bias.toml`, a copy of the OTA sink under its cascode at the five corners). The bias cell draws 8.9 to 9.5 uA with `lp` high and 10.5 to 11.2 uA at full power (operating-point decks of the drawn cell alone at the five corners, run while it was drawn and not kept), above the plan's 8 uA in low power because of that branch.

## Nulling resistors with lp high
At a third of the current gmo falls to 0.52 to 0.54 of its full-power value and the buffer's gm5 to 0.55 to 0.56 (the core's port deck and an AC deck of th, run with the bias cell's own `lp` units at the five corners while the sections were sized, not kept). With the resistors left at their full-power values the reset loop at 8 pF gave 52.7° at tt and 47.9° at ff_hot, and the buffer 59.5° at tt and 51.1° at ff_hot, on the schematics (resetloop and bufferloop with `lp` high on the earlier sheets, runs not kept). Each resistor is now two rppd sections, the second shorted by a transmission gate while `lp` is low. The reset branch keeps 7.21 kΩ (1 um × 27.8 um) beside Crst and puts the 8.60 kΩ section (1 um × 33.2 um) and its switch between the reset switch and vo, so that the switch's junctions load vo and not c1 through Crst. The extracted c1 stayed at 72.7 fF. The buffer's sections are 0.5 um × 28.95 um and 0.5 um × 27.25 um, 15.9 kΩ at full power and 28.8 kΩ with `lp` high. Rz·gm then holds within 3 % between the modes at every corner, and with every block extracted the reset loop keeps at least 59.1° and the buffer at least 65.7° with `lp` high (sign-off run of commit 49e4b85).

## Low-power code for the 1 pF sensor
The trim search at tt with `lp` high (`make codes-lp`, commit 49e4b85) kept code 1 for 4 pF and code 0 for 8 pF, but found no code for 1 pF that passes its rule. Code 4 has Q 0.650 and settles in 0.403 us, but its settling moves by 20.5 % for ±5 % of Cc, because a ring of the slower step now lies on the edge of the ±1 mV band. Codes 5, 6 and 7 move by 8.3, 7.5 and 6.7 %. The search now falls back on the window rule of the model for a sensor that no code serves, and writes code 5 (Q 0.610, 0.516 us) into `benches/codes_lp.inc`, which every bench reads with `lp` high. The model's command with `--lp` picks code 4 for the same sensor. Both codes were run on transistors at the five corners with `lp` high (`signoff sim signoff/tusqo.toml conversion loopgain --at csens=1p --at lp=1 --at code=4,5`): code 4 gave Q 0.644 to 0.650 and 0.352 to 0.559 us, and code 5 gave Q 0.605 to 0.610 and 0.451 to 0.599 us. Each meets every low-power row.

## Hold switches at the R·C rule
The hold transmission gate was two 4 um NMOS and four 4 um PMOS fingers, with an R·C of about 1 ns on the hold node, and its drain and source metal gave 2.0 fF from vo to the hold node. As vo returned to vref in the hold, the held output followed by 1.85 to 2.19 mV per volt over the corners (the feedthrough bench on the drawn th before the change). The gate is now one 0.8 um NMOS and one 1.6 um PMOS finger (L 0.45 um) with half-size dummies. vo enters from below and the hold node leaves above, so the two nets face each other only across each switch's own gate.

| figure | before | after |
|---|---|---|
| extracted vo to hold-node coupling | 1.999 fF | 0.272 fF |
| feedthrough, tt / ss_cold / ss_hot / ff_cold / ff_hot | 2.011 / 1.850 / 1.845 / 2.193 / 2.189 mV/V | 0.283 / 0.260 / 0.259 / 0.311 / 0.311 mV/V |
| pedestal, same corners | −0.254 / −0.127 / −0.092 / −0.452 / −0.444 mV | −0.148 / −0.118 / −0.122 / −0.194 / −0.187 mV |
| worst R·C of the hold node over vo 1.4 to 2.4 V (time constant of a 10 mV step, a scratch deck not kept) | 0.98 ns (ss_hot) | 8.98 ns (ss_hot, vo at 2.0 V) |
| held step at tt, 1, 4 and 8 pF | 0.98569, 0.98561, 0.98557 V | 0.98693, 0.98691, 0.98687 V |
| held output minus its settled value during track, tt | −1.7 mV | −0.5 mV |

The held steps before come from the conversion bench on commit ffd9759 and after from the sign-off run of commit 49e4b85, which also carries the bias cell's new cascode line. The smaller gate adds about 15 to 20 ns to the settling at full power (0.275 us against 0.256 us for 1 pF at tt).

## The model at the range edges
The confirmation of commit 6b08cac put the model's settling up to 19.8 % away from the transistors' at the code-range edges (3.219 pF with 0.5 pF pads on code 2 at ff_cold: 0.231 us against 0.193 us), and 3 to 13 % short almost everywhere else. The model bench did not see it, because it ran only the table sensors. It now also runs three edge sensors of that confirmation at every corner (row model_agreement_edges), and `make confirm` holds every confirmed sensor to the same 15 % (row confirm_model_agreement).

The cause was found by laying the model's waveforms over the transistors' for four of those sensors (scratch decks that dumped vo, the hold node, out, sens and c1, not kept). Three large-signal effects were missing.

- The hold switch has an R·C of 0.9 to 7.8 ns over the corners and vo levels, and the model shared the hold charge with vo at once.
- The buffer slews at 18 to 22 V/us falling and 27 to 36 V/us rising, so out reaches its lowest point about 30 ns after the hold node, and the model's buffer was linear.
- The output stage follows a square law. At tt, c1 0.2 V below its operating point makes the stage deliver 49 uA, where gmo·0.2 V gives 37 uA, and 0.2 V above gives 25 uA. The linear stage overshot by 3.9 mV where the transistors overshoot by 1.2 mV (2.562 pF with no pad on code 3 at tt).

The port runs now measure what the transient needs. `port_hold.sp` reads the hold switch as R in series with C at nine vo levels from vref − 0.2 V to vref + 1.4 V (2.3 to 4.2 kΩ at tt) and the buffer's steepest slopes for a 1 V step each way, and `port_core.sp` sweeps the pair's input and c1 with the other nodes held. The transient carries the hold node behind its switch, with R taken at the mean of vo and the hold node, the buffer as a slew-limited integrator ahead of its output pole, and the pair and the stage on their swept curves. Each curve is scaled to the AC gm at its operating point, so the small-signal loop is the same as before. The AC loop also carries the hold branch, with R at vref, which brought the model's phase margin within 0.02° of the loop-gain bench for 2.562 pF on code 3 at tt (a scratch run of the loop-gain deck on that sensor, not kept).

A piecewise-linear curve put a kink at the operating point, where the 25 mV points gave 3.5 % more gm below than above, and that alone cut the ring of a 20 mV step by a third. A monotone cubic through the points fixed it.

Three attempts were recorded, each in `doc/attempts/`. The edge row is the model bench's worst over the three edge sensors at the five corners, on the transistor figures of the model bench. The confirmation figures use the transistor runs of `make confirm` on the code ranges of attempt 2. Attempts 1 and 3 were set against those same transistor figures by a scratch script that ran the model variant, not kept.

| attempt | change | edge row | confirmation |
|---|---|---|---|
| before | the model of commit 6b08cac | 19.8 % | 4 of 195 runs above 15 %, worst 19.8 % (earlier code ranges) |
| 1 | hold switch, buffer slew, swept pair and stage | 19.85 % (tt, 2.113 pF on code 3) | 22 of 195 runs above 15 %, worst 19.9 % (earlier code ranges) |
| 2 | attempt 1, with the mirror's pole following its diode's current | 19.30 % (ss_hot, 3.3 pF on code 2) | 4 of 215 runs above 15 %, worst 19.3 %, the other 211 within 7.1 % |
| 3 | attempt 2, with the first stage fitted to its measured 10 MHz transfer in place of the doublet | 20.80 % (tt, 3.219 pF on code 2) | 7 of 215 runs above 15 %, worst 20.5 % |

Attempt 2 is the model now. Its settling agrees with the transistors within 1.17 % for the table sensors (model bench, every corner), against 8.7 % before. Attempt 1 moved many of the earlier range edges onto a ring crossing, since those edges were drawn where the earlier model's ring crossed the band. After `make curves` redrew the ranges on attempt 2, the confirmation missed in 4 runs: 3.3 pF on code 2 at tt, ss_cold and ss_hot, inside a band of the window rule, and 2.044 pF on code 3 at ff_cold, at the edge of one.

The pair's table was first read with a DC sweep. With `lp` high at tt one point of the sweep, the one at the operating point, came out with the holds open (vo at 1.69 V in place of 2.40 V), and the table check refused it. Each point is now its own operating point. At full power the two forms gave the same tables within 5·10⁻⁶ at four corners, but at ss_cold the sweep's offsets wandered by up to 0.15 mV, and the step to clean tables, a change of 0.07 % in the pair's current, moved the model's settling of 3.3 pF on code 2 at ss_cold from 0.255 us to 0.224 us. The confirmation's 4th miss is that run.

What remains is the height of the last ring. For a ±20 mV step (a scratch pair of runs, whose difference cancels the charge injection) the model's ring is within 7 % of the transistors', and its phase margin with the network held at 2.4 V is within 0.2° of the transistors' (a scratch loop-gain deck with vo shifted by 1 V, not kept). For the full 1 V step the transistors ring about a fifth higher. The ring is that sensitive to the early, large-signal part of the step: scaling the stage's curvature by 0.7 or 1.3 in a scratch copy of the model moved it by a quarter to a third. A sensor whose ring peaks between the two heights settles one ring later than the model says, which is 15 to 20 %. A stage curve measured at vo of 1.4, 1.9 and 2.4 V (a scratch variant of the core's port deck) changed its shape by less than 0.5 %, so a curve over vo was not tried. The transistors' output also creeps by about 25 uV per us through the amplify phase, the same for a 20 mV and a 1 V step, which the model leaves out. Both rows stay open as out of reach, with attempt 2's figures, and `signoff/pending` lists them.

## Command benches and the caller's python3
The trim and model benches ran `python3 -m ...`, which finds the caller's python3. From a shell whose python3 lacks the control package, `signoff run signoff/tusqo.toml` ended in SIGNOFF FAIL although `make test` passed. Every command bench now runs through `benches/run-python`, which executes `build/venv/bin/python3` whatever the PATH, and stops with an error naming `make venv` when that environment is missing or its install did not finish.

## Supply ripple
The ripple bench (`make ripple`) runs three conversions of the 8 pF sensor, a zero step and two full steps, with 10 mV peak on vdd in phase and in quadrature with the clock and once without ripple, and prints the largest move of a held result at the worst phase. The clock period is a multiple of each ripple period, so every conversion sees the same phase, and the quadrature pair gives the move at any phase. Run on every block extracted at the five corners (`signoff sim signoff/ripple/ripple.toml ripple` at commit 49e4b85), the worst corner was ff_hot:

| ripple | full power, tt | full power, ff_hot | lp high, tt | lp high, ff_hot |
|---|---|---|---|---|
| 100 kHz | 5.0 mV | 5.3 mV | 9.4 mV | 10.0 mV |
| 1 MHz | 50.7 mV | 55.9 mV | 84.1 mV | 99.3 mV |
| 10 MHz | 16.2 mV | 17.0 mV | 10.9 mV | 12.3 mV |

The zero step moves as much as the full steps, so the error is an offset taken at the reset, not a gain error. In the reset phase the OTA is a follower whose loop crosses at about 1.8 MHz, and at about 0.95 MHz with `lp` high (resetloop at tt and ff_hot). Its PMOS mirror load and PMOS second stage tie c1 and vo to vdd, so near the crossover the follower leaves a few millivolts of the ripple on sens. Reset opens on that value, and the amplify phase multiplies it by 1 + Ctot/Cf, about 11 at 8 pF. With `lp` high the loop has half the bandwidth and passes more. At 10 MHz the buffer's own supply rejection adds a direct part at `out`. A 100 kHz ripple is followed by the loop and moves the result by about 5 mV, mostly in quadrature with the clock. A supply filter helps at once: 100 Ω and 10 nF, with about 14 mV of drop at full power, put 1 MHz about 16 dB down. In the circuit the fixes are a fully differential readout, which takes the ripple as common mode, or a reset that samples the OTA's offset (correlated double sampling), which removes the frozen error.

## Plots named by their view
The datasheet's conversion and loop-gain plots were titled "extracted core" whenever the netlist held the core's extraction, although every block was extracted. The plot script now names the view from the netlist's own markings of each extracted block: "every block extracted", the extracted blocks by name, or "schematic".
