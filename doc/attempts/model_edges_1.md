# Model at the range edges, attempt 1

Change: the port runs measure the hold switch as R in series with C at nine vo levels and the buffer's slew rates each way (`benches/port_hold.sp`), and the static currents of the pair against its input and of the output stage against c1 (`benches/port_core.sp`). The transient puts the hold node behind its switch, the buffer as a slew-limited integrator ahead of its output pole, and the pair and the stage on their swept curves scaled to the AC gm. The AC loop carries the hold branch with R at vref.

Runs: the model bench at the five corners (`make model`, model_agreement_edges and model_agreement). The confirmation sensors of the earlier code ranges (`doc/confirm.md` of commit 6b08cac, transistor figures as recorded there) were predicted with the same parameters by a scratch script that is not kept.

| row | figure |
|---|---|
| model_agreement_edges, worst of 2.113 pF on code 3 and 3.219 and 3.3 pF on code 2 over the five corners | 19.85 % (tt, 2.113 pF on code 3) |
| model_agreement, table sensors | at most 1.5 % |
| confirm_model_agreement, on the confirmation sensors of the earlier code ranges | 22 of 195 runs above 15 %, worst 19.9 % |

Result: not met. The table sensors agree far better than before (8.7 %), but near a ring crossing the model's last ring is about a fifth lower than the transistors'.
