# lark_pgen: delay of the delay inverter against its channel length

Written by `python -m lark_prescaler.study.delay_vs_length`. The sweep of
"Saving power and area with multi-bit pulsed latches", section 4.1, Table 4.1,
repeated on lark_pgen's double-stacked delay inverter with sg13_lv devices.
The figures are a trend from schematic-level decks, with no wiring parasitics.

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
   pgen_pulse bench's, rising at 0.5 and 5.5 ns and falling at 3 and
   8 ns. The second edge of each sense is measured, so the first settles the
   stack's inner nodes.
5. Figures: t_fall from CK rising to CKD falling, which ends the pulse, and t_rise from CK
   falling to CKD rising, both at vdd/2. A run whose CKD is not within
   10% of vdd of its rail just before each measured edge and at the end is an error.
6. Extracted: the same bench on `build/extracted/lark_pgen.spice` (`signoff extract`), the drawn cell
   only, to show what the wiring adds at the drawn length.
7. Simulator: ngspice-45, `.tran 1p 10.5n 0 1p`, one thread, one run folder a run.

## 2. Figures

| delay.l (um) | tt t_fall (ps) | tt t_rise (ps) | ss t_fall (ps) | ss t_rise (ps) |
|---|---|---|---|---|
| 0.130 | 51.8 | 71.9 | 77.8 | 106.1 |
| 0.250 (drawn) | 65.5 | 145.1 | 103.6 | 214.6 |
| 0.260 | 67.0 | 151.5 | 106.3 | 224.3 |
| 0.390 | 92.5 | 242.3 | 152.7 | 365.2 |
| 0.520 | 128.2 | 346.8 | 216.4 | 527.9 |
| 0.650 | 171.1 | 464.1 | 290.6 | 709.6 |
| 0.780 | 219.9 | 594.4 | 369.8 | 908.0 |
| 0.910 | 273.2 | 737.7 | 447.7 | 1121.1 |
| 1.040 | 328.4 | 893.8 | 517.7 | 1348.9 |
| 0.250, extracted | 71.5 | 167.3 | 116.5 | 252.0 |

Check, each delay rising with the length at each corner: passed.

![delay against length](delay_vs_length.svg)

## 3. Beside the thesis

The thesis sweeps a simple inverter of two transistors in onsemi 65 nm technology
from 60 to 300 nm. Its Table 4.1 gives a few values from the graph of its
Figure 4.7, and it names neither the edge, the load nor the input's edge. Here
the delay inverter is double-stacked, so the comparison is of the trend: each
delay over the delay at the least length, 60 nm there and 0.13 um here.

| L / L_min | thesis L (nm) | thesis delay (ps) | thesis ratio | delay.l (um) | tt t_p (ps) | tt ratio | ss t_p (ps) | ss ratio |
|---|---|---|---|---|---|---|---|---|
| 1 | 60 | 7.705 | 1.00 | 0.13 | 61.9 | 1.00 | 91.9 | 1.00 |
| 2 | 120 | 17.56 | 2.28 | 0.26 | 109.2 | 1.77 | 165.3 | 1.80 |
| 3 | 180 | 26.99 | 3.50 | 0.39 | 167.4 | 2.71 | 258.9 | 2.82 |
| 4 | 240 | 36.65 | 4.76 | 0.52 | 237.5 | 3.84 | 372.2 | 4.05 |
| 5 | 300 | 47.04 | 6.11 | 0.65 | 317.6 | 5.13 | 500.1 | 5.44 |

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
| tt | 0.130 | 60.95 | 1.889 | 0.689 | 42.3 | 51.8 | 0.816 |
| tt | 0.250 | 53.55 | 1.916 | 1.361 | 61.2 | 65.5 | 0.934 |
| tt | 0.260 | 52.76 | 1.918 | 1.415 | 63.2 | 67.0 | 0.943 |
| tt | 0.390 | 42.73 | 1.942 | 2.121 | 95.1 | 92.5 | 1.028 |
| tt | 0.520 | 35.15 | 1.969 | 2.826 | 136.4 | 128.2 | 1.064 |
| tt | 0.650 | 29.71 | 1.998 | 3.529 | 186.1 | 171.1 | 1.088 |
| tt | 0.780 | 25.67 | 2.029 | 4.226 | 243.6 | 219.9 | 1.108 |
| tt | 0.910 | 22.59 | 2.060 | 4.916 | 308.8 | 273.2 | 1.130 |
| tt | 1.040 | 20.16 | 2.092 | 5.597 | 381.4 | 328.4 | 1.161 |
| ss | 0.130 | 31.89 | 1.627 | 0.595 | 69.7 | 77.8 | 0.896 |
| ss | 0.250 | 27.00 | 1.650 | 1.146 | 103.5 | 103.6 | 0.999 |
| ss | 0.260 | 26.53 | 1.652 | 1.190 | 107.1 | 106.3 | 1.007 |
| ss | 0.390 | 20.92 | 1.672 | 1.762 | 164.1 | 152.7 | 1.075 |
| ss | 0.520 | 16.95 | 1.696 | 2.331 | 237.6 | 216.4 | 1.098 |
| ss | 0.650 | 14.19 | 1.721 | 2.897 | 325.4 | 290.6 | 1.120 |
| ss | 0.780 | 12.19 | 1.747 | 3.457 | 426.8 | 369.8 | 1.154 |
| ss | 0.910 | 10.69 | 1.774 | 4.006 | 541.0 | 447.7 | 1.208 |
| ss | 1.040 | 9.51 | 1.801 | 4.543 | 667.1 | 517.7 | 1.289 |

At the drawn length and tt, Q_load alone, C_load V / (2 I_on) with C_load = Q_load /
(vdd / 2) = 3.194 fF, gives 35.8 ps, 0.546 of t_fall. The coupled charge Q_CK grows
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

Not run: an extracted netlist at each length (the generator draws the drawn length
only here), the window corners, mismatch samples, and the stacked depths other than
the drawn 2.

## 5. The run

- Command: `python -m lark_prescaler.study.delay_vs_length` (`make studies`)
- Date: 2026-12-20 06:18 UTC
- Tree: `eed3026`, no uncommitted changes (study reports excepted)
- Run folders: `build/studies/delay_vs_length/<corner>/<delay.l>/`, `<delay.l>_hand/dc`, `ac`,
  and `extracted/` (not committed).
- Plot: `reports/studies/delay_vs_length.svg`, written by the same run with matplotlib.
