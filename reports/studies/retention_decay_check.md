# lark_ppcla: decay without feedback, second method

Written by `python -m lark_prescaler.study.retention_decay_check`. A hand
calculation of the stored-0 decay time of lark_ppcla without its feedback pass
gate, compared with the transient of "lark_ppcla: decay of the storage node without feedback", section 2.

## 1. What was run

1. Netlist: the study's fault copy, `build/studies/retention_decay/copy/build/extracted/lark_ppcla.spice`, with s and qy
   brought out as ports. Bias of the stored-0 hold: D = vdd, P = 0, PN = vdd
   (input gate off), Q and fb free.
2. Corner ss: mos_ss of `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`, 1.08 V, 125 C.
3. Run trip: DC sweep of s, 0 to 1.08 V in 1 mV steps; V_trip where qy
   crosses vdd/2.
4. Run leak: the same sweep; I(V), the current from the cell into s, read at
   11 voltages from 0 to V_trip (each sweep point an operating point).
5. Run cap: .ac at 1 MHz, s = 0, on the devices alone (capacitor lines dropped)
   and on the whole netlist; C = -Im(i) / (2 pi f) of the source on s. The whole
   netlist must match the wiring sum plus the devices within 1%.
6. t_hand = integral from 0 to V_trip of C_s dV / I(V), 10 trapezoids, C_s at s = 0.
7. t_sim = tb_flip - 1.02 ns from the study's run. Agreement asked:
   1/1.5 <= t_hand / t_sim <= 1.5.
8. Simulator: ngspice-45, one thread, one run folder a run.

## 2. Figures

Capacitance of s:

| part | value (fF) |
|---|---|
| Cw4 (s to D) | 0.2738 |
| Cw9 (s to P) | 0.0621 |
| Cw12 (s to PN) | 0.0676 |
| Cw16 (s to Q) | 0.0074 |
| Cw20 (s to VDD) | 0.4139 |
| Cw23 (s to VSS) | 0.4323 |
| Cw25 (s to fb) | 0.0064 |
| Cw26 (s to qy) | 0.2999 |
| wiring, sum of 8 lines | 1.5634 |
| devices (.ac, devices alone) | 2.3519 |
| **C_s** | **3.9153** |
| whole netlist (.ac), cross-check | 3.9153 (0.00% from C_s) |

Current into s, s held:

| s (V) | I (pA) |
|---|---|
| 0.0000 | 342.88 |
| 0.0544 | 278.33 |
| 0.1089 | 254.75 |
| 0.1633 | 240.79 |
| 0.2178 | 229.29 |
| 0.2722 | 218.59 |
| 0.3267 | 208.31 |
| 0.3811 | 198.34 |
| 0.4356 | 188.63 |
| 0.4900 | 179.17 |
| 0.5445 | 169.89 |

| figure | value | unit |
|---|---|---|
| V_trip (qy at vdd/2) | 0.5445 | V |
| t_hand | 9.749 | us |
| t_sim (study, stored 0) | 11.266 | us |
| t_hand / t_sim | 0.865 | - |
| bounds | 0.667 .. 1.500 | - |

Verdict: PASS: within 1/1.5 .. 1.5.

Left out of the hand figure: the step of s when D turns (coupling through the
input gate and the wiring), the charge the forward inverter's gain adds near
V_trip, and the delay from qy to Q. Not run: the stored 1, other corners,
mismatch samples.

## 3. The run

- Date: 2026-12-20 15:37 UTC
- Tree: `60838a1`, no uncommitted changes (this report excepted)
- Run folders: `build/studies/retention_decay/check/trip`, `leak`, `cap` (not committed).
