# Dividers: f_max, second methods

Written by `python -m lark_prescaler.study.fmax_check`. The divider bench's f_max of
every divider at tt and ss beside a second simulation of the extracted cell with
another stimulus, and lark_tspc_div2's f_max beside a hand count of gate delays
(the design reference, section 9).

## 1. What was run

1. Netlists: `build/extracted/CELL.spice` (`make extract`). Corners from
   `signoff/lark.limits.toml`, models mos_tt and mos_ss of `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`.
2. Bench: `python -m lark_prescaler.benches.divider CELL [--mode MC] --corner CORNER --only fmax`, its
   printed `fmax_ghz`. Its CK comes from an ideal source through two sg13g2_inv_2, and
   Q is loaded by a second instance's CK plus 1 fF.
3. Second simulation: the cell alone, CK straight from an ideal PWL source with
   15 ps linear ramps (0 to 100%), 3 fF on Q, MC held, the reference
   reset by a RESET_B pulse and the TSPC cells started by `.ic` from the bench's start
   state. 16 cycles of settling and 64 measured; a rate passes when Q and each watched
   inner net divide by N within a quarter period and reach below 0.1 vdd and above
   0.9 vdd in every output period. Bracketed bisection over ln(1/f), 0.5 GHz (must
   pass) to 20 GHz (must fail), to 1%, at most 14 probes.
4. Band of the second simulation: 0.909 <= f_second / f_bench <= 1.6. The bench's CK
   reaches the cell through two sg13g2_inv_2 with 10 to 90% edges of 52 ps (rise) and
   25 ps (fall) for lark_tspc_div2 and 67 ps and 40 ps for lark_tspc_div23 at tt (read
   from the bench's waveforms at 0.75 f_max), against 12 ps here, and its Q carries the
   load's CK plus 1 fF. The second simulation can only be faster, by up to the share of
   the half period that the slow edges take; the low end leaves two bisection
   resolutions. A bench figure half or twice the true one lands outside the band.
5. Hand count (lark_tspc_div2 only): FO4 delay of an inverter with the geometry of its
   output inverter, mean of fall and rise at vdd/2. The critical loop is stages 1, 2 and 3
   of the TSPC flip-flop, two stage delays in each half period, so
   f_hand = 1 / (4 t_stage). Band: 0.667 <= f_bench / f_hand <= 1.5.
6. Simulator: ngspice-45, one thread, one run folder a run.

## 2. Figures

| cell | MC | corner | f_max, bench (GHz) | f_max, second (GHz) | second / bench | result |
|---|---|---|---|---|---|---|
| lark_tspc_div2 | - | tt | 5.5391 | 6.1358 | 1.108 | pass |
| lark_tspc_div23 | 0 | tt | 4.3588 | 4.7000 | 1.078 | pass |
| lark_tspc_div23 | 1 | tt | 4.2483 | 4.6327 | 1.090 | pass |
| sg13g2_dfrbp_1 | - | tt | 3.2030 | 3.2314 | 1.009 | pass |
| lark_tspc_div2 | - | ss | 3.3717 | 3.7864 | 1.123 | pass |
| lark_tspc_div23 | 0 | ss | 2.6306 | 2.8795 | 1.095 | pass |
| lark_tspc_div23 | 1 | ss | 2.5860 | 2.8589 | 1.106 | pass |
| sg13g2_dfrbp_1 | - | ss | 1.9331 | 1.9514 | 1.009 | pass |

Hand count, lark_tspc_div2:

| corner | FO4 fall / rise (ps) | t_stage (ps) | f_hand (GHz) | f_max, bench (GHz) | bench / hand | result |
|---|---|---|---|---|---|---|
| tt | 60.28 / 56.10 | 58.19 | 4.2962 | 5.5391 | 1.289 | pass |
| ss | 95.16 / 89.05 | 92.10 | 2.7143 | 3.3717 | 1.242 | pass |

Errors: none.

Not run: a hand count for lark_tspc_div23 and the reference (their loops are not
counted by hand; the second simulation covers them), the window corners, mismatch
samples.

## 3. The run

- Date: 2026-12-21 05:16 UTC
- Tree: `d6f7225`, no uncommitted changes (study reports excepted)
- Command: `python -m lark_prescaler.study.fmax_check --jobs 8`
- Run folders: `build/studies/fmax_check/CORNER/CELL/` and `build/benches/divider/` (not committed).
- Outcome: every comparison within its band.
