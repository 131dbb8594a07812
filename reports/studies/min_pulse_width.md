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
   0.1 and 0.9 vdd counts as not captured in the bisection's probes and is an
   error in the second method's; an ngspice error or a missing measure is an error, never a figure.
6. Search: bracketed bisection over w, 20 ps (must fail) to 300 ps (must pass),
   resolution 0.5 ps, at most 40 probes a corner. w_min is the least width
   that passed; the last failing width is less than the resolution below it.
7. Second method: one transient at 0.95 x w_min must fail and one at
   1.05 x w_min must pass.
8. Waveform look: another deck at 0.8 x w_min (must not capture) and 1.2 x w_min
   (must capture). A 300 ps pulse first writes the old state (A 0, B 1) with no
   `.ic`; D turns at 700 ps and the pulse under test is centred on its edges from
   1000 ps. P's and PN's widths at vdd/2 are read from the simulated waveform and
   must lie within 0.5 ps of the asked width; Q is read from the waveform
   1000 ps after the pulse (levels as in step 5).
9. Simulator: ngspice-45, `.tran 1p <stop> 0 2p` (PWL breakpoints and a
   2 ps maximum step), one thread, one run folder a probe.

## 2. Figures

| corner | w_min (ps, width at vdd/2) | probes | 0.95 w_min | 1.05 w_min |
|---|---|---|---|---|
| tt | 51.45 | 12 | 48.87 ps: fail | 54.02 ps: pass |
| ss | 79.06 | 12 | 75.11 ps: fail | 83.02 ps: pass |

Q read 1000 ps after the pulse, at w_min and in the second method:

| corner | run | w (ps) | Qa (V) | Qb (V) | result |
|---|---|---|---|---|---|
| tt | w_min | 51.45 | 1.200 | 0.000 | pass |
| tt | 0.95 w_min | 48.87 | 0.000 | 0.000 | fail |
| tt | 1.05 w_min | 54.02 | 1.200 | 0.000 | pass |
| ss | w_min | 79.06 | 1.080 | 0.000 | pass |
| ss | 0.95 w_min | 75.11 | 0.000 | 0.000 | fail |
| ss | 1.05 w_min | 83.02 | 1.080 | 0.000 | pass |

Waveform look (widths at vdd/2 read from the simulated P and PN):

| corner | run | asked w (ps) | P width (ps) | PN width (ps) | Qa (V) | Qb (V) | expected | result |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8 w_min | 41.16 | 41.16 | 41.16 | 0.000 | 1.200 | fail | fail |
| tt | 1.2 w_min | 61.73 | 61.73 | 61.73 | 1.200 | 0.000 | pass | pass |
| ss | 0.8 w_min | 63.25 | 63.25 | 63.25 | 0.000 | 1.080 | fail | fail |
| ss | 1.2 w_min | 94.88 | 94.87 | 94.88 | 1.080 | 0.000 | pass | pass |

Not run: the window configuration's corners (ss_cold, ff_hot), mismatch
samples, a loaded Q, and pulses from lark_pgen instead of ideal sources.

## 3. The run

- Date: 2026-12-20 15:54 UTC
- Tree: `82f15e3`, no uncommitted changes (this report excepted)
- Probe folders: `build/studies/min_pulse_width/<corner>/<n>/`, bisection probes
  first, then the two second-method runs; the looks in `look_0.8/` and `look_1.2/`
  (not committed).
- Outcome: every corner gave a figure and passed the second method.
