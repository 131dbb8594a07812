# lark_ppcla: decay of the storage node without feedback

Written by `python -m lark_prescaler.study.retention_decay`, 2026-12-20, on commit
60838a1 (a clean tree), ngspice-45.

## 1. What was run

1. A copy of the tracked tree with the planted fault "the latch feedback pass
   gate removed" (tests/faults/ppcla_feedback_removed.patch) applied; its lark_ppcla rebuilt and extracted by
   `signoff extract` in the copy.
2. Deck: benches/ppcla_decay.sp, the drive of the retention row: a 300 ps pulse stores 1 in
   one latch and 0 in the other; P then stays 0 and each D turns against the
   stored value at 1.02 ns. Maximum step 2 ns in the hold.
3. Corner: ss (mos_ss, 1.08 V, 125 C), the
   leakiest corner of the cells configuration.

## 2. Figures

| figure | value | unit |
|---|---|---|
| output that holds 1 crosses vdd/2 | 100197.0 | ns |
| output that holds 0 crosses vdd/2 | 11266.7 | ns |
| decay time (the sooner, from D turning) | 11265.7 | ns |
| retention row's hold / decay time | 13 | - |

The retention row holds for 151 us (benches/ppcla_retention.sp), 13 times this decay
time; at least 10 are asked.

Not run: other corners (the window corners ff_hot and ss_cold come with the
window configuration), mismatch samples.
