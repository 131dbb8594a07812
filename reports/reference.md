# Reference: our dividers beside the kit's flip-flop divider

Written by `python -m lark_prescaler.report_reference` from the run
`signoff run signoff/lark.toml` of 2026-12-21 17:25 UTC on `7747a7b`, a clean tree. Every figure is
that run's, on extracted netlists (the design reference, section 3): f_max by the
divider bench's bracketed bisection, function and power-up against the
Verilog models, E_cyc from the DUT's own supply and its CK input's charge
from the driver, less its load's C V^2.

## 1. Per corner

| divider | corner | f_max (GHz) | E_cyc at 2 GHz (fJ) | E_cyc at 0.9 f_max (fJ) | function | power-up |
|---|---|---|---|---|---|---|
| lark_tspc_div2 | tt | 5.539 | 29.12 | 26.65 | matches | all states join |
| lark_tspc_div2 | ss | 3.372 | not run (row at tt only) | 21.64 | matches | all states join |
| lark_tspc_div23, MC = 0 (divide by 2) | tt | 4.359 | 60.14 | 56.15 | matches | all states join |
| lark_tspc_div23, MC = 0 (divide by 2) | ss | 2.631 | not run (row at tt only) | 45.56 | matches | all states join |
| lark_tspc_div23, MC = 1 (divide by 3) | tt | 4.248 | 57.30 | 54.64 | matches | all states join |
| lark_tspc_div23, MC = 1 (divide by 3) | ss | 2.586 | not run (row at tt only) | 44.16 | matches | all states join |
| lark_pl_div2 | tt | 3.430 | 94.69 | 89.03 | matches | all states join |
| lark_pl_div2 | ss | 2.161 | not run (row at tt only) | 71.43 | matches | all states join |
| sg13g2_dfrbp_1, Q_N to D (kit reference) | tt | 3.203 | 61.69 | 60.30 | matches | all states join |
| sg13g2_dfrbp_1, Q_N to D (kit reference) | ss | 1.933 | not run (row at tt only) | 48.64 | matches | all states join |

## 2. Size

| divider | area (um2) | transistors | source |
|---|---|---|---|
| lark_tspc_div2 | 36.288 | 11 | signoff lvs figure, cells/CELL/CELL.cdl |
| lark_tspc_div23 | 79.834 | 30 | signoff lvs figure, cells/CELL/CELL.cdl |
| lark_pl_div2 | 101.606 | 18 | signoff lvs figure, cells/CELL/CELL.cdl |
| sg13g2_dfrbp_1 | 52.618 | 34 | kit LEF SIZE, kit CDL |

## 3. Notes

1. The reference is one sg13g2_dfrbp_1 with Q_N fed to D and RESET_B
   high after a reset pulse. E_cyc counts each cell's CK input, so the
   reference's inner clock inverters and our cells' CK input charge from
   the driver are counted alike.
2. E_cyc at 2 GHz is run at tt only: the reference does not reach 2 GHz at ss.
3. lark_tspc_div23's f_max in each mode requires its first flip-flop (qb1)
   to divide too, so a switch of MC finds a valid state.
4. lark_pl_div2: f_max is measured at tt and ss only. ss (1.08 V, 125 C) is
   not lark_pl_div2's slow end: at -40 C its core needs a longer pulse than
   at 125 C (w_min at ss_cold and ss, reports/studies/pulse_window.md) and
   its generator gives a shorter one. No f_max is measured at 1.08 V and -40
   C yet, where the window configuration holds the cell to dividing at 1
   GHz.
