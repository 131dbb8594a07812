# lark_ppcla: minimum pulse width

Written by `python -m lark_prescaler.study.min_pulse_width`. The least
width of an ideal P pulse at which lark_ppcla captures both a 1 and a 0,
with PN made from P by lark_pgen's complement inverter as the library's generator
makes it: the minimum pulse width of "Saving power and area with multi-bit
pulsed latches", section 4.2, Table 4.5, measured on the extracted netlist.
The thesis drives PN as P's exact complement instead.

## 1. What was run

1. Netlist: `build/extracted/lark_ppcla.spice` (`signoff extract signoff/lark.toml lark_ppcla`).
   Instances are wired by pin name; the pin set is checked against `cells/lark_ppcla/lark_ppcla.cdl`.
2. Models: `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`; corners from `signoff/lark.limits.toml`:

   | corner | model section | vdd (V) | temp (C) |
   |---|---|---|---|
   | tt | mos_tt | 1.20 | 25 |
   | ss | mos_ss | 1.08 | 125 |

3. Fixture: two instances on one ideal P, Q unloaded, ideal D sources.
   A starts from s = 0 (Q = 0, qy = vdd, fb = 0) with D = vdd; B starts from
   s = vdd (Q = vdd, qy = 0, fb = vdd) with D = 0 (`.ic` on the internal nets).
   Each instance's PN comes from its own copy of lark_pgen's complement inverter,
   MNC 0.40 um and MPC 0.60 um wide, 0.13 um long (`cells/lark_pgen/sizing.toml`),
   the kit's sg13_lv devices at schematic level, on a supply of its own, its gate on P.
4. Pulse: one PWL pulse on P, 20 ps linear ramps, P starts to rise at 100 ps.
   The width w is taken on P at vdd/2, so the flat top is w - 20 ps. PN is the
   inverter's output, one inverter delay late.
5. Criterion: Q of each instance read 1000 ps after the pulse ends (end of the
   falling ramp). Pass: Qa > 0.9 vdd and Qb < 0.1 vdd. Fail: neither Q between
   0.1 and 0.9 vdd, and at least one instance did not capture. A Q between
   0.1 and 0.9 vdd counts as not captured in the bisection's probes and is an
   error in the second method's; an ngspice error or a missing measure is an error, never a figure.
6. Search: bracketed bisection over w, 20 ps (must fail) to 300 ps (must pass),
   resolution 0.5 ps, at most 40 probes a corner. w_min is the least width
   that passed; the last failing width is less than the resolution below it.
7. Second method: one transient at 0.95 x w_min must fail and one at
   1.05 x w_min must pass, with the same P and PN drive as the bisection.
8. Waveform look: another deck at 0.8 x w_min (must not capture) and 1.2 x w_min
   (must capture). A 300 ps pulse first writes the old state (A 0, B 1) with no
   `.ic`; D turns at 700 ps and the pulse under test is centred on its edges from
   1000 ps, P and PN driven as in steps 3 and 4. P's width at vdd/2 is read from
   the simulated waveform and must lie within 0.5 ps of the asked width; each
   PN's width at vdd/2 is read and reported. Q is read from the waveform
   1000 ps after the pulse (levels as in step 5).
9. Simulator: ngspice-45, `.tran 1p <stop> 0 2p` (PWL breakpoints and a
   2 ps maximum step), one thread, one run folder a probe.

## 2. Figures

| corner | w_min (ps, width at vdd/2) | probes | 0.95 w_min | 1.05 w_min |
|---|---|---|---|---|
| tt | 49.80 | 12 | 47.31 ps: fail | 52.29 ps: pass |
| ss | 81.52 | 12 | 77.45 ps: fail | 85.60 ps: pass |

Q read 1000 ps after the pulse, at w_min and in the second method:

| corner | run | w (ps) | Qa (V) | Qb (V) | result |
|---|---|---|---|---|---|
| tt | w_min | 49.80 | 1.200 | 0.000 | pass |
| tt | 0.95 w_min | 47.31 | 0.000 | 0.000 | fail |
| tt | 1.05 w_min | 52.29 | 1.200 | 0.000 | pass |
| ss | w_min | 81.52 | 1.074 | 0.000 | pass |
| ss | 0.95 w_min | 77.45 | 0.000 | 0.000 | fail |
| ss | 1.05 w_min | 85.60 | 1.080 | 0.000 | pass |

Waveform look (widths at vdd/2 read from the simulated P and PN):

| corner | run | asked w (ps) | P width (ps) | PN width of A (ps) | PN width of B (ps) | Qa (V) | Qb (V) | expected | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 w_min | 39.84 | 39.84 | 39.08 | 42.83 | 0.000 | 1.200 | fail | fail |
| tt | 1.2 w_min | 59.77 | 59.77 | 60.69 | 63.22 | 1.200 | 0.000 | pass | pass |
| ss | 0.8 w_min | 65.22 | 65.22 | 63.44 | 68.99 | 0.000 | 1.080 | fail | fail |
| ss | 1.2 w_min | 97.83 | 97.83 | 98.15 | 102.18 | 1.080 | 0.000 | pass | pass |

Not run: the window configuration's corners (ss_cold, ff_hot), mismatch
samples, a loaded Q, and P from lark_pgen instead of an ideal source.

## 3. The run

- Date: 2026-12-21 04:57 UTC
- Tree: `d6f7225`, no uncommitted changes (this report excepted)
- Probe folders: `build/studies/min_pulse_width/<corner>/<n>/`, bisection probes
  first, then the two second-method runs; the looks in `look_0.8/` and `look_1.2/`
  (not committed).
- Outcome: every corner gave a figure and passed the second method.
