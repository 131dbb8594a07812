# Pulse window of the pulsed-latch divider

Written by `python -m lark_prescaler.study.pulse_window`.
Subject: lark_pl_div2 and lark_pl_div2_core, extracted by `signoff extract signoff/lark.toml`.

The margin bench (`lark_prescaler.benches.margin`) measures P and PN on the divider's second
pulse after a 40 ps CK edge, then bisects w_min (the least P width at which the core takes a
step in every state) and w_race (the least at which one pulse takes more than one step in
some state) on the core, with rail-to-rail P and PN PWL waveforms that keep the slopes of
the divider's edges at vdd/2 and both skews, only the width changed, so that a narrow pulse
is a triangle like the divider's own runt. Widths are read on P at vdd/2. The open time is
the width plus s, the share of the skews that widens it
(the leading skew where PN falls first, the trailing one where PN rises last).
m_low = (w_pulse + s) / (w_min + s) and m_high = (w_race + s) / (w_pulse + s), each bound
at 1.25.

## Figures

| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|---|
| tt | 176.43 | 39.38 | 52.67 | 39.38 | 107.22 | 230.92 | 1.472 | 1.252 |
| ss | 319.69 | 68.02 | 91.42 | 68.02 | 177.04 | 377.64 | 1.582 | 1.149 |
| ss_cold | 271.55 | 75.38 | 97.50 | 75.38 | 172.03 | 384.44 | 1.402 | 1.325 |

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 96.50 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 117.94 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 207.82 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 254.01 | races | races | [2, 2, 2, 2] |
| ss | w_min | 0.9 | 159.34 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 194.75 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 339.88 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 415.40 | races | races | [2, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 154.82 | misses | misses | [0, 1, 1, 0] |
| ss_cold | w_min | 1.1 | 189.23 | one step | misses (miss) | [1, 1, 0, 0] |
| ss_cold | w_race | 0.9 | 346.00 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 422.89 | races | races | [1, 1, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which the core takes a step in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 54.76 | 52.27 |
| ss | 80.22 | 79.88 |
| ss_cold | 80.99 | not run |

## The run

- Date: 2026-12-20 11:18 UTC
- Tree: `24933b2`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
