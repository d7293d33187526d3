# Crossings of the corner ranges

The five sign-off corners pair slow transistors with the low supply and the largest passives, and fast transistors with the high supply and the smallest. `make crossings` runs the readout's benches once more at the crossings of those ranges, outside CI, with every block extracted. The corners are set in `signoff/crossings/crossings.toml`, which adds them to the sign-off configuration.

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

From `make crossings` on 2026-12-25 at commit 746bdc7, with every block extracted, over the seven crossings (clktiming, dc_gain, offset without mismatch, bufferloop, loopgain, resetloop, conversion, conversion_nul and residue). It took 110 s with 8 workers.

| row | limit | range over the crossings | worst at |
|---|---|---|---|
| settling | at most 1.5 us | 0.227 to 0.321 us | fs_low_hot, 8 pF |
| amplify-phase phase margin | 55 to 80° | 66.4 to 72.2° | ss_best_passives, 8 pF |
| pole Q | 0.5 to 0.707 | 0.581 to 0.690 | fs_high_cold, 4 pF |
| DC gain | at least 68 dB | 86.6 to 97.1 dB | fs_low_hot |
| reset-phase phase margin | at least 45° | 59.5 to 82.9° | ff_low_hot, 8 pF |
| buffer phase margin | at least 55° | 62.8 to 73.2° | ff_low_hot |
| phase generator gap | at least 10 ns | 12.9 to 17.8 ns | ss_best_passives |
| falling clock to excitation | at most 40 ns | 14.4 to 19.1 ns | ff_worst_passives |
| held step | 0.85 to 1.15 V | 0.898 to 1.093 V | ff_worst_passives, 8 pF |
| held step with `nul` high, 4 pF | 0.85 to 1.15 V | 0.865 to 1.126 V | ff_worst_passives |
| zero-input residue, 4 pF | within ±3 mV | −0.62 to −1.40 mV | sf_high_cold |
| power | at most 0.6 mW | 0.423 to 0.518 mW | ff_worst_passives |

The systematic offset (offset bench without mismatch) was 0.05 to 0.14 mV.

Every row holds at every crossing. The tt windows of the held step (0.97 to 1.03 V) are missed at the three crossings with bcs or wcs capacitors, as they are at the sign-off corners, because Cf follows the capacitor corner and the bench sensor does not, so `make crossings` ends with an error on those two rows. They hold at the sf and fs crossings.

The phase gap is least at ss_best_passives (12.9 ns), where the small delay capacitors meet slow transistors, and at the crossings with fast transistors it stays at 13.5 ns or more, against 12.07 ns at ff_cold among the sign-off corners. The pole Q of the 4 pF sensor on its code reaches 0.690 at fs_high_cold and stays under 0.707.

An earlier run of the crossings, on the schematic core, lost the operating point of the loop-gain and buffer-loop benches at sf_high_cold and ss_best_passives. The cause and the fix are in the design notes.
