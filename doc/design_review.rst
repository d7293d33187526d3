Design review
=============

The table holds the faults that were found in the plan before any circuit was built, and a second set of cases found in the plan later. Each row gives the failing case as it was found on the plan, its severity, the fix that went into the plan or the design, and the bench or run that covers it with its result so far. Results are from ``signoff run signoff/tusqo.toml`` on the schematics unless a row says otherwise.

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
     - resetloop at 1, 4 and 8 pF, every corner: at least 59.6° (ff_hot, 8 pF). The conversion's held step carries any reset residue: 0.999 V at tt.
   * - 2
     - Code speed-up at 8 pF. With a fast OTA and 0.1 us of delay that no code shortens, the ratio of own-code to 1 pF-code settling comes out at 0.43 to 0.50.
     - Misses the code speed-up row.
     - Falling clock to excitation within 40 ns, p2 = gmo/CL of about 8·10⁷ rad/s, a trim that prefers codes whose settling is insensitive to Cc. The first cut still gave 0.431, and a second pass widened the input pair's linear range and cut the fixed part of the bank to 0.24 pF.
     - speedup at tt: 0.338. clktiming: falling clock to excitation 15.6 ns at tt.
   * - 3
     - Each track starts with the 1 pF hold capacitor up to 1 V away from vo. A buffer on 25 uA with the large Miller capacitor that a unity-gain buffer needs slews at 2 to 6 V/us, which lands in the settling time.
     - Degrades settling and feeds case 2.
     - The buffer runs at about 65 uA with a 0.6 pF Miller capacitor and a 15 kΩ rppd nulling resistor. The conversion bench measures at ``out`` with the hold capacitor starting once a full step away and once at the previous result, and takes the worse.
     - bufferloop, every corner: at least 67.1°. conversion: settling at most 0.289 us (ss_hot, 8 pF).
   * - 4
     - The bench's settling contains the clock-to-excitation delay, slewing, the buffer and the hold start, and jumps where a ring crosses the band edge. A bare two-pole model is 21 to 42 % low.
     - Misses the model agreement row.
     - The model is to predict the bench's own quantity. The trim prefers codes whose settling moves by less than 5 % for ±5 % of Cc.
     - The model is not built yet, and the row is on the pending list. The trim's table shows the chosen codes moving by 3.0 to 4.2 %.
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
     - noise at 8 pF, every corner: at most 1.31 mV (ff_hot), an estimate.
   * - 8
     - Settling and phase margin respond to the layout's capacitance, but only the DC gain was planned to run on the extracted core. About 60 fF between c1 and vo moves the 8 pF code's Cc by a quarter, so the extracted core could ship out of limits while every schematic row passes.
     - Binding rows unjudged after extraction.
     - ``signoff/core.toml`` is to run the conversion and the loop gain with the extracted core inside ``tusqo`` and ``readout`` for 1, 4 and 8 pF at every corner, besides the DC gain, and the tt codes are to be confirmed on the extracted core.
     - Not built yet, since the core is not drawn. It stands on the pending list.
   * - 9
     - Every bench ties ``nul`` low, so a swapped Cref phase or a missing ``nul`` gate changes no figure. With ``nul`` high at 4 pF the step would then be 1.67 V in place of 1.0 V and drive vo out of range.
     - The reference subtraction is never simulated.
     - The conversion bench takes ``nul`` as a parameter and sets vexl for a 1 V step with ``nul`` high. Two project rows hold that step to the tt and corner windows of the main conversion rows.
     - conversion_nul at 4 pF: 0.999 V at tt, 0.878 to 1.147 V over the corners.
