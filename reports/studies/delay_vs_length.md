# lark_pgen: delay of the delay inverter against its channel length

Written by `python -m lark_prescaler.study.delay_vs_length`. The sweep of
"Saving power and area with multi-bit pulsed latches", section 4.1, Table 4.1,
repeated on lark_pgen's double-stacked delay inverter with sg13_lv devices.
The sweep is schematic-level, with no wiring parasitics. Beside each point, the same
bench runs on the cell drawn at that length and extracted.

## 1. What was run

1. Circuit: lark_pgen from its circuit and `cells/lark_pgen/sizing.toml`, written as an
   ngspice subcircuit of the kit's sg13_lv_nmos and sg13_lv_pmos, with only the delay
   inverter's length delay.l changed (drawn: 0.30 um, depth 2).
   Its stack devices are 0.30 um (NMOS) and 0.40 um (PMOS) wide. Its load is
   the NAND input it drives in the cell, MNB (0.92 um) and MPB (0.60 um) at
   l = 0.13 um; P and PN are unloaded. No wiring parasitics: junction areas
   are the model's own from the widths.
2. Lengths: k x 0.13 um for k = 1 to 8, and the drawn length.
3. Models: `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`; corners from `signoff/lark.limits.toml`:

   | corner | model section | vdd (V) | temp (C) |
   |---|---|---|---|
   | tt | mos_tt | 1.20 | 25 |
   | ss | mos_ss | 1.08 | 125 |

4. Stimulus: CK from an ideal PWL source with 40 ps linear edges (0 to 100%), the
   pgen_pulse bench's, rising at 0.5 and 10.5 ns and falling at 5.5 and
   15.5 ns. The second edge of each sense is measured, so the first settles the
   stack's inner nodes.
5. Figures: t_fall from CK rising to CKD falling, which ends the pulse, and t_rise from CK
   falling to CKD rising, both at vdd/2. A run whose CKD is not within
   1% of vdd of its rail just before each measured edge and at the end is an error.
   The delay depends on where CKD starts: with 2.5 ns phases (the study on the tree of
   eed3026), CKD started at 91% of vdd at 1.04 um and ss, and t_fall read 517.7 ps.
6. Extracted: at each length the generator draws lark_pgen in a copy of the tracked
   tree with only delay.l changed in its sizing file. `signoff run signoff/lark.toml --only
   drc,lvs` must pass every lark_pgen item of the copy, the other cells as built.
   `signoff extract` then writes its netlist, and the same bench runs on it. The drawn
   length's copy is the cell of `build/extracted/lark_pgen.spice`.
7. Simulator: ngspice-45, `.tran 1p 20.5n 0 1p`, one thread, one run folder a run.

## 2. Figures

