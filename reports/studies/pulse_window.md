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

Both edges are bisected at every corner of signoff/lark_window.limits.toml. The window
configuration bisects them at tt, ss, ss_cold only and probes the two margin
points elsewhere.

## Figures

| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|---|
| tt | 195.63 | 38.52 | 54.00 | 38.52 | 119.77 | 322.25 | 1.479 | 1.541 |
| ss_cold | 289.62 | 71.12 | 97.01 | 71.12 | 199.41 | 510.76 | 1.333 | 1.613 |
| ss | 350.66 | 66.08 | 92.36 | 66.08 | 197.35 | 517.08 | 1.582 | 1.399 |
| ff_hot | 181.44 | 26.05 | 36.62 | 26.05 | 85.24 | 241.60 | 1.864 | 1.290 |
| sf_cold | 249.93 | 49.70 | 75.19 | 49.70 | 147.73 | 409.22 | 1.518 | 1.532 |
| fs_cold | 220.57 | 56.36 | 71.48 | 56.36 | 159.22 | 406.30 | 1.285 | 1.671 |
| sf_hot | 217.00 | 31.06 | 49.03 | 31.06 | 100.48 | 289.70 | 1.886 | 1.293 |
| fs_hot | 206.60 | 36.41 | 43.08 | 36.41 | 104.82 | 286.30 | 1.721 | 1.328 |

An empty window is one where the widest pulse that does not race fails to capture in some state.

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 107.79 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 131.74 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 290.03 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 354.48 | races | races | [2, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 179.47 | misses | misses | [1, 0, 0, 0] |
| ss_cold | w_min | 1.1 | 219.35 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 0.9 | 459.68 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 561.84 | races | races | [1, 2, 2, 2] |
| ss | w_min | 0.9 | 177.61 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 217.08 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 465.37 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 568.78 | races | races | [2, 2, 2, 2] |
| ff_hot | w_min | 0.9 | 76.72 | misses | misses | [1, 0, 0, 0] |
| ff_hot | w_min | 1.1 | 93.77 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 0.9 | 217.44 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 1.1 | 265.76 | races | races | [1, 2, 2, 2] |
| sf_cold | w_min | 0.9 | 132.95 | misses | misses | [1, 0, 0, 0] |
| sf_cold | w_min | 1.1 | 162.50 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 0.9 | 368.30 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 1.1 | 450.14 | races | races | [1, 2, 2, 2] |
| fs_cold | w_min | 0.9 | 143.30 | misses | misses | [0, 0, 0, 0] |
| fs_cold | w_min | 1.1 | 175.14 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 0.9 | 365.67 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 1.1 | 446.93 | races | races | [2, 2, 2, 2] |
| sf_hot | w_min | 0.9 | 90.43 | misses | misses | [0, 0, 0, 0] |
| sf_hot | w_min | 1.1 | 110.53 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 0.9 | 260.73 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 1.1 | 318.67 | races | races | [2, 2, 2, 2] |
| fs_hot | w_min | 0.9 | 94.34 | misses | misses | [1, 0, 0, 0] |
| fs_hot | w_min | 1.1 | 115.30 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 0.9 | 257.67 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 1.1 | 314.93 | races | races | [1, 2, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which one pulse leaves the core advanced in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 83.16 | 51.45 |
| ss_cold | 133.21 | not run |
| ss | 130.68 | 79.06 |
| ff_hot | 57.71 | not run |
| sf_cold | 101.89 | not run |
| fs_cold | 108.15 | not run |
| sf_hot | 71.39 | not run |
| fs_hot | 72.49 | not run |

## The run

- Date: 2026-12-20 15:54 UTC
- Tree: `82f15e3`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
