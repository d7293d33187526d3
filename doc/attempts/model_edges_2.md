# Model at the range edges, attempt 2

Change: attempt 1, with the pole of the first stage's mirror following its diode's current. The diode carries half the tail and half the pair's imbalance, and its gm goes with the square root of its current.

Runs: the model bench at the five corners (`make model`, commit 53e8186), `make curves` on its parameters, which redrew the code ranges, and `make confirm` on those ranges.

| row | figure |
|---|---|
| model_agreement_edges | 19.30 % (ss_hot, 3.3 pF on code 2) |
| model_agreement, table sensors | at most 1.17 % (ss_cold, 8 pF) |
| confirm_model_agreement, 215 runs | 4 above 15 %, worst 19.3 % (ss_hot, 3.3 pF with 0.5 pF pads on code 2), the other 211 within 7.1 % |

Result: not met, and kept as the model, since it gives the lowest worst figure of the three attempts and agrees within a few percent away from the ring crossings.
