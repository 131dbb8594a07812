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
| tt | 176.72 | -51.41 | -51.74 | 51.74 | 94.67 | 273.18 | 1.560 | 1.422 |
| ss_cold | 282.44 | -87.91 | -85.34 | 85.34 | 165.71 | 429.62 | 1.465 | 1.400 |
| ss | 298.80 | -86.10 | -84.41 | 84.41 | 155.81 | 444.20 | 1.595 | 1.379 |
| ff_hot | 145.52 | -37.86 | -36.50 | 36.50 | 65.32 | 210.02 | 1.788 | 1.354 |
| sf_cold | 239.66 | -70.22 | -61.28 | 61.28 | 131.71 | 329.06 | 1.559 | 1.297 |
| fs_cold | 209.29 | -63.46 | -70.40 | 70.40 | 120.24 | 345.57 | 1.467 | 1.487 |
| sf_hot | 170.74 | -43.02 | -43.17 | 43.17 | 78.61 | 244.03 | 1.756 | 1.343 |
| fs_hot | 159.23 | -38.97 | -51.70 | 51.70 | 70.13 | 258.12 | 1.731 | 1.469 |

An empty window is one where the widest pulse that does not race fails to capture in some state.

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 85.20 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 104.14 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 245.87 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 300.50 | races | races | [1, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 149.14 | misses | misses | [1, 0, 0, 0] |
| ss_cold | w_min | 1.1 | 182.28 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 0.9 | 386.66 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 472.59 | races | races | [2, 2, 2, 2] |
| ss | w_min | 0.9 | 140.23 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 171.39 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 399.78 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 488.62 | races | races | [1, 2, 2, 2] |
| ff_hot | w_min | 0.9 | 58.79 | misses | misses | [1, 0, 0, 0] |
| ff_hot | w_min | 1.1 | 71.86 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 0.9 | 189.02 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 1.1 | 231.03 | races | races | [2, 2, 2, 2] |
| sf_cold | w_min | 0.9 | 118.54 | misses | misses | [1, 0, 0, 0] |
| sf_cold | w_min | 1.1 | 144.88 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 0.9 | 296.15 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 1.1 | 361.96 | races | races | [2, 2, 2, 2] |
| fs_cold | w_min | 0.9 | 108.22 | misses | misses | [0, 0, 0, 0] |
| fs_cold | w_min | 1.1 | 132.27 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 0.9 | 311.02 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 1.1 | 380.13 | races | races | [1, 2, 2, 2] |
| sf_hot | w_min | 0.9 | 70.75 | misses | misses | [0, 0, 0, 0] |
| sf_hot | w_min | 1.1 | 86.48 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 0.9 | 219.63 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 1.1 | 268.44 | races | races | [1, 2, 2, 2] |
| fs_hot | w_min | 0.9 | 63.12 | misses | misses | [0, 0, 0, 0] |
| fs_hot | w_min | 1.1 | 77.15 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 0.9 | 232.31 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 1.1 | 283.93 | races | races | [2, 2, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which one pulse leaves the core advanced in every state. This figure bounds no row.
lark_ppcla's w_min beside it (capturing a 1 and a 0 from D, reports/studies/min_pulse_width.md) is not by the
thesis's method, since its PN comes from lark_pgen's complement inverter.

| corner | core, thesis's method (ps) | lark_ppcla, PN from lark_pgen's inverter (ps) |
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

- Date: 2026-12-21 04:57 UTC
- Tree: `d6f7225`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
