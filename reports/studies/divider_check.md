# lark_tspc_div2: f_max and E_cyc, second methods

Written by `python -m lark_prescaler.study.divider_check`. The divider bench's f_max
and E_cyc of lark_tspc_div2 at tt, each beside a second method, as the design
reference asks in section 9 (figures that signoff does not re-simulate).

## 1. What was run

1. Netlist: `build/extracted/lark_tspc_div2.spice` (`make extract`); corner tt: mos_tt of
   `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`, 1.20 V, 25 C (`signoff/lark.limits.toml`).
2. Bench: `lark_prescaler.benches.divider`, as signoff runs it: ideal PWL clock through two
   sg13g2_inv_2, load one lark_tspc_div2 CK plus 1 fF, 16 cycles of settling and 64
   measured, bracketed bisection 0.5 to 40 GHz to 1%.
3. Stage delay: FO4 delay of an inverter with the geometry of lark_tspc_div2's output
   inverter (MPI, MNI as extracted), each stage of a four-stage chain loaded by the next
   and three copies; stage 3, mean of its fall and rise delay at vdd/2; 20 ps input edges.
4. Hand count: the critical loop is stage 1 -> 2 -> 3 of the TSPC flip-flop, closed by
   the qb wire to stage 1 (the output inverter is outside the loop). Stages 2 and 3
   evaluate while CK is high, stage 1 while CK is low; each half of a 50% input period
   holds two stage delays, so T_min = 4 t_stage and f_hand = 1 / (4 t_stage).
   Asked: 1/1.5 <= f_max / f_hand <= 1.5.
5. Fixed rates: one bench probe at 1.05 f_max (must fail) and one at 0.95 f_max (must pass).
6. E_cyc prediction: E_hand = C_sw vdd^2 + C_CK vdd^2 - C_load vdd^2 a_Q. For each net
   of the DUT that toggles, and for CK, its wiring capacitors (C lines of the extracted
   netlist, each counted whole on both its nets) plus its device terminals, each device of
   the netlist alone in one run with that terminal ramped over the full swing (100 ps
   ramp) and the others at the device's rail (nmos 0, pmos vdd); C = |charge| / vdd.
   C_sw weighs each net by its rising edges per input cycle (table below), the output
   with its load C_load = 1 fF + the load cell's C_CK; CK rises once an input cycle;
   lark_tspc_div2 has no MC. The load's share, C_load vdd^2 per output rise (a_Q = 1/2),
   is taken off as the bench takes it off. The bench's E_cyc counts the DUT's supply
   and the charge its CK takes from the driver (the driver's charge less that of a run
   with nothing on CK). The prediction leaves out short-circuit current, which only
   adds. Asked: 0.95 <= bench / hand <= 1.35 for E_cyc and for each of its
   terms, the DUT's supply less the load and the CK input.
7. Simulator: ngspice-45, one thread, one run folder a run.

## 2. Figures

### 2.1 f_max against the hand count

| quantity | value |
|---|---|
| FO4 stage delay, fall / rise (ps) | 60.28 / 56.10 |
| t_stage (ps) | 58.19 |
| f_hand = 1 / (4 t_stage) (GHz) | 4.296 |
| f_max, bench (GHz) | 5.5391 (11 probes) |
| f_max / f_hand | 1.289 |

| fixed run | rate (GHz) | expected | result | detail |
|---|---|---|---|---|
| 1.05 f_max | 5.8161 | fail | fail | output period 22 of 31 falls only to 0.331 V, not below 0.1 vdd: no decided low level |
| 0.95 f_max | 5.2621 | pass | pass | 31 periods of 2 T, worst off by 0.0199 T; every period below 0.040 V and above 1.222 V |

### 2.2 E_cyc against the capacitances

| net | rises per input cycle | wiring (fF) | devices (fF) | total (fF) |
|---|---|---|---|---|
| n1 | 0.5 | 0.076 | 1.297 | 1.374 |
| n2 | 0.5 | 0.057 | 1.344 | 1.401 |
| n3 | 0.5 | 0.051 | 1.344 | 1.395 |
| q | 0.5 | 0.536 | 1.186 | 1.722 |
| qb | 0.5 | 3.307 | 5.047 | 8.354 |
| x | 0.5 | 1.739 | 2.600 | 4.339 |
| y | 0.5 | 1.743 | 3.670 | 5.413 |
| ck | 1 | 2.402 | 2.986 | 5.388 |

| quantity | value |
|---|---|
| C_load = 1 fF + C_CK (fF) | 6.388 |
| C_sw, the output with C_load (fF) | 15.193 |
| C_sw vdd^2 (fJ) | 21.878 |
| C_CK vdd^2 (fJ) | 7.759 |
| C_load vdd^2 a_Q (fJ) | 4.599 |
| E_hand (fJ) | 25.037 |
| charge from VDUT over 64 cycles at 2 GHz (fC) | 1326.83 |
| charge from VDRV, with the DUT / alone (fC) | 1517.94 / 1030.40 |
| CK input charge, the difference (fC) | 487.54 |
| output rises in those cycles | 32 |
| bench C_load = 1 fF + C_in(CK) (fF) | 6.804 (C_in 5.804) |
| E_cyc at 2 GHz, bench (fJ) | 29.121 |

| term | bench (fJ) | hand (fJ) | bench / hand |
|---|---|---|---|
| DUT supply less the load | 19.979 | 17.278 | 1.156 |
| CK input | 9.141 | 7.759 | 1.178 |
| E_cyc | 29.121 | 25.037 | 1.163 |

Device terminal capacitances (fF):

| device | terminal | net | C (fF) |
|---|---|---|---|
| X0 | g | qb | 0.678 |
| X0 | s | q | 0.539 |
| X1 | g | qb | 0.995 |
| X1 | s | x | 0.781 |
| X2 | d | qb | 0.926 |
| X2 | g | y | 1.058 |
| X3 | d | n2 | 0.612 |
| X3 | g | ck | 0.842 |
| X4 | d | y | 0.917 |
| X4 | g | x | 1.172 |
| X4 | s | n2 | 0.731 |
| X5 | g | qb | 0.725 |
| X5 | s | q | 0.646 |
| X6 | g | qb | 1.058 |
| X6 | s | n1 | 0.705 |
| X7 | d | y | 0.522 |
| X7 | g | ck | 0.576 |
| X8 | d | n1 | 0.593 |
| X8 | g | ck | 0.725 |
| X8 | s | x | 0.646 |
| X9 | d | qb | 0.665 |
| X9 | g | ck | 0.842 |
| X9 | s | n3 | 0.612 |
| X10 | d | n3 | 0.731 |
| X10 | g | y | 1.172 |

Misses and errors: none.


Not run: ss, lark_tspc_div23 and the reference divider (the bench gives their figures;
the second methods are asked once), short-circuit and leakage terms of E_cyc (not in
E_hand), partial swings of the stack nodes n1, n2, n3 (counted as full swings).

## 3. The run

- Date: 2026-12-21 04:58 UTC
- Tree: `d6f7225`, no uncommitted changes (study reports excepted)
- Run folders: `build/studies/divider_check/` (bench/, fixed/, fo4/, caps/; not committed).
- Outcome: both comparisons agree and both fixed runs gave the expected result.
