# lark_pgen: delay of the delay inverter against its channel length

Written by `python -m lark_prescaler.study.delay_vs_length`. The sweep of
"Saving power and area with multi-bit pulsed latches", section 4.1, Table 4.1,
repeated on lark_pgen's double-stacked delay inverter with sg13_lv devices.
The sweep is schematic-level, with no wiring parasitics. Beside each point, the same
bench runs on the cell drawn at that length and extracted.

## 1. What was run

1. Circuit: lark_pgen from its circuit and `cells/lark_pgen/sizing.toml`, written as an
   ngspice subcircuit of the kit's sg13_lv_nmos and sg13_lv_pmos, with only the delay
   inverter's length delay.l changed (drawn: 0.25 um, depth 2).
   Its stack devices are 0.30 um (NMOS) and 0.40 um (PMOS) wide. Its load is
   the NAND input it drives in the cell, MNB (0.74 um) and MPB (0.60 um) at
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
| 0.130 | 51.9 | 56.9 | 72.2 | 83.7 | 78.1 | 88.6 | 106.7 | 127.4 |
| 0.250 (drawn) | 65.7 | 71.7 | 145.6 | 167.7 | 104.0 | 116.8 | 215.5 | 252.9 |
| 0.260 | 67.1 | 73.2 | 151.9 | 174.9 | 106.6 | 119.7 | 225.4 | 264.2 |
| 0.390 | 92.7 | 100.3 | 242.9 | 279.0 | 153.3 | 169.6 | 366.7 | 427.0 |
| 0.520 | 128.5 | 138.8 | 347.6 | 397.7 | 217.2 | 239.4 | 530.1 | 613.8 |
| 0.650 | 171.4 | 193.4 | 465.4 | 580.8 | 292.1 | 337.3 | 712.9 | 900.0 |
| 0.780 | 220.5 | 248.6 | 596.4 | 738.7 | 375.0 | 433.6 | 913.0 | 1149.5 |
| 0.910 | 274.5 | 310.4 | 740.8 | 908.0 | 464.8 | 537.5 | 1128.8 | 1413.0 |
| 1.040 | 332.2 | 376.6 | 898.5 | 1088.7 | 561.5 | 646.6 | 1360.7 | 1687.8 |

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
| 1 | 60 | 7.705 | 1.00 | 0.13 | 62.0 | 1.00 | 92.4 | 1.00 |
| 2 | 120 | 17.56 | 2.28 | 0.26 | 109.5 | 1.77 | 166.0 | 1.80 |
| 3 | 180 | 26.99 | 3.50 | 0.39 | 167.8 | 2.70 | 260.0 | 2.81 |
| 4 | 240 | 36.65 | 4.76 | 0.52 | 238.0 | 3.84 | 373.6 | 4.04 |
| 5 | 300 | 47.04 | 6.11 | 0.65 | 318.4 | 5.13 | 502.5 | 5.44 |

t_p = (t_fall + t_rise) / 2. From L_min to 5 L_min the delay rises 5.13 x at tt and 5.44 x at ss,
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
| tt | 0.130 | 60.95 | 1.889 | 0.689 | 42.3 | 51.9 | 0.814 |
| tt | 0.250 | 53.55 | 1.916 | 1.361 | 61.2 | 65.7 | 0.932 |
| tt | 0.260 | 52.76 | 1.918 | 1.415 | 63.2 | 67.1 | 0.941 |
| tt | 0.390 | 42.73 | 1.942 | 2.121 | 95.1 | 92.7 | 1.026 |
| tt | 0.520 | 35.15 | 1.969 | 2.826 | 136.4 | 128.5 | 1.062 |
| tt | 0.650 | 29.71 | 1.998 | 3.529 | 186.1 | 171.4 | 1.085 |
| tt | 0.780 | 25.67 | 2.029 | 4.226 | 243.6 | 220.5 | 1.105 |
| tt | 0.910 | 22.59 | 2.060 | 4.916 | 308.8 | 274.5 | 1.125 |
| tt | 1.040 | 20.16 | 2.092 | 5.597 | 381.4 | 332.2 | 1.148 |
| ss | 0.130 | 31.89 | 1.627 | 0.595 | 69.7 | 78.1 | 0.892 |
| ss | 0.250 | 27.00 | 1.650 | 1.146 | 103.5 | 104.0 | 0.996 |
| ss | 0.260 | 26.53 | 1.652 | 1.190 | 107.1 | 106.6 | 1.004 |
| ss | 0.390 | 20.92 | 1.672 | 1.762 | 164.1 | 153.3 | 1.071 |
| ss | 0.520 | 16.95 | 1.696 | 2.331 | 237.6 | 217.2 | 1.094 |
| ss | 0.650 | 14.19 | 1.721 | 2.897 | 325.4 | 292.1 | 1.114 |
| ss | 0.780 | 12.19 | 1.747 | 3.457 | 426.8 | 375.0 | 1.138 |
| ss | 0.910 | 10.69 | 1.774 | 4.006 | 541.0 | 464.8 | 1.164 |
| ss | 1.040 | 9.51 | 1.801 | 4.543 | 667.1 | 561.5 | 1.188 |

At the drawn length and tt, Q_load alone, C_load V / (2 I_on) with C_load = Q_load /
(vdd / 2) = 3.194 fF, gives 35.8 ps, 0.545 of t_fall. The coupled charge Q_CK grows
with the gate area of the delay devices, so without it the estimate falls further
behind as L grows. I_on at V_CKD = vdd/2 is 48.10 uA, 90% of I_on.

C_CKD and C_M at the drawn length, tt:

| V_CKD (V) | C_CKD (fF) | V_CK (V) | C_M (fF) |
|---|---|---|---|
| 1.200 | 2.764 | 0.000 | 1.397 |
| 1.150 | 2.762 | 0.100 | 1.397 |
| 1.100 | 2.760 | 0.200 | 1.422 |
| 1.050 | 2.759 | 0.300 | 1.670 |
| 1.000 | 2.759 | 0.400 | 1.725 |
| 0.950 | 2.762 | 0.500 | 1.548 |
| 0.900 | 2.773 | 0.600 | -1.285 |
| 0.850 | 2.806 | 0.700 | 1.597 |
| 0.800 | 2.870 | 0.800 | 1.440 |
| 0.750 | 2.972 | 0.900 | 1.109 |
| 0.700 | 3.146 | 1.000 | 0.910 |
| 0.650 | 3.600 | 1.100 | 0.916 |
| 0.600 | 9.946 | 1.200 | 0.926 |

The NAND's trip point shows as one point in each column (C_CKD near vdd/2, C_M
near CK = vdd/2), where PN swings and couples back through MNB and MPB. The
trapezoids weigh it by one step.

Verdict: PASS: every run gave a figure, each delay rises with the length and every hand estimate is within its band.

Not run: the hand estimate on the extracted netlists, the window corners, mismatch
samples, and stack depths other than the drawn 2.

## 5. The run

- Command: `python -m lark_prescaler.study.delay_vs_length` (`make studies`)
- Date: 2026-12-20 15:52 UTC
- Tree: `60838a1`, no uncommitted changes (study reports excepted)
- Run folders: `build/studies/delay_vs_length/<corner>/<delay.l>/`, `<delay.l>_hand/dc`, `ac`,
  `<delay.l>_extracted/`, and the drawn copies in `copies/<delay.l>/` (not committed).
- Plot: `reports/studies/delay_vs_length.svg`, written by the same run with matplotlib.
