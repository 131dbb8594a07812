# lark_ppcla: minimum pulse width

Written by `python -m lark_prescaler.study.min_pulse_width`. The least
width of an ideal P pulse at which lark_ppcla captures both a 1 and a 0:
the minimum pulse width of "Saving power and area with multi-bit pulsed
latches", section 4.2, Table 4.5, measured on the extracted netlist.

## 1. What was run

1. Netlist: `build/extracted/lark_ppcla.spice` (`signoff extract signoff/lark.toml lark_ppcla`).
   Instances are wired by pin name; the pin set is checked against `cells/lark_ppcla/lark_ppcla.cdl`.
2. Models: `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`; corners from `signoff/lark.limits.toml`:

   | corner | model section | vdd (V) | temp (C) |
   |---|---|---|---|
   | tt | mos_tt | 1.20 | 25 |
   | ss | mos_ss | 1.08 | 125 |

3. Fixture: two instances on one ideal P/PN pair, Q unloaded, ideal D sources.
   A starts from s = 0 (Q = 0, qy = vdd, fb = 0) with D = vdd; B starts from
   s = vdd (Q = vdd, qy = 0, fb = vdd) with D = 0 (`.ic` on the internal nets).
4. Pulse: one PWL pulse on P, PN its exact complement with the same edge times;
   20 ps linear ramps, P starts to rise at 100 ps. The width w is taken
   at vdd/2, so the flat top is w - 20 ps.
5. Criterion: Q of each instance read 1000 ps after the pulse ends (end of the
   falling ramp). Pass: Qa > 0.9 vdd and Qb < 0.1 vdd. Fail: neither Q between
   0.1 and 0.9 vdd, and at least one instance did not capture. A Q between
   0.1 and 0.9 vdd, an ngspice error or a missing measure is an error, never a figure.
6. Search: bracketed bisection over w, 20 ps (must fail) to 300 ps (must pass),
   resolution 0.5 ps, at most 40 probes a corner. w_min is the least width
   that passed; the last failing width is less than the resolution below it.
7. Second method: one transient at 0.95 x w_min must fail and one at
   1.05 x w_min must pass.
8. Simulator: ngspice-45, `.tran 1p <stop> 0 2p` (PWL breakpoints and a
   2 ps maximum step), one thread, one run folder a probe.

## 2. Figures

| corner | w_min (ps, width at vdd/2) | probes | 0.95 w_min | 1.05 w_min |
|---|---|---|---|---|
| tt | 52.27 | 12 | 49.65 ps: fail | 54.88 ps: pass |
| ss | 79.88 | 12 | 75.89 ps: fail | 83.88 ps: pass |

Q read 1000 ps after the pulse, at w_min and in the second method:

| corner | run | w (ps) | Qa (V) | Qb (V) | result |
|---|---|---|---|---|---|
| tt | w_min | 52.27 | 1.200 | 0.000 | pass |
| tt | 0.95 w_min | 49.65 | 0.000 | 0.000 | fail |
| tt | 1.05 w_min | 54.88 | 1.200 | 0.000 | pass |
| ss | w_min | 79.88 | 1.060 | 0.000 | pass |
| ss | 0.95 w_min | 75.89 | 0.000 | 0.000 | fail |
| ss | 1.05 w_min | 83.88 | 1.080 | 0.000 | pass |

Not run: the window configuration's corners (ss_cold, ff_hot), mismatch
samples, a loaded Q, and pulses from lark_pgen instead of ideal sources.

## 3. The run

- Date: 2026-12-19 22:48 UTC
- Tree: `22023f4`, no uncommitted changes (this report excepted)
- Probe folders: `build/studies/min_pulse_width/<corner>/<n>/`, bisection probes
  first, then the two second-method runs (not committed).
- Outcome: every corner gave a figure and passed the second method.
