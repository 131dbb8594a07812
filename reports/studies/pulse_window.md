# Pulse window of the pulsed-latch divider

Written by `python -m lark_prescaler.study.pulse_window --standin`.
Subject: the stand-in of tests/cases/window (lark_pgen driving lark_ppcla's devices with Q inverted back to D, schematic level), since lark_pl_div2 is not drawn yet.

The margin bench (`lark_prescaler.benches.margin`) measures P and PN on the divider's second
pulse after a 40 ps CK edge, then bisects w_min (the least P width at which the core takes a
step in every state) and w_race (the least at which one pulse takes more than one step in
some state) on the core, with P and PN PWL waveforms that keep the divider's edges (30 to
70% of vdd), P's top, PN's bottom and both skews, only the width changed. Widths are read
on P at vdd/2. The open time is the width plus s, the share of the skews that widens it
(the leading skew where PN falls first, the trailing one where PN rises last).
m_low = (w_pulse + s) / (w_min + s) and m_high = (w_race + s) / (w_pulse + s), each bound
at 1.25.

## Figures

| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|---|
| tt | 92.87 | 32.27 | 40.32 | 32.27 | 126.51 | 207.11 | 0.788 | 1.913 |
| ss | 162.51 | 55.46 | 68.68 | 55.46 | 204.04 | 342.17 | 0.840 | 1.824 |
| ss_cold | error: thesis: probe at 97.578 ps: the step net is undecided (0.646 V) 2 ns after the pulse | | | | | | | |

## Each window edge beside a pulse train

One core instance from its DC state (no `.ic`), 4 pulses 2 ns apart with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 113.86 | misses | misses | [0, 0, 0, 0] |
| tt | w_min | 1.1 | 139.16 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 0.9 | 186.40 | one step | one step | [1, 1, 1, 1] |
| tt | w_race | 1.1 | 227.82 | races | races | [2, 2, 2, 2] |
| ss | w_min | 0.9 | 183.64 | misses | misses | [0, 0, 0, 0] |
| ss | w_min | 1.1 | 224.45 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 0.9 | 307.96 | one step | one step | [1, 1, 1, 1] |
| ss | w_race | 1.1 | 376.39 | races | races | [2, 2, 2, 2] |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which the core takes a step in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 66.33 | 52.27 |
| ss | 97.19 | 79.88 |

## The run

- Date: 2026-12-20 10:14 UTC
- Tree: `4a8f562`, with uncommitted changes (study reports excepted) in:
  `lark_prescaler/benches/divider_deck.py`
  `lark_prescaler/benches/margin.py`
  `lark_prescaler/study/pulse_window.py`
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
