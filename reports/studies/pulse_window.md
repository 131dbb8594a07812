# Pulse window of the pulsed-latch divider

Written by `python -m lark_prescaler.study.pulse_window`.
Subject: lark_pl_div2 and lark_pl_div2_core, extracted by `make extract` (signoff extract).

The margin bench (`lark_prescaler.benches.margin`) measures P and PN on the divider's second
pulse after a 40 ps CK edge, then bisects w_race (the least P width at which one pulse takes
more than one step in some state) and below it w_min (the least at which one pulse leaves
every state advanced) on the core, with rail-to-rail P and PN PWL waveforms that keep the slopes of
the divider's edges at vdd/2 and both skews, only the width changed, so that a narrow pulse
is a triangle like the divider's own runt. Widths are read on P at vdd/2. The open time is
the width plus s, the share of the skews that widens it
(the leading skew where PN falls first, the trailing one where PN rises last).
m_low = (w_pulse + s) / (w_min + s) and m_high = (w_race + s) / (w_pulse + s), each bound
at 1.25.

## Figures

| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|---|
| tt | 203.92 | 38.18 | 53.80 | 38.18 | 119.12 | 282.41 | 1.539 | 1.324 |
| ss | 353.06 | 63.87 | 91.38 | 63.87 | 197.67 | 462.18 | 1.594 | 1.262 |
| ss_cold | 285.72 | 68.55 | 95.05 | 68.55 | 200.95 | 469.95 | 1.315 | 1.520 |

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 107.21 | misses | misses | [1, 0, 0, 0] |
| tt | w_min | 1.1 | 131.04 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 254.17 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 310.66 | races | races | [1, 2, 2, 2] |
| ss | w_min | 0.9 | 177.90 | misses | misses | [1, 0, 0, 0] |
| ss | w_min | 1.1 | 217.43 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 415.96 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 508.39 | races | races | [1, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 180.85 | misses | misses | [0, 0, 0, 0] |
| ss_cold | w_min | 1.1 | 221.04 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 0.9 | 422.95 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 516.94 | races | races | [2, 2, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which one pulse leaves the core advanced in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 81.26 | 52.27 |
| ss | 128.05 | 79.88 |
| ss_cold | 130.82 | not run |

## The run

- Date: 2026-12-20 11:58 UTC
- Tree: `c594f2d`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
