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
| tt | 176.43 | 39.38 | 52.67 | 39.38 | 114.19 | 230.92 | 1.405 | 1.252 |
| ss | 319.69 | 68.02 | 91.42 | 68.02 | 189.62 | 377.64 | 1.505 | 1.149 |
| ss_cold | 271.55 | 75.38 | 97.50 | 75.38 | 193.00 | 384.44 | 1.293 | 1.325 |

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 102.77 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 125.61 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 207.82 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 254.01 | races | races | [2, 2, 2, 2] |
| ss | w_min | 0.9 | 170.66 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 208.59 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 339.88 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 415.40 | races | races | [2, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 173.70 | misses | misses | [1, 1, 0, 0] |
| ss_cold | w_min | 1.1 | 212.30 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 0.9 | 346.00 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 422.89 | races | races | [1, 1, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which the core takes a step in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 76.82 | 52.27 |
| ss | 120.68 | 79.88 |
| ss_cold | 124.84 | not run |

## The run

- Date: 2026-12-20 11:24 UTC
- Tree: `ac0c5ee`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
