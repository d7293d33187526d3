# Model at the range edges, attempt 3

Change: attempt 2, with the first stage's transfer fitted to its measured value at 10 MHz (at tt 0.986 of gmd and −9.0°, where the doublet from the 1 MHz phase gives 0.965 and −8.6°) in place of the doublet. The 10 MHz values came from a variant of `benches/port_core.sp` that printed the tenth AC point, run at the five corners and not kept.

Runs: the model variant, a scratch copy of `tusqo/model.py` that is not kept, was set against the transistor figures of the model bench's edge sensors and of `make confirm` on the code ranges of attempt 2.

| row | figure |
|---|---|
| model_agreement_edges | 20.80 % (tt, 3.219 pF on code 2) |
| confirm_model_agreement, 215 runs | 7 above 15 %, worst 20.5 % (ff_hot, 2.488 pF with no pad on code 3) |

Result: not met and worse than attempt 2, so not kept. Less phase lag in the first stage damps the last ring further, where the transistors ring higher than the model already.
