Design review
=============

The table holds the faults that were found in the plan before any circuit was built, a second set of cases found in the plan later, and a third set found when the code table, the layout and the sign-off configurations were planned after the first cut (rows 10 to 17), two found while the model was built (rows 18 and 19), a fourth set from runs on the landed design and a reading of the revised plan for the drawn readout, the pad-aware code choice and the modes (rows 20 to 27), and a fifth set from using the signed-off blocks: the sign-off typed by hand, the drawn hold switch and ripple on the supply (rows 28 to 30), and one from the confirmation of the code ranges (row 31). Each row gives the failing case as it was found on the plan, its severity, the fix that went into the plan or the design, and the bench or run that covers it with its result so far. Rows 1 to 19 give results from ``signoff run signoff/tusqo.toml`` in the clean-clone CI run of 2026-12-25 (commit def3e33), with the extracted core inside the readout and the other blocks on their schematics, unless a row says otherwise. Rows 20 to 27 give results from the sign-off runs with every block extracted (`make signoff` of 2026-12-25 at commit 746bdc7, which took 484 s on 8 cores), unless a row says otherwise. Row 26 gives the runs of the drawn macro. Row 24 and rows 28 to 30 give results from ``make signoff`` of 2026-12-26 at commit 49e4b85, which added the low-power mode, with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Reset phase with an 8 pF sensor. The OTA is a unity-gain follower with about 10 pF on vo, and at a feedback factor of 1 the right-half-plane zero sits only gmo/gmd above the crossover whatever Cc is, so a plain reset capacitor cannot reach 45°.
     - Misses the reset phase margin at 4 and 8 pF.
     - A reset branch of 5 pF cap_cmim in series with a 7.9 kΩ rppd nulling resistor joins the bank while ``rst`` is high, which moves the zero into the left half-plane.
     - resetloop at 1, 4 and 8 pF, every corner: at least 58.9° (ff_hot, 8 pF). The conversion's held step carries any reset residue: 0.999 V at tt.
   * - 2
     - Code speed-up at 8 pF. With a fast OTA and 0.1 us of delay that no code shortens, the ratio of own-code to 1 pF-code settling comes out at 0.43 to 0.50.
     - Misses the code speed-up row.
     - Falling clock to excitation within 40 ns, p2 = gmo/CL of about 8·10⁷ rad/s, a trim that prefers codes whose settling is insensitive to Cc. The first cut still gave 0.431, and a second pass widened the input pair's linear range and cut the fixed part of the bank to 0.24 pF. The bank later grew to 0.29 pF with 0.145 pF units (row 11).
     - speedup at tt: 0.330. clktiming: falling clock to excitation 15.6 ns at tt.
   * - 3
     - Each track starts with the 1 pF hold capacitor up to 1 V away from vo. A buffer on 25 uA with the large Miller capacitor that a unity-gain buffer needs slews at 2 to 6 V/us, which lands in the settling time.
     - Degrades settling and feeds case 2.
     - The buffer runs at about 65 uA with a 0.6 pF Miller capacitor and a 15 kΩ rppd nulling resistor (80 uA and 0.87 pF since its pair grew, row 21). The conversion bench measures at ``out`` with the hold capacitor starting once a full step away and once at the previous result, and takes the worse.
     - bufferloop, every corner: at least 67.1°. conversion: settling at most 0.351 us (ss_hot, 8 pF).
   * - 4
     - The bench's settling contains the clock-to-excitation delay, slewing, the buffer and the hold start, and jumps where a ring crosses the band edge. A bare two-pole model is 21 to 42 % low.
     - Misses the model agreement row.
     - The model is to predict the bench's own quantity. The trim prefers codes whose settling moves by less than 5 % for ±5 % of Cc.
     - model bench (model_agreement, every corner): worst settling error 2.8 % (ff_cold, 1 pF on its code); the model's phase margin lies within 0.5° of the loop-gain bench's at every corner. pytest checks the model's step and last exit against a second-order case with its closed-form overshoot and settling.
   * - 5
     - The loop benches must break the loop at vo and at the buffer's inverting input, which ``tusqo`` does not expose, and the core alone lacks the network and the sensor load.
     - Three binding rows cannot be measured.
     - ``readout`` has ``vo_amp``, ``vo_net`` and ``fb`` as ports, ``tusqo`` joins them, ``th`` exposes ``fb``.
     - loopgain, resetloop and bufferloop run at every corner on ``readout``.
   * - 6
     - With ``nul`` high the step is (Cx − Cref)·Vexc/Cf, which is zero at 1 pF.
     - The mode fails at 1 pF.
     - Benches and the trim tie ``nul`` low. The datasheet gives the ``nul`` transfer and its range (Cx of at least 1.5 pF).
     - conversion_nul at 4 pF (see case 9).
   * - 7
     - The noise bench has no DC point on sens with reset open, and a bare kT/C for the reset ignores the gain of (Ctot − Cf)/Cf from sens to the output.
     - The stretch noise row is misread.
     - A 1 GH inductor across Cf gives sens its DC point, and the reset-sampled noise comes from a reset-phase .noise at sens times (Ctot − Cf)/Cf. The three terms are printed apart.
     - noise at 8 pF, every corner: at most 1.27 mV (ff_hot), an estimate. The bench now measures the chip's own load on sens and Cf in the same deck.
   * - 8
     - Settling and phase margin respond to the layout's capacitance, but only the DC gain was planned to run on the extracted core. About 60 fF between c1 and vo moves the 8 pF code's Cc by a quarter, so the extracted core could ship out of limits while every schematic row passes.
     - Binding rows unjudged after extraction.
     - ``signoff/core.toml`` is to run the conversion and the loop gain with the extracted core inside ``tusqo`` and ``readout`` for 1, 4 and 8 pF at every corner, besides the DC gain, and the tt codes are to be confirmed on the extracted core.
     - Built. Every bench of ``signoff/tusqo.toml`` simulates the extracted core: settling at most 0.351 us (ss_hot, 8 pF), phase margin 67.3 to 71.0°, DC gain at least 86.5 dB, and the trim bench at tt keeps codes 4, 1 and 0 on the extracted core.
   * - 9
     - Every bench ties ``nul`` low, so a swapped Cref phase or a missing ``nul`` gate changes no figure. With ``nul`` high at 4 pF the step would then be 1.67 V in place of 1.0 V and drive vo out of range.
     - The reference subtraction is never simulated.
     - The conversion bench takes ``nul`` as a parameter and sets vexl for a 1 V step with ``nul`` high. Two project rows hold that step to the tt and corner windows of the main conversion rows.
     - conversion_nul at 4 pF: 0.999 V at tt, 0.878 to 1.147 V over the corners.
   * - 10
     - The drawn core loads c1 with plates that the schematic leaves out: the bottom plate of Crst in series with Crst while the reset switch is open, and the bottom plates of the open units parked on c1. About 37 fF more on c1 takes the 4 pF code to Q 0.735 and the 1 pF code to 0.71, outside the window, while the phase margin row still passes.
     - The bank's Q claim fails on the first extracted run, and the trim moves codes.
     - The bank schematic carried the plate loads as estimates before the drawing, and the trim ran again on it. A loop-gain Q row holds 0.5 to 0.707 for each sensor on its code at every corner. The drawn core then replaced the estimates with its extraction.
     - loopgain, pole Q row on the extracted core: 0.604 to 0.673 over the five corners. Trim bench at tt on the extracted core: codes 4, 1 and 0 kept.
   * - 11
     - A trim target of Q = 0.55 sits on a ring edge, where the 0.1 % settling jumps by about 20 % for a small change of Q. Code 0 was checked at +5 % of Cc alone.
     - Codes sit on edges, and the model cannot agree near them.
     - No Q target inside the window. A code qualifies with Q in 0.515 to 0.686 and settling that moves by less than 5 % for +5 % and for −5 % of Cc, code 0 included, and the fastest qualifying code is picked. With the plate estimates the 8 pF sensor had no qualifying code, so the bank unit grew from 0.12 to 0.145 pF.
     - Trim bench at tt on the extracted core: moves of 4.8, 3.7 and 2.8 % on codes 4, 1 and 0. pytest covers the rule on both sides of each window edge and of the 5 % test.
   * - 12
     - The bench's Q comes from the phase margin through the two-pole relation, while the closed-loop dominant pair of a loop with a right-half-plane zero has a lower Q. A model that picks by the pair's Q accepts codes that the Q row fails.
     - Wrong codes for sensors between the table values.
     - The model is to pick by the same phase-margin Q as the trim and print both, and a row is to hold its codes for 1, 4 and 8 pF at tt to the code table.
     - model bench: the model prints Q_pm and the dominant pair's Q (1 pF on code 4 at tt: 0.649 and 0.595), and the model_codes row at tt: 0 sensors changed. pytest checks both Q definitions on one loop with a right-half-plane zero.
   * - 13
     - Once the core is listed with its layout, the netlist has no ``ccbank`` subcircuit, so a deck that measures Cc on the bank alone fails at every corner, and a schematic bank would miss the extracted coupling of c1 to vo.
     - Trim and model stop on the extracted core.
     - Cc at each code is measured at the core's ports as the imaginary current into a held vo per volt on c1. The trim search runs as a command bench through the sign-off netlist.
     - Trim bench at tt on the extracted core: Cc of 0.323 to 1.328 pF, rising with every code.
   * - 14
     - A bank unit missing from one bit moves the 4 pF sensor to Q 0.87 and 57.5°, which the 55 to 80° row passes. The model measures the faulty bank and predicts the same settling.
     - A planted fault on a model figure catches nothing.
     - That fault is to point at the model's row against the code table, whose choice at tt it changes.
     - The fault ``bank_unit_on_wrong_bit`` wires one unit of bit 2 to bit 1 in the schematic and the layout. The model then picks code 5 for the 1 pF sensor, and the model_codes row fails, while model_agreement still holds (4.35 % at tt).
   * - 15
     - The bank's Metal5 plates are wider than 10 um, so two plates that face each other over more than 10 um need 0.6 um, not 0.24 um.
     - DRC errors in the bank array.
     - The unit pitch keeps 0.6 um between plates. The project's own rule script measures the wide-line spacing, and its cases include a 10.1 um plate at 0.59 and 0.61 um.
     - Kit DRC of the core in ``signoff/core.toml``: no error. ``make rules``: no violation, tightest space 0.600 um on Metal5.
   * - 16
     - The datasheet gave a sensor between the table values the code of the nearest table sensor. 2.6 pF on the 4 pF code leaves Q outside the window although every locked row holds.
     - The bank's Q claim fails between the table values.
     - A sensor between the table values takes its code from the model, confirmed on transistors. Until the model exists, the datasheet gives codes only for the characterised sensors.
     - loopgain at tt, 2.6 pF on the 4 pF code: Q 0.773 (62.2°), outside the window, as the case says. The model picks code 2 for it (Q 0.646 on the loop-gain bench). ``make confirm``: both edges of every code range and five sensors between the table values on their model codes, 21 sensors at the five corners with Q 0.532 to 0.686 and settling within 0.378 us, no miss (``doc/confirm.md``). At the range edges the model's settling differs from the transistors' by up to 25 % (design notes).
   * - 17
     - The trim search wrote its own header with the schematic netlists, so once the core is drawn it still searches on the schematic, and a code that extraction moves goes unnoticed.
     - Stale codes on the extracted core.
     - The trim search is a command bench of ``signoff/tusqo.toml`` through the sign-off header and netlist at tt, with a row that holds the code table to its picks.
     - trim_codes row at tt: 0 sensors changed.
   * - 18
     - The first model's phase margin read 1.9° high at 1 and 4 pF on their codes at tt and 5.6° high at 1 pF on code 0, so it took code 3 for the 1 pF sensor, whose Q on the loop-gain bench is 0.718.
     - The model's code row fails, and its codes between the table values are wrong near the window's upper edge.
     - The port runs measure the first stage's excess phase (a mirror doublet at 31.6 MHz at tt), the sensor driver's resistance (377 Ω) and the bank switches' series resistance (200 to 800 Ω), and the model carries all three in A(s), β(s) and its transient.
     - model bench, every corner: the model's phase margin lies within 0.5° of the loop-gain bench's for the four cases, and the model_codes row holds.
   * - 19
     - Over 1 to 8 pF at tt no code passes the trim's rule in three bands (1.27 to 1.31, 3.13 to 3.83 and 5.43 to 6.81 pF). The band of steady settling is about 20 % wide in Cc, and the binary bank steps by 43 % and 37 % at its low end.
     - A sensor in those bands gets no code.
     - Such a sensor takes the code whose Q lies nearest the middle of 0.5 to 0.707, and the model's command says so. Three bits cannot close the bands (design notes), so a later bank should have a fourth bit.
     - ``make confirm``: every sensor run in those bands kept Q inside 0.5 to 0.707 and settled within 1.5 us at every corner, among them 1.269, 1.306, 3.131, 3.3, 3.831, 5.431, 6.5 and 6.812 pF with Q 0.532 to 0.612 (``doc/confirm.md``).
   * - 20
     - A new machine with a stock Debian python3. ``.ci/run`` stopped at ``pip install`` with "externally-managed-environment", and ``make demo`` and ``make test`` installed no Python package, so numpy, control and the klayout module were missing.
     - The two README commands fail on a fresh machine.
     - The Makefile builds its own virtual environment in ``build/venv`` from ``requirements.txt``, puts it first on the PATH it exports, and runs every Python step and command bench from it. ``.ci/run`` installs python3-venv where ``python3 -m venv`` fails.
     - ``.ci/run`` on a clean clone (commit 40e6d2f) with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME: the Makefile built ``build/venv`` from the stock /usr/bin/python3, pytest passed (337 cases), every configuration ended in SIGNOFF PASS, and the run took 698 s on 8 cores.
   * - 21
     - Thirty fixed-seed mismatch samples of the 4 pF conversion at tt spread the held step with σ 7.9 mV, while the OTA's input offset is 1.95 mV. The buffer's 2 um × 1 um pair and 3 um × 1 um mirror add their offset to ``out`` one to one.
     - Untrimmed output offset four times the OTA's.
     - The buffer pair is 24 um × 3 um a side and the mirror 6 um × 2 um, with the Miller capacitor and the sink current raised to keep the phase margin and the falling slew. The residue bench holds vexl at vexh and prints the held output minus vref, with a row at every corner and a row on its spread.
     - A unity-gain deck of the buffer alone (not kept) gave σ 6.72 mV before and 1.26 mV after, on 30 samples. residue: −0.62 to −1.49 mV over the corners (limit ±3 mV). readout_offset: σ 1.83 mV over 30 samples at tt (limit 4 mV), against 1.39 mV for the OTA's own offset row. bufferloop: at least 63.0° (ff_hot).
   * - 22
     - Sensors at the code-range edges on the model's codes, with 1 fF in place of the 0.5 pF pads, reach Q 0.70 to 0.737 at tt, ss_hot and ff_cold (1.32 pF on code 3: 0.734 at tt). The datasheet allows any pad up to 0.5 pF, while the code choice assumed exactly 0.5 pF.
     - The bank's Q claim fails for a sensor with small pads.
     - The model's command takes the measured capacitance of each plate to ground (``--pad``, 0.5 pF when not given), chooses the code for it and prints the pads it assumed. The datasheet's trim procedure measures them.
     - pytest: 1.32 pF takes code 3 with 0.5 pF pads and code 4 with none on the recorded parameters, and a negative, too large or non-numeric pad is refused. ``make confirm`` (commit 746bdc7): both edges of every code range for no pad, each on its no-pad code, and the sensors of the 0.5 pF table, 37 sensors at the five corners with Q 0.521 to 0.693 and settling within 0.390 us, no miss (``doc/confirm.md``). The no-pad edges alone gave Q 0.521 to 0.693.
   * - 23
     - On the drawn core the bank's bit runs coupled 11.7 fF into vo and 16.6 fF between bits 1 and 2, which adds to Cc through the units parked on c1 and put the 1 pF code's settling move at 4.83 %, next to the trim's 5 % edge.
     - The 1 pF code can leave the trim's rule with the next layout change.
     - The second run of each array row lies 2.8 um from the first, and the spines of vo and the bits stand 1.6 um apart. The extraction gives 6.9 fF and 7.8 fF.
     - trim at tt with the other blocks on their schematics: settling move of the 1 pF code 4.61 % on the first drawing and 1.97 % on the spaced runs (design notes). With every block extracted: 3.00, 3.74 and 3.02 % for 1, 4 and 8 pF, codes unchanged (``make codes``).
   * - 24
     - Low-power mode at ff_hot. With the tails and sinks at a third, every gm falls by about 0.53 while the nulling resistors stay, so the buffer lands near 50° and the reset loop at 8 pF near 49°.
     - The buffer and reset margins fail in the low-power mode.
     - Each nulling resistor becomes two rppd sections, the second shorted by a transmission gate while ``lp`` is low: 7.21 and 8.60 kΩ in the reset branch, 15.9 kΩ growing to 28.8 kΩ in the buffer, so that Rz·gm holds within 3 % between the modes. The bias cell's cascode line was reworked so that every sink stays in saturation with ``lp`` high.
     - Sign-off run of commit 49e4b85 with ``lp`` high, every corner, every block extracted: reset_pm_lp at least 59.1° (ff_hot, 8 pF), buffer_pm_lp at least 65.7° (ff_hot), phase_margin_lp 67.4 to 70.9° with pole_q_lp 0.605 to 0.671, settling_lp at most 0.644 us (ss_hot, 8 pF), conversion_lp_tt 0.9867 to 0.9868 V, power_lp 0.179 mW at tt. ``signoff/readout.toml``: macro_settling_lp at most 0.645 us. With the resistors left single, the schematics gave 47.9° (reset, 8 pF) and 51.1° (buffer) at ff_hot. The planted switch on the wrong polarity of ``lp`` drops buffer_pm_lp to 49.8° at ff_hot.
   * - 25
     - A programmable Cref with an 8 pF sensor and 7 pF of Cref puts about 16.7 pF on the summing node, where code 0 gives Q about 0.50 at tt and 0.48 at ss_cold and the reset loop falls to about 47°. An unselected Cref unit would still load sens.
     - No code qualifies above about 14 pF on sens.
     - The Cref range stays within what the bank reaches, unselected units are parked on sens, and Crst and Rz are sized for the largest load.
     - Not built: the programmable Cref does not exist yet, so no run covers this row.
   * - 26
     - The loop benches instantiate ``readout``, while a configuration of the flat macro joins vo and fb, so no run would put the top-level routing under the loop and phase-gap rows. The phase gap has the least margin, on bench loads of 50 to 300 fF where the drawn gates are 6 to 41 fF.
     - Loop and timing rows never judged on the assembly.
     - The clktiming bench loads each phase net with the gates that it drives in the drawn blocks and a route estimate of 0.15 fF/um. The readout is drawn as one macro (``layout/readout.tcl``). ``signoff/readout.toml`` lists its stubbed ``readout`` cell, flat, so that the loop benches still break vo and fb on the full extraction, and runs the conversion, the zero-input residue, the three loop benches and the phase gaps, which the conversion reads on the macro's own phase nets with ``nul`` high. ``signoff/macro.toml`` lists ``tusqo``, the same layout with the two straps, for DRC, LVS, its LEF, its area and the residue.
     - ``signoff run signoff/readout.toml`` at commit e3a6bf9, every row at the five corners on the full extraction of the macro: settling at most 0.342 us (ss_hot, 8 pF), residue −0.50 to −1.51 mV, amplify phase margin 67.1 to 70.7° with Q 0.610 to 0.676, reset loop at least 58.8° (ff_hot, 8 pF), buffer at least 63.0° (ff_hot), least phase gap 12.00 ns (ff_cold). ``signoff run signoff/macro.toml`` at the same commit: no DRC error, LVS match, LEF true to the layout, residue −0.50 to −1.51 mV, 35,820 um². The planted shield tied to rst moves the residue to +13.5 to +19.1 mV at every corner. The clean-clone CI run at commit 40e6d2f gave the same figures. clktiming with the drawn loads: 11.1 ns on the schematic and 12.07 ns with clkgen extracted, at ff_cold (``signoff run signoff/clkgen.toml``).
   * - 27
     - Once scnet is drawn, a planted swap of ref_p and ref_pb that patches only the schematic leaves the extraction unchanged, so LVS breaks and no figure moves, or conversion_nul_tt reads 0.999 V and the fault escapes.
     - A planted fault stops testing its row.
     - The patch changes ``layout/scnet.tcl`` and ``xschem/scnet.sch`` alike, and its entry builds both with ``make netlist layout``.
     - [[fault]] in ``signoff/tusqo.toml``: caught by conversion_nul_tt, 1.649 V at tt with the fault (limit 0.97 to 1.03 V), 0.982 V without it.
   * - 28
     - ``signoff run signoff/tusqo.toml`` typed in a shell whose python3 has no numpy or control, after ``make venv``: the trim and model command benches call ``python3`` from the PATH, fail on the import, and the verdict is SIGNOFF FAIL, although ``make test`` passes.
     - The sign-off that the README names fails for a user who runs it directly.
     - Every command bench runs through ``benches/run-python``, which executes ``build/venv/bin/python3`` whatever the PATH and stops with an error naming ``make venv`` when that environment is missing. The README's sign-off section says how to run it by hand.
     - pytest of the launcher with a decoy python3 first on PATH, with no environment and with an unfinished one. ``signoff run signoff/tusqo.toml`` with PATH=/usr/local/bin:/usr/bin:/bin, an empty HOME and the stock python3, which lacks control: SIGNOFF PASS at commit 70e58dd, after 478 s on 8 cores.
   * - 29
     - The drawn hold switches couple vo into the hold node by 2.0 fF, so the held output moves about 1.75 mV per volt of vo as vo returns to vref in the hold, a gain error near 0.2 % against the track-and-hold budget of 0.05 %.
     - Output gain error four times its budget.
     - The hold gate is sized to the 10 ns R·C rule and no larger (one 0.8 um NMOS and one 1.6 um PMOS finger with half-size dummies, 8.98 ns at ss_hot), and vo and the hold node reach it from opposite sides.
     - feedthrough bench in ``signoff/th.toml``, row hold_feedthrough (at most 0.5 mV/V, every corner): 0.259 to 0.311 mV/V, against 1.845 to 2.193 mV/V on the old gate. Extracted coupling 0.272 fF against 1.999 fF. Held step at tt 0.9869 V against 0.9856 V. pedestal −0.118 to −0.194 mV.
   * - 30
     - A sine of 10 mV peak on vdd during three conversions of the 8 pF sensor: near 1 MHz the reset-phase follower has little loop gain, the ripple it leaves on the summing node is frozen when reset opens and multiplied by 1 + Ctot/Cf, and the results move by tens of millivolts.
     - A readout beside a switching supply reads its ripple.
     - The single-ended macro measures and states its supply rejection in both power modes. No limit is set on it here.
     - The ripple bench at the five corners in both power modes (commit 49e4b85): at 1 MHz the held results move by up to 50.7 mV at tt and 55.9 mV at ff_hot at full power, and by up to 84.1 and 99.3 mV with ``lp`` high. At the same two corners 5.0 to 10.0 mV at 100 kHz and 10.9 to 17.0 mV at 10 MHz, and over the five corners up to 10.8 mV at 100 kHz and 23.6 mV at 10 MHz. ``make ripple`` (tt and ff_hot, commit 6b08cac) gave the same figures within 0.1 mV. The datasheet gives the table, the design notes the cause and the remedies.
   * - 31
     - Range-edge sensors, a ring on the ±1 mV band: model settling 19.8 % off.
     - Misses the model's 15 %.
     - Hold switch, buffer slew, swept stage curves in the model.
     - ``model_agreement_edges``: 19.3 %, out of reach after three attempts.