| delay.l (um) | tt t_fall (ps) | tt t_fall, extracted (ps) | tt t_rise (ps) | tt t_rise, extracted (ps) | ss t_fall (ps) | ss t_fall, extracted (ps) | ss t_rise (ps) | ss t_rise, extracted (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.130 | 54.3 | 61.5 | 76.8 | 92.0 | 82.0 | 96.4 | 113.7 | 140.4 |
| 0.260 | 70.4 | 79.2 | 161.4 | 191.8 | 112.3 | 130.0 | 238.9 | 289.1 |
| 0.300 (drawn) | 77.9 | 87.0 | 189.4 | 224.5 | 125.9 | 144.3 | 281.9 | 339.9 |
| 0.390 | 98.4 | 109.5 | 257.7 | 305.0 | 162.8 | 185.9 | 387.7 | 465.4 |
| 0.520 | 135.6 | 150.8 | 368.6 | 434.9 | 229.4 | 260.8 | 559.8 | 668.6 |
| 0.650 | 180.3 | 208.2 | 493.5 | 628.1 | 307.3 | 364.3 | 752.5 | 969.3 |
| 0.780 | 231.2 | 266.3 | 632.5 | 798.7 | 393.4 | 466.0 | 963.7 | 1237.8 |
| 0.910 | 287.3 | 331.0 | 785.7 | 980.8 | 486.7 | 574.4 | 1191.6 | 1520.9 |
| 1.040 | 347.1 | 400.4 | 952.3 | 1173.7 | 586.6 | 687.1 | 1436.4 | 1816.2 |

Check, each delay rising with the length at each corner: passed.

![delay against length](delay_vs_length.svg)

## 3. Beside the thesis

The thesis sweeps a simple inverter of two transistors in a 65 nm process
from 60 to 300 nm. Its Table 4.1 gives a few values from the graph of its
Figure 4.7, and it names neither the edge, the load nor the input's edge. Here
the delay inverter is double-stacked, so the comparison is of the trend: each
delay over the delay at the least length, 60 nm there and 0.13 um here.

| L / L_min | thesis L (nm) | thesis delay (ps) | thesis ratio | delay.l (um) | tt t_p (ps) | tt ratio | ss t_p (ps) | ss ratio |
|---|---|---|---|---|---|---|---|---|
| 1 | 60 | 7.705 | 1.00 | 0.13 | 65.6 | 1.00 | 97.9 | 1.00 |
| 2 | 120 | 17.56 | 2.28 | 0.26 | 115.9 | 1.77 | 175.6 | 1.79 |
| 3 | 180 | 26.99 | 3.50 | 0.39 | 178.0 | 2.72 | 275.3 | 2.81 |
| 4 | 240 | 36.65 | 4.76 | 0.52 | 252.1 | 3.85 | 394.6 | 4.03 |
| 5 | 300 | 47.04 | 6.11 | 0.65 | 336.9 | 5.14 | 529.9 | 5.42 |

t_p = (t_fall + t_rise) / 2. From L_min to 5 L_min the delay rises 5.14 x at tt and 5.42 x at ss,
the thesis's 6.11 x.

## 4. Hand estimate

t_hand = (Q_load + Q_CK) / I_on, the time the NMOS stack takes to pull CKD from vdd to
vdd/2 at its saturation current, for t_fall. Each part comes from runs on the same
schematic with CKD held by a source:

- I_on: DC, CK = vdd, the stack's current at V_CKD = vdd.
- Q_load: the integral of C_CKD dV from vdd down to vdd/2, C_CKD from .ac at 100 MHz
  at 13 bias points (CK = vdd), by trapezoids. This is C_load V / 2.
- Q_CK: the charge CK's rising edge couples into CKD through the delay devices' gates
  and the NAND, the integral of C_M dV_CK from 0 to vdd with CKD at vdd, C_M from the
  same .ac at 13 bias points of CK.

Band: 1/1.5 <= t_hand / t_fall <= 1.5, which a factor of 2 either way leaves. It is
asked of every length at both corners.

| corner | delay.l (um) | I_on (uA) | Q_load (fC) | Q_CK (fC) | t_hand (ps) | t_fall (ps) | t_hand / t_fall |
|---|---|---|---|---|---|---|---|
| tt | 0.130 | 60.95 | 1.995 | 0.855 | 46.8 | 54.3 | 0.861 |
| tt | 0.260 | 52.76 | 2.025 | 1.581 | 68.3 | 70.4 | 0.970 |
| tt | 0.300 | 49.51 | 2.032 | 1.798 | 77.3 | 77.9 | 0.993 |
| tt | 0.390 | 42.73 | 2.049 | 2.287 | 101.5 | 98.4 | 1.032 |
| tt | 0.520 | 35.15 | 2.076 | 2.992 | 144.2 | 135.6 | 1.063 |
| tt | 0.650 | 29.71 | 2.105 | 3.695 | 195.2 | 180.3 | 1.083 |
| tt | 0.780 | 25.67 | 2.136 | 4.392 | 254.2 | 231.2 | 1.100 |
| tt | 0.910 | 22.59 | 2.167 | 5.082 | 320.9 | 287.3 | 1.117 |
| tt | 1.040 | 20.16 | 2.199 | 5.763 | 395.0 | 347.1 | 1.138 |
| ss | 0.130 | 31.89 | 1.739 | 0.687 | 76.1 | 82.0 | 0.928 |
| ss | 0.260 | 26.53 | 1.763 | 1.283 | 114.8 | 112.3 | 1.022 |
| ss | 0.300 | 24.66 | 1.769 | 1.459 | 130.9 | 125.9 | 1.040 |
| ss | 0.390 | 20.92 | 1.784 | 1.854 | 173.9 | 162.8 | 1.068 |
| ss | 0.520 | 16.95 | 1.807 | 2.424 | 249.6 | 229.4 | 1.088 |
| ss | 0.650 | 14.19 | 1.832 | 2.990 | 339.8 | 307.3 | 1.106 |
| ss | 0.780 | 12.19 | 1.858 | 3.549 | 443.5 | 393.4 | 1.127 |
| ss | 0.910 | 10.69 | 1.885 | 4.099 | 560.1 | 486.7 | 1.151 |
| ss | 1.040 | 9.51 | 1.913 | 4.636 | 688.6 | 586.6 | 1.174 |

At the drawn length and tt, Q_load alone, C_load V / (2 I_on) with C_load = Q_load /
(vdd / 2) = 3.386 fF, gives 41.0 ps, 0.527 of t_fall. The coupled charge Q_CK grows
with the gate area of the delay devices, so without it the estimate falls further
behind as L grows. I_on at V_CKD = vdd/2 is 44.64 uA, 90% of I_on.

C_CKD and C_M at the drawn length, tt:

| V_CKD (V) | C_CKD (fF) | V_CK (V) | C_M (fF) |
|---|---|---|---|
| 1.200 | 3.126 | 0.000 | 1.636 |
| 1.150 | 3.124 | 0.100 | 1.636 |
| 1.100 | 3.121 | 0.200 | 1.693 |
| 1.050 | 3.119 | 0.300 | 1.932 |
| 1.000 | 3.118 | 0.400 | 2.023 |
| 0.950 | 3.121 | 0.500 | 1.725 |
| 0.900 | 3.131 | 0.600 | 0.804 |
| 0.850 | 3.163 | 0.700 | 1.905 |
| 0.800 | 3.226 | 0.800 | 1.683 |
| 0.750 | 3.324 | 0.900 | 1.232 |
| 0.700 | 3.483 | 1.000 | 1.004 |
| 0.650 | 3.853 | 1.100 | 1.011 |
| 0.600 | 6.572 | 1.200 | 1.022 |

The NAND's trip point shows as one point in each column (C_CKD near vdd/2, C_M
near CK = vdd/2), where PN swings and couples back through MNB and MPB. The
trapezoids weigh it by one step.

Verdict: PASS: every run gave a figure, each delay rises with the length and every hand estimate is within its band.

Not run: the hand estimate on the extracted netlists, the window corners, mismatch
samples, and stack depths other than the drawn 2.

## 5. The run

- Command: `python -m lark_prescaler.study.delay_vs_length` (`make studies`)
- Date: 2026-12-21 05:02 UTC
- Tree: `d6f7225`, no uncommitted changes (study reports excepted)
- Run folders: `build/studies/delay_vs_length/<corner>/<delay.l>/`, `<delay.l>_hand/dc`, `ac`,
  `<delay.l>_extracted/`, and the drawn copies in `copies/<delay.l>/` (not committed).
- Plot: `reports/studies/delay_vs_length.svg`, written by the same run with matplotlib.
