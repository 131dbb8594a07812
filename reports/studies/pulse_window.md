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
| tt | 180.27 | -37.08 | -40.48 | 40.48 | 83.95 | 273.18 | 1.774 | 1.421 |
| ss_cold | 289.98 | -64.11 | -66.42 | 66.42 | 144.68 | 428.65 | 1.688 | 1.389 |
| ss | 300.04 | -61.57 | -66.05 | 66.05 | 136.10 | 444.20 | 1.811 | 1.394 |
| ff_hot | 144.91 | -26.02 | -27.71 | 27.71 | 57.73 | 210.02 | 2.020 | 1.377 |
| sf_cold | 241.29 | -53.15 | -46.00 | 46.00 | 117.70 | 331.48 | 1.755 | 1.314 |
| fs_cold | 221.22 | -47.33 | -55.39 | 55.39 | 107.99 | 344.60 | 1.693 | 1.446 |
| sf_hot | 174.40 | -36.29 | -31.29 | 31.29 | 78.57 | 246.95 | 1.872 | 1.353 |
| fs_hot | 169.43 | -33.06 | -36.47 | 36.47 | 72.27 | 263.47 | 1.894 | 1.457 |

An empty window is one where the widest pulse that does not race fails to capture in some state.

## Each window edge beside a pulse train

One core instance from its DC state (`.ic` on Q alone), 4 pulses 2 ns apart from 2 ns on, with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 75.55 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 92.34 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 245.87 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 300.50 | races | races | [1, 2, 2, 2] |
| ss_cold | w_min | 0.9 | 130.21 | misses | misses | [1, 0, 0, 0] |
| ss_cold | w_min | 1.1 | 159.15 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 0.9 | 385.79 | one step | one step | [1, 1, 1, 1] |
| ss_cold | w_race | 1.1 | 471.52 | races | races | [2, 1, 1, 2] |
| ss | w_min | 0.9 | 122.49 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 149.71 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 399.78 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 488.62 | races | races | [1, 2, 2, 2] |
| ff_hot | w_min | 0.9 | 51.96 | misses | misses | [0, 0, 0, 0] |
| ff_hot | w_min | 1.1 | 63.51 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 0.9 | 189.02 | one step | one step | [1, 1, 1, 1] |
| ff_hot | w_race | 1.1 | 231.03 | races | races | [2, 2, 2, 2] |
| sf_cold | w_min | 0.9 | 105.93 | misses | misses | [1, 0, 0, 0] |
| sf_cold | w_min | 1.1 | 129.47 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 0.9 | 298.34 | one step | one step | [1, 1, 1, 1] |
| sf_cold | w_race | 1.1 | 364.63 | races | races | [1, 1, 2, 2] |
| fs_cold | w_min | 0.9 | 97.19 | misses | misses | [0, 0, 0, 0] |
| fs_cold | w_min | 1.1 | 118.79 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 0.9 | 310.14 | one step | one step | [1, 1, 1, 1] |
| fs_cold | w_race | 1.1 | 379.06 | races | races | [1, 2, 2, 2] |
| sf_hot | w_min | 0.9 | 70.71 | misses | misses | [0, 0, 0, 0] |
| sf_hot | w_min | 1.1 | 86.43 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 0.9 | 222.25 | one step | one step | [1, 1, 1, 1] |
| sf_hot | w_race | 1.1 | 271.64 | races | races | [1, 2, 2, 2] |
| fs_hot | w_min | 0.9 | 65.04 | misses | misses | [0, 0, 0, 0] |
| fs_hot | w_min | 1.1 | 79.49 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 0.9 | 237.12 | one step | one step | [1, 1, 1, 1] |
| fs_hot | w_race | 1.1 | 289.81 | races | races | [2, 2, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which one pulse leaves the core advanced in every state. This figure bounds no row.
lark_ppcla's w_min beside it (capturing a 1 and a 0 from D, reports/studies/min_pulse_width.md) is not by the
thesis's method, since its PN comes from lark_pgen's complement inverter.

| corner | core, thesis's method (ps) | lark_ppcla, PN from lark_pgen's inverter (ps) |
|---|---|---|
| tt | 83.16 | 49.80 |
| ss_cold | 133.21 | not run |
| ss | 130.68 | 81.52 |
| ff_hot | 57.71 | not run |
| sf_cold | 101.89 | not run |
| fs_cold | 108.15 | not run |
| sf_hot | 71.39 | not run |
| fs_hot | 72.49 | not run |

## The run

- Date: 2026-12-21 16:52 UTC
- Tree: `b7425d9`, with uncommitted changes (study reports excepted) in:
  `README.md`
  `cells/lark_pl_div2/lark_pl_div2.cdl`
  `cells/lark_pl_div2/lark_pl_div2.lef`
  `cells/lark_pl_div2/lark_pl_div2.v`
  `cells/lark_pl_div2/sizing.toml`
  `cells/lark_pl_div2_core/lark_pl_div2_core.v`
  `doc/design.md`
  `doc/design_review.rst`
  `lark_prescaler/cells/lark_pgen.py`
  `lark_prescaler/cells/lark_pl_div2.py`
  `lark_prescaler/cells/lark_ppcla.py`
  `lark_prescaler/datasheet.py`
  `lib/lark_cores_ss.lib`
  `lib/lark_cores_tt.lib`
  `lib/lark_ss.lib`
  `lib/lark_tt.lib`
  `signoff/lark.toml`
  `tests/test_datasheet_figures.py`
  `tests/test_divider.py`
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
