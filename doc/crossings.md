# Crossings of the corner ranges

The five sign-off corners pair slow transistors with the low supply and the largest passives, and fast transistors with the high supply and the smallest. `make crossings` runs every block's benches once more at the crossings of those ranges, outside CI, with the extracted core and the other blocks on their schematics. The corners are set in `signoff/crossings/crossings.toml`, which adds them to the sign-off configuration.

| crossing | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_low_hot | ff | 3.0 V | 85 °C | bcs |
| sf_low_hot | sf | 3.0 V | 85 °C | typ |
| sf_high_cold | sf | 3.6 V | −40 °C | typ |
| fs_low_hot | fs | 3.0 V | 85 °C | typ |
| fs_high_cold | fs | 3.6 V | −40 °C | typ |
| ss_best_passives | ss | 3.0 V | −40 °C | bcs |
| ff_worst_passives | ff | 3.6 V | 85 °C | wcs |

## Results

From `make crossings` on 2026-12-25 at commit e8fa541, with the extracted core inside the readout and the other blocks on their schematics, over the seven crossings (clktiming, dc_gain, offset without mismatch, bufferloop, loopgain, resetloop, conversion and conversion_nul). It took 136 s with 6 workers.

| row | limit | range over the crossings | worst at |
|---|---|---|---|
| settling | at most 1.5 us | 0.214 to 0.330 us | fs_low_hot, 8 pF |
| amplify-phase phase margin | 55 to 80° | 66.5 to 72.8° | ss_best_passives, 8 pF |
| pole Q | 0.5 to 0.707 | 0.569 to 0.690 | ff_worst_passives, 4 pF |
| DC gain | at least 68 dB | 86.6 to 97.1 dB | fs_low_hot |
| reset-phase phase margin | at least 45° | 59.5 to 83.0° | ff_low_hot, 8 pF |
| buffer phase margin | at least 55° | 67.1 to 78.8° | ff_low_hot |
| phase generator gap | at least 10 ns | 11.2 to 15.7 ns | ss_best_passives |
| falling clock to excitation | at most 40 ns | 13.5 to 17.9 ns | ff_worst_passives |
| held step | 0.85 to 1.15 V | 0.908 to 1.113 V | ff_low_hot, 1 pF |
| held step with `nul` high, 4 pF | 0.85 to 1.15 V | 0.877 to 1.1495 V | ff_low_hot |
| power | at most 0.6 mW | 0.378 to 0.464 mW | ff_worst_passives |

The systematic offset (offset bench without mismatch) was 0.07 to 0.14 mV.

Every row holds at every crossing. The tt windows of the held step (0.97 to 1.03 V) are missed at the three crossings with bcs or wcs capacitors, as they are at the sign-off corners, because Cf follows the capacitor corner and the bench sensor does not. They hold at the sf and fs crossings.

Note that the held step with `nul` high reaches 1.1495 V with best-case capacitors, 0.5 mV under the top of its window. The step is (vexh − vexl)·(Cx − Cref)/Cf, and with Cf and Cref both 10 % low it is 1.148 V for a 4 pF sensor, so the margin is set by the capacitor corner, not by the circuit.

The pole Q of the 4 pF sensor on its code reaches 0.690 at ff_worst_passives (fast transistors with the largest passives). It stays under 0.707, with less margin than at the sign-off corners.

An earlier run of the crossings, on the schematic core, lost the operating point of the loop-gain and buffer-loop benches at sf_high_cold and ss_best_passives. The cause and the fix are in the design notes.
