# Pulse window of the pulsed-latch divider

Written by `python -m lark_prescaler.study.pulse_window`.
Subject: lark_pl_div2 and lark_pl_div2_core, extracted by `signoff extract signoff/lark.toml`.

The margin bench (`lark_prescaler.benches.margin`) measures P and PN on the divider's second
pulse after a 40 ps CK edge, then bisects w_min (the least P width at which the core takes a
step in every state) and w_race (the least at which one pulse takes more than one step in
some state) on the core, with P and PN PWL waveforms that keep the divider's edges (40 to
60% of vdd), P's top, PN's bottom and both skews, only the width changed. Widths are read
on P at vdd/2. The open time is the width plus s, the share of the skews that widens it
(the leading skew where PN falls first, the trailing one where PN rises last).
m_low = (w_pulse + s) / (w_min + s) and m_high = (w_race + s) / (w_pulse + s), each bound
at 1.25.

## Figures

| corner | w_pulse (ps) | skew leading (ps) | skew trailing (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|---|
| tt | 69.25 | 61.87 | 38.83 | 61.87 | 96.42 | 241.60 | 0.828 | 2.315 |
| ss | 74.55 | 127.24 | 48.46 | 127.24 | 178.97 | 412.62 | 0.659 | 2.675 |
| ss_cold | 0 (P peaks at 0.260 V) | | | | | | 0 | no figure |

## Each window edge beside a pulse train

One core instance from its DC state (no `.ic`), 4 pulses 2 ns apart with the
corner's edges, Q's steps counted for each pulse on the port (hysteresis 30 and 70% of vdd);
P's width at vdd/2 is read from the waveform and must lie within 0.5 ps of the asked width.

| corner | edge | share | P width (ps) | expected | seen | Q steps by pulse |
|---|---|---|---|---|---|---|
| tt | w_min | 0.9 | 86.78 | misses | error (miss) | Q is undecided (0.773 V) before a pulse |
| tt | w_min | 1.1 | 106.06 | one step | error (miss) | Q is undecided (0.773 V) before a pulse |
| tt | w_race | 0.9 | 217.44 | one step | error (miss) | Q is undecided (0.773 V) before a pulse |
| tt | w_race | 1.1 | 265.76 | races | error (miss) | Q is undecided (0.773 V) before a pulse |
| ss | w_min | 0.9 | 161.07 | misses | error (miss) | Q is undecided (0.624 V) before a pulse |
| ss | w_min | 1.1 | 196.87 | one step | error (miss) | Q is undecided (0.624 V) before a pulse |
| ss | w_race | 0.9 | 371.36 | one step | error (miss) | Q is undecided (0.624 V) before a pulse |
| ss | w_race | 1.1 | 453.88 | races | error (miss) | Q is undecided (0.624 V) before a pulse |

## Minimum pulse width by the thesis's method

Ideal P and PN, exact complements, 20 ps ramps from 0 to 100%, no skew; the least width at
vdd/2 at which the core takes a step in every state, beside lark_ppcla's (capturing a 1 and
a 0 from D, reports/studies/min_pulse_width.md).

| corner | core (ps) | lark_ppcla (ps) |
|---|---|---|
| tt | 53.60 | 52.27 |
| ss | 78.29 | 79.88 |
| ss_cold | 78.68 | not run |

## The run

- Date: 2026-12-20 10:44 UTC
- Tree: `efa2a90`, no uncommitted changes (study reports excepted)
- Corners of signoff/lark_window.limits.toml; ngspice-45; one thread, one folder a run
  (build/studies/pulse_window/, not committed).
