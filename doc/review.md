# Review table

One row for each finding of "Design review of the architecture": R1 to R15, and its
two smaller findings as R16 and R17. The fixes stand in the plan; this table says
what in the repository answers each one.

- **What covers it** names the test, check entry or script that answers the finding,
  or the step of the plan (section 11) that builds it.
- **State** says what is in the tree, not what ran. "test written" means the test or
  entry exists; whether it passes is what CI's run records. "not built yet" means
  nothing answers the finding yet; the part stands in signoff/pending under a
  `brief:` key.

The cases of the second review of the plan (issue 7) are in "Second review of the plan: cases".

| id | finding | what covers it | state |
|---|---|---|---|
| R1 | lark_pgen's pulse row was bounded by w_min and w_race of cells drawn later, so the first central cell could not pass; the dividers' generators had their own sizing, so the row judged a generator no divider uses. | Rows pgen_pulse_min_tt and pgen_pulse_min_ss in signoff/lark.limits.toml: absolute bounds (1.25 x lark_ppcla's w_min, written in with the study that measured it) at a stated load, one lark_ppcla P/PN pair (benches/pgen_pulse.sp); pgen_pulse_max is a stretch row until w_race exists. cells/lark_pgen/sizing.toml has the `drive` parameter for the dividers' generators (step 7). | rows written and run by signoff; dividers not built yet |
| R2 | Metal2/Metal3 tracks ending on a slice's top or bottom edge touch the next slice when slices stack (a short in `routed`); "everything else OBS" turned signal pins into obstructions. | tests/test_template.py: every non-rail wire, pins included, at least 0.105 um inside the top and bottom edges, and a wire 0.104 um from the top edge refused. signoff's `lef` check in signoff/lark.toml: each pin on its own net's metal, all other metal under PIN or OBS. The chain's boundary bridges come with step 8, the `routed` check with step 5. | test written (bridges and `routed`: not built yet) |
| R3 | Chain order ckbuf, stages, retime, endtap gave retime a stage clock instead of the input clock, left modctl without a clock, and put the modulus chain and MC on one track. | Step 8: `lark_prescaler.chain` with lark_retime beside lark_ckbuf, modctl below its divider with the stage clock on Metal3 track 2, MC on Metal2 inside the pair, and one per-boundary track table that also writes the chain's CDL. | not built yet |
| R4 | The sizing objective min(f_tt, f_ss/k) accepted a move that lowers tt; 20 iterations do not fill the first simplex for 11 widths; L and stack depth lived in cells without a toggle rate; klayout-pex ranking can differ from `signoff extract`. | Step 6: ratio objective with no corner allowed to fall; at most 4 grouped factors; L and depth searched on the pulsed-latch dividers; start and final re-measured on `signoff extract` netlists. | not built yet |
| R5 | E_cyc from one shared supply counted the inv_2 driver and the load cell too (about 1.5x), so the C V^2 cross-check is either failed or too loose. | lark_prescaler.benches.divider: driver, DUT and load on separate sources (VDRV, VDUT, VLOAD); charge from VDUT only, less C_load V^2 per output rise (C_load = 1 fF plus the load's measured CK input). Second method: `python -m lark_prescaler.study.divider_check` compares E_cyc of lark_tspc_div2 at tt, 2 GHz, with C_sw V^2 from the extracted capacitances (within 1.5x; reports/studies/divider_check.md). | run by signoff (E_cyc stretch rows); second method run |
| R6 | The pulse window: the loop can narrow the pulse to zero margin at tt; no cross corners; the 2/3 divider's latch-to-latch race unmeasured; fixed width limits can't follow corners; a flat divider can't sweep its own pulse. | Step 7: cores lark_pl_div2_core and lark_pl_div23_core with P/PN pins for w_min and w_race; margin rows in signoff/lark_window.toml at tt, ss_cold, ss, ff_hot and 30 mismatch samples at tt; latch 2's D from latch 1's Q stage. Step 6: margins as bounds of the sizing loop. | not built yet |
| R7 | Dividers without reset start from whatever ngspice finds; a literal sequence compare fails a good divider in the other phase; an unused state of a 2/3 divider may lock up unseen. | `start` for every cell without reset in signoff/lark.toml, and the same nets as .ic in the divider bench; the bench's phase-free compare (periods from the first settled edge); power-up rows div2_powerup and div23_powerup from every state (4 for lark_tspc_div23) with MC = 0, 1 and toggling; tests/test_views.py runs the div23 model out of state 11. | rows run by signoff |
| R8 | modctl had no clock, so MC reaches stage 1 after the ripple of every later stage and can land in the MC setup window: wrong ratio. | Step 8: modctl clocked by its stage clock; the k = 2 chain's bench counts N for every P code at f_max at every window corner. Step 4: MC setup and hold against CK in Liberty. | not built yet |
| R9 | A crashed probe read as "fails here", a vacuous compare read as 20 GHz, klayout-pex pin order differs from the CDL's, and parallel iterations shared one signoff folder. | lark_prescaler.benches: every probe returns pass, fail or error, and an error carries no value; bisection refuses a result at either end of its bracket (a divider that fails at 0.5 GHz or passes at 40 GHz gives no f_max); the wrapper instantiates by pin name and refuses pins unlike the CDL's; one run folder a probe. tests/test_benches.py and tests/test_divider.py test each. Step 6: one configuration name per worker. | test written (sizing loop not built yet) |
| R10 | f_min was taken at ss 125 C while leakage is worst at ff 1.32 V 150 C; divide-by-3 holds a node for two thirds of a period; a chain's tail stages run slowest; the retention bench must outlast the node's decay. | Retention: row ppcla_retention holds 151 us, 13 times the 11.3 us decay measured at ss on a copy without the feedback pass gate (`python -m lark_prescaler.study.retention_decay`, reports/studies/retention_decay.md). f_min bench at ff_hot (step 7) and the chain's f_min check (step 8) not built yet. | retention: run; f_min: not built yet |
| R11 | The chain as a full Liberty cell (k = 4) costs about 5,000 constraint runs, 28 CPU-hours. | Step 8: the signed-off chain is k = 2 in the window configuration with an every-code bench; longer chains only under `make demo`. | not built yet |
| R12 | Counted CI came to about 7,600 ngspice runs, 90 to 215 minutes on 2 cores, two thirds of them constraint bisections. | lark_prescaler.characterise: constraint searches bracketed from the neighbouring grid point, edge-only runs from .ic states, `set num_threads=1`, one run folder a run; 587 runs for four cells at two corners (96 s on 8 jobs, 238 s on 2). doc/ci-budget.md counts each step at 8 and 2 cores; tests/test_budget.py dry-counts signoff's bench and fault runs and the characteriser's runs (each cell's plan: a run a table, each lockstep batch's busiest member's probes, at most 24 a search) against their lines, and the characteriser stops when a cell's runs leave its plan. | counted, timed and dry-counted |
| R13 | A fixed 1 ps step over the microseconds that f_min and retention need: about 44 hours for one run. | benches/ppcla_retention.sp and benches/ppcla_decay.sp: PWL breakpoints and a 2 ns maximum step over the hold (one run: about 12 s). The minimum-pulse-width probes use a 2 ps maximum step over 1.4 ns. f_min (step 7) not built yet. | retention and studies: run; f_min: not built yet |
| R14 | Nelder-Mead over ungrouped widths and four stack depths: about 880 evaluations, 15 to 29 hours for `make sizing`. | Step 6: maxfev budget, grouped factors, depths screened to two, bisection bracketed around the previous f_max, one cell at a time, resume from reports/sizing/CELL.csv. | not built yet |
| R15 | A fault that patches a sizing file rebuilt every downstream view in the copy (Liberty at two corners, the block): about 80 CPU-minutes more. | Each [[fault]] `build` is `make cell-CELL`, which remakes one cell's layout and views. tests/test_faults.py (test_build_remakes_only_its_cell) runs `make -n` on every fault's build and fails where a command names another cell. | test written |
| R16 | Planted TSPC cut inside a series stack, not a gate wire: a floating gate can crash the simulation, and a crash is no catch. | tests/faults/tspc_inner_cut.patch (a diffusion link cut inside a series stack of lark_tspc_div2), its [[fault]] entry in signoff/lark.toml, and tests/test_faults.py. | test written |
| R17 | CI build order: `make` before `make test` and `signoff run`. | .ci/run runs, in order: `make setup`, `make` (every cell's views, then `signoff run signoff/lark.toml`), `make test`. | script written |
