# lark-prescaler design reference

lark-prescaler is a library of full-custom divider slices for IHP SG13G2, for a
PLL front end. Half of the dividers are TSPC stages. The other half use pulsed
latches after "Saving power and area with multi-bit pulsed latches", master's
thesis, Brno University of Technology, 2022 (the thesis), in which a pulse
generator drives a modified PPCLA latch. Every cell is judged by `signoff run`. This
reference says what is built and what is decided. Open items stand in
`signoff/pending`, and sections 2, 7 and 11 name what is not built yet.

## 1. Template

Every slice is drawn in one template, and `lark_prescaler.template` holds its
numbers once. `lark_prescaler.templatecheck` checks a generated GDS against them.

| item | value |
|---|---|
| height | 7.56 um, two 3.78 um CoreSite rows |
| width | a multiple of 0.48 um |
| site | lark_dsite, 0.48 x 7.56 um (lef/lark_site.lef) |
| origin | lower left |
| boundary | prBoundary, 189/4 |
| rails | Metal1, 0.44 um wide, centred on the row lines: VSS at y = 0 and y = 7.56 um, VDD at y = 3.78 um |
| NWell | y = 1.75 to 5.81 um, 0.24 um past the left and right edges |
| pSD | the kit cells' edges, mirrored into the upper row; nSD is not drawn, as in the kit cells |
| taps | ntap1 under VDD and ptap1 under each VSS rail, in every slice |
| devices | sg13g2_lv_nmos and sg13g2_lv_pmos |
| Metal3 tracks | vertical, 0.20 um wide, at 0.96 um pitch from x = 0.48 um: track 0 clock, track 1 modulus chain, track 2 stage clock |
| Metal2 | stage-to-stage data, vertical, 0.48 um pitch |
| edge keep-out | every non-rail wire, pins included, 0.105 um (half of M3.b) inside the top and bottom edges |

The lower row is unflipped and the upper row flipped, so a slice abuts kit
cells on both rows. Slices also stack in a column without flipping and share
the outer VSS rails.

The LEF of a slice is CLASS CORE, SITE lark_dsite, SYMMETRY X. VDD and VSS are
PINs with USE POWER and USE GROUND. Every signal port is a PIN on its own metal,
and all other metal is under OBS.

### Rules for the routed block

Every Metal1 signal pin of the slice, that is every pin shape of its top
cell, has a Via1 landing. A 0.29 um square centred on the
pin, the Metal2 of the kit's Via1 in either direction, stays 0.21 um (M2.b)
from all other Metal2 of the slice, the pin's own net included, since the LEF
gives that Metal2 as OBS. The router keeps the square free as if it were
another net's wire, and `lark_prescaler.templatecheck` refuses a slice without
it. A sub-cell's pins are not the slice's: the parent's wires land on them. The test test_every_pin_of_every_cell_has_an_access_point runs OpenROAD's
pin access on every cell of the library, unflipped and flipped. Before this
rule lark_tspc_div23's MC and lark_ppcla's P lay under another net's Metal2
and had no access point (finding T2-2 of the review table).

The block's power grid puts no via on a slice's rails and no Metal2 or Metal3
over a slice. The rails are Metal1 follow-pins fed from a Metal2 and Metal3
core ring at the row ends. Metal4 and above may cross a slice with no via into
it. Every slice's clock strip on Metal3 track 0, and some of its Metal2 wires,
cross the VDD rail at y = 3.78 um, where a via stack would short them. At the
outer VSS rails a stack's Metal3 pad came 5 nm from the end of a clock strip,
which stops 0.105 um from the rail centre where M3.b asks 0.21 um (finding
T2-3). Ending the strips farther from the edge would leave the VDD rail as it
is, so the rule belongs to the block. The slice's part is the edge keep-out of
the table above, which templatecheck checks, so that two slices stacked in a
column leave exactly M3.b between their strips. A 0.44 um Metal1 rail at the
kit's 0.135 ohm per square has 0.31 ohm per um of row.

### Generation

Each cell is generated from its sizing file, `cells/CELL/sizing.toml`, and
its circuit, `lark_prescaler/cells/CELL.py`. The generator places device columns
in the template, `lark_prescaler.router` wires the nets on Metal1 and Metal2, and
pdkmaster.io.klayout writes `build/gds/CELL.gds`.

A cell may place sub-cells right of its devices, each generated from its own
module and sizing file and placed as an instance of the same GDS cell. The
circuit names each instance's cell and the net on each of its ports, and the
generator refuses an instance whose ports differ from the sub-cell's. The
sub-cell's metal joins the parent's router as fixed shapes. A piece that
touches one of its pins carries the net of that pin, and the pin is a
terminal of that net. A parent pin may be a sub-cell's pin (lark_pl_div2's Q).
The parent's CDL holds the sub-cell's subcircuit and an instance of it. PDKMaster primitives of
c4m-pdk-ihpsg13g2 draw the devices, contacts, vias and wires. The prBoundary,
the pin shapes and the pin labels are drawn with klayout.db, because
c4m-pdk-ihpsg13g2 maps prBoundary to 189/0. c4m-flexcell's canvas is not used,
since at 3.78 um rows and a 0.48 um grid it breaks the kit's rules. No primitive has
failed the kit's deck in the template, so a klayout.db fallback for primitives
is not written.

## 2. Cells and ports

### Central cells (built)

| cell | function | size (um) |
|---|---|---|
| lark_tspc_div2 | divide by 2: a TSPC flip-flop with its output fed back, and an output inverter | 4.80 x 7.56 |
| lark_tspc_div23 | divide by 2 (MC = 0) or by 3 (MC = 1): two TSPC flip-flops, the mode gate merged into the second's first stage, the output inverter in two fingers | 10.56 x 7.56 |
| lark_pgen | rising-edge pulse generator: NAND and inverter with a double-stacked delay inverter (the thesis, section 4.1), and an inverter on P for PN | 3.84 x 7.56 |
| lark_ppcla | modified PPCLA pulsed latch, transparent while P = 1 (the thesis, section 4.2) | 4.80 x 7.56 |
| lark_pl_div2 | pulsed-latch divide by 2: a clock buffer, a local generator and lark_pl_div2_core as a sub-cell | 13.44 x 7.56 |
| lark_pl_div2_core | one modified PPCLA latch, D from qy through two inverters | 6.72 x 7.56 |

| cell | port | direction | pin |
|---|---|---|---|
| lark_tspc_div2 | CK | input | Metal3, track 0 |
| | Q | output | Metal1 |
| lark_tspc_div23 | CK | input | Metal3, track 0 |
| | MC | input | Metal1 |
| | Q | output | Metal1 |
| lark_pgen | CK | input | Metal3, track 0 |
| | P | output | Metal1 |
| | PN | output | Metal1 |
| lark_ppcla | D | input | Metal1 |
| | P | input | Metal1 |
| | PN | input | Metal1 |
| | Q | output | Metal1 |
| lark_pl_div2 | CK | input | Metal3, track 0 |
| | Q | output | Metal1, the core's Q |
| lark_pl_div2_core | P | input | Metal1 |
| | PN | input | Metal1 |
| | Q | output | Metal1 |

Every cell also has VDD and VSS on its Metal1 rails. No cell has a reset.

lark_tspc_div23 holds two state bits: Q1 <= Q2 and Q2 <= !(Q2 | MC & Q1), with
Q = Q2. Q is high for exactly one input cycle per output period in both modes,
so Q serves as the state signal that lark_modctl takes. The unused state 11 leaves
within one cycle. The first flip-flop samples its own small inverter of Q2's
complement rather than Q, so that it neither loads Q nor waits for it, and the
output inverter has two fingers because Q drives the next stage's CK. Both
changes follow the study of what limits the cell's f_max
(reports/studies/div23_limit.md). Its stage-3 clocked pull-downs MN14 and MN26
start at 0.54 um because the characteriser's operating points with the clock
stopped hang on gmin at tt with 0.63 or 0.50 um and not with 0.40 or 0.54 um.
This is no margin. The stage-3 nodes float with the clock stopped, and their
operating point is decided by leakage alone.

lark_pgen makes P with the NAND and its output inverter, and PN with one
more inverter on P, so PN is P's full-swing complement and trails it by one
inverter delay. lark_ppcla writes a 1 through the PMOS on PN, so PN is not
taken from the NAND, whose output stays well above ground through a pulse
(0.27 V at its lowest at tt). lark_ppcla takes both.

lark_pl_div2_core is lark_ppcla's latch, whose storage node s toggles on
each pulse: a stacked inverter (MNE1, MPE1 and on, its depth and length in
the core's [delay] table) and an inverter (MND, MPD) make D = !s from qy,
and the loop s, qy, db, D sets the race limit w_race. The stack lengthens
the loop for the race limit, and the loop's length also bounds f_max. D is taken from qy rather
than fb, so that the weak feedback inverter, which must flip before the gate
closes, keeps lark_ppcla's load. lark_pl_div2's generator is lark_pgen's
circuit behind a clock buffer of two inverters, which gives the NAND and the
delay stack one sharp edge (CKI). On
CK itself the NAND would turn on at a lower level than the stack turns over,
and the pulse would widen with a slow CK edge until the core raced. Its
sizing file, in lark_pgen's format with the buffer's widths added, sets a
deeper and wider delay stack than lark_pgen's, whose NMOS width sits between
the core's low margin at the cold corners and its high margin, and says why.
P and PN end their rows beside the core's gates, the output inverter above
the complement inverter, since their wiring lowers f_max. The upper row holds
the buffer, a spacer column, the NAND and the output inverter, six columns,
which makes the generator 6.72 um wide. The lower row holds the stack and the
complement inverter behind two spacer columns.

The reference divider is the kit's sg13g2_dfrbp_1 with Q_N fed to D, extracted
by `signoff extract` and measured by the same benches. The benches drive every
divider through the kit's sg13g2_inv_2.

### Cells not built yet

| cell | function |
|---|---|
| lark_pl_div23 | pulsed-latch divide by 2 or 3: a local generator and lark_pl_div23_core (two latches; latch 2's D from latch 1's Q output stage) |
| lark_modctl | modulus-control slice, ports CK, mod_in, PB, ST -> MC, mod_out, clocked by its stage's clock; ST is its divider's Q |
| lark_ckbuf | clock input buffer |
| lark_retime | output retiming slice, re-sampling the chain's output on the input clock |
| lark_endtap | end and tap slice: closes a column, carries ntap1 and ptap1, ends the tracks |

lark_pl_div23_core is lark_pl_div23 without its generator, with P and PN as
pins. Its local generator comes from lark_pgen's generator and sizing-file
format, as lark_pl_div2's does. lark_modctl's
shortest CK-to-MC delay must exceed lark_pl_div23's MC hold time at every corner.
Multi-bit pulsed-latch counter slices and a divide-by-4/5 are the next release.

### Sizing

Each sizing file holds one width for each device, one channel length for the
cell, and for lark_pgen, lark_pl_div2's generator and lark_pl_div2_core a
stacked inverter's length and depth ([delay]). lark_pl_div2's file sizes its generator only, and the
core's own file sizes the core, alone and as the sub-cell. The sizing
file is the one source of sizes for the schematic and the layout.

The sizing loop, `make sizing CELL=NAME` (`python -m lark_prescaler.sizing
NAME`), tunes a cell for the highest input rate after extraction. Its variables
are the groups of the sizing file's [groups] table, at most four width groups a
cell. A width group scales its devices' start widths by one factor within its
range, and a device in two groups takes both factors. A candidate's widths are
snapped to 10 nm and clipped to the template's limits (0.15 to 0.92 um NMOS,
0.15 to 1.24 um PMOS). The snap is twice the kit's grid because the generator
centres a device's contacts, so a width on an odd 5 nm puts them off the grid
and fails the kit's deck. A width past a limit and a factor past its range are
refused. A parameter group sets the delay inverter's length (`delay.l`, snapped
to 10 nm, since a gate is centred on its column too) or its stack depth
(`delay.depth`). A sizing file refuses a length off the 10 nm grid.

| cell | group | devices | range |
|---|---|---|---|
| lark_tspc_div2 | clocked | MP2, MP3, MN3, MN4 (gates on CK) | 0.5 to 1.3 |
| | data | MP1, MN1, MN2, MP4, MN5 | 0.5 to 1.3 |
| | output | MPI, MNI | 0.4 to 1.3 |
| | pn | every PMOS | 0.6 to 1.3 |
| lark_tspc_div23 | clocked | MP12, MP13, MN13, MN14, MP21, MP25, MN25, MN26 | 0.5 to 1.3 |
| | data | the other devices of both flip-flops, and the first one's input inverter MPD, MND | 0.5 to 1.3 |
| | output | MPO1, MPO2, MNO1, MNO2 (two fingers) | 0.4 to 1.3 |
| | pn | every PMOS but MPM | 0.6 to 1.3 |
| lark_pl_div2 | delay_length | delay.l of the local generator (um) | 0.13 to 0.40 |
| | delay_depth | delay.depth, screened | 2 to 3 |
| | delay | MND (the delay stack's NMOS, which end the pulse) | 0.66 to 2.0 |
| | nand | MNA, MNB, MPA, MPB | 0.5 to 1.3 |
| | output | MNO, MPO (the inverter driving the core's P) | 0.5 to 1.0 |

The mode inverter of lark_tspc_div23 keeps its start widths. The loop sizes
lark_pl_div2's local generator only, and its clock buffer and complement
inverter keep their start widths. Its core keeps its own sizing file, since
the window configuration judges the core as a cell of its own. The delay
group keeps MND between 0.30 um, below which the generator puts no contact
in a diffusion end, and 0.92 um, the template's widest NMOS. The output
group stops at 1 because MPO starts at the widest PMOS, 1.24 um. No point of
lark_pl_div2's run meets every bound, so its sizing file keeps the start
(signoff/pending, brief:sizing:lark_pl_div2).

Each evaluation has its own run folder, build/sizing/CELL/WORKER/K/, which is a
small project root, so that signoff writes only inside it.

| step | what it does |
|---|---|
| generate | writes the candidate's sizing file and draws its GDS, CDL and LEF with the generator of `make`, and the same views of each sub-cell from the sub-cell's own sizing file |
| drc_lvs | `signoff run signoff/iter-CELL-WORKER.toml --only drc,lvs` on a configuration of the cell and its sub-cells that includes the limits file. Its report.json decides, and a failure is an infeasible point with its reason. The area is signoff's figure CELL.area_um2 |
| extract | klayout-pex 2.5D (`kpex extract --pdk ihp-sg13g2 --2.5D --mode CC`) of the cell and of each sub-cell, with inner nets renamed to the schematic's through its LVS cross-reference |
| bench | the divider bench at tt and ss, every mode: f_max, function, power-up and E_cyc at 2 GHz, tt. Each search starts in the eighth of the whole bracket that holds the last f_max, aligned to the whole bracket's bisection so that it ends on the same rates, and searches the whole bracket when f_max lies outside it |
| margin | for a pulsed-latch divider, the margin bench at tt and ss on the extracted divider and core, both window edges bisected: m_low and m_high (section 3) |

klayout-pex extracts a cell with a sub-cell flat. The loop dissolves the
sub-cell in a copy of the GDS, drops its pin labels and writes a flat CDL
whose inner nets are named INSTANCE_NET, as `signoff extract` names them. Left
hierarchical, klayout-pex makes the sub-cell's inner pins extra ports of the
top cell.

A bench error is an infeasible point with its reason, and the record keeps no
figure of it. The objective is min(f_tt / f_tt0, f_ss / f_ss0), f_tt0 and
f_ss0 being the start's figures of the same evaluation. For a 2/3 divider each
corner's f_max is the worse of the two modes. A point is infeasible when either
corner falls below the start, function or power-up fails, E_cyc at 2 GHz, tt,
exceeds the reference divider's at the same rate, the area exceeds that of
the kit flip-flop divider of the same function, or a pulsed-latch divider's
margin falls below its row of the window configuration at tt or ss. A pulse
that never crosses vdd/2 gives m_low 0 and no m_high, and both count as short.

| cell | E_cyc bound | area bound | margin bounds |
|---|---|---|---|
| lark_tspc_div2 | row div2_ecyc_total_2g of the limits file, 61.69 fJ | sg13g2_dfrbp_1, 52.618 um2 | |
| lark_tspc_div23 | rows div23_mc0_ecyc_total_2g and div23_mc1_ecyc_total_2g, 61.69 fJ | two sg13g2_dfrbp_1 and one sg13g2_a21oi_1, 114.307 um2 | |
| lark_pl_div2 | row div2_ecyc_total_2g, 61.69 fJ | sg13g2_dfrbp_1, 52.618 um2 | rows pl_div2_m_low and pl_div2_m_high of the window's limits file, 1.25 each |

The bounds, the budget and the first simplex are in
lark_prescaler/sizing/loop.toml. scipy's Nelder-Mead minimises -score for a
feasible point. An infeasible point with figures costs its summed shortfalls,
and one without figures costs 10, so any feasible point ranks above it.
Nelder-Mead draws no random number, so a run is fixed by its start, its
simplex and its record. Each evaluation appends a row to
reports/sizing/CELL.csv and prints one progress line. The loop resumes by
replaying the search, the record answering every point already evaluated, and
a garbled row stops it with its line number.

The final re-measures the start and the best feasible point on the netlists
that `signoff extract` writes, and only these figures decide. Where the final
beats the start at both corners, its widths go into the sizing file's [w]
table and its length and depth into [delay], and its [start] and [start.delay]
tables keep the start, from which the factors scale.
reports/sizing/CELL.md gives both points' figures beside klayout-pex's.

## 3. Figures and their definitions

| figure | definition |
|---|---|
| f_max | The highest input rate at which every output period equals N input periods, and the output goes below 0.1 vdd and above 0.9 vdd in every period. Periods are counted phase-free from the first settled rising output edge, over 64 input cycles after 16 of settling, from the `start` state. Found by bisection (section 5), then re-checked at 0.25, 0.5 and 0.75 of it. |
| function | The output at 0.25, 0.5, 0.75 and 1 x f_max equals the Verilog model's for the same input edges and MC, a constant 0 to N cycles late. |
| power-up | From every state of the divider (4 for a 2/3 divider), with MC = 0, MC = 1 and MC toggling, the output equals the model's from input cycle N on. |
| E_cyc | The energy per input cycle drawn for the cell, including the charge its own CK (and MC) input takes from the driver: the DUT's supply, plus the driver's supply charge with the DUT less the driver's own with no DUT at the same rate, less C_load V^2 per output rising edge that the DUT charges. The same for the reference divider. Taken only where the function passes at that rate, at 2 GHz (at tt) and at 0.9 f_max. |
| area | prBoundary width x 7.56 um: signoff's figure CELL.area_um2. |
| pulse width | The time P of lark_pgen spends above vdd/2 after a rising CK, loaded by one lark_ppcla P/PN pair. In the same run PN spends a matching time below vdd/2. |
| w_min | The least width at vdd/2 of an ideal P pulse at which lark_ppcla captures both a 1 and a 0, with PN made from that P by lark_pgen's complement inverter. |
| capture | lark_ppcla on lark_pgen's P and PN takes D on every pulse: with D 1, 0, 1, ... between pulses, Q read 0.9 ns after each rising CK is D's level, above 0.8 vdd or below 0.2 vdd. |
| retention | lark_ppcla holds its state with P = 0 while D opposes it. The figure is the worse output's distance from the wrong rail over the hold, as a share of vdd. The hold is at least 100 us and at least ten times the decay time of a storage node without feedback at ss. |
| stopped-clock supply current | The supply current of a TSPC divider with CK stopped high and with CK stopped low, once its dynamic nodes have settled. |
| pulse margins | The open time of the latch's gate is the P width plus the skew s, from the earlier of PN's fall and P's rise to the later of P's fall and PN's rise. With PN leading on both edges, s is the leading skew (PN fall to P rise). Where PN rises after P falls, that trailing skew adds too. The rows are m_low = (w_pulse + s) / (w_min + s) >= 1.25 and m_high = (w_race + s) / (w_pulse + s) >= 1.25, so the skew counts once. w_pulse, w_min and w_race are read on P at vdd/2. w_min is the least width at which one pulse leaves the core advanced in every state. w_race is the least width at which one pulse advances the state by more than one step in any state and mode. |
| f_min | The lowest input rate of a TSPC cell. Each transient runs the cell for two cycles of its mode at a period T, then stretches one clock phase. Each dynamic node that a stage reads in that phase has a hold, its time from the phase's edge to its crossing of vdd/2. The stretched phase takes the longer share of T, 1/2, or 2/3 in divide-by-3, whose output hands the next stage a clock of 1:2 duty. A run holds at T when every such node is decided after the edge and its hold is at least that share of T. f_min is the inverse of the longest T at which every phase and position of the mode's cycle holds. |

The specification asks each custom divider to beat the reference divider. The
f_max rows are bounded by the reference's f_max at the same corner. The row for
the pulse width at each corner is bounded below by 1.25 x lark_ppcla's w_min at
that corner, and above by a stretch bound until w_race exists.

The Liberty figures take delay at 50% of vdd and transition from 20% to 80%,
with straight input ramps. A pin's capacitance is its charge over the swing.

Every probe of every bench returns pass, fail or error, and an error is never
a figure. An ngspice error, a missing measure, a run that reaches its count, an
empty or truncated netlist, pins unlike the schematic's and a result at either
end of a bracket are errors. The bench then exits non-zero, says why and
prints no figure.

## 4. Corners

| corner | configuration | models | vdd (V) | temp (C) |
|---|---|---|---|---|
| tt | cells, window | mos_tt | 1.20 | 25 |
| ss | cells, window | mos_ss | 1.08 | 125 |
| ss_cold | window | mos_ss | 1.08 | -40 |
| ff_hot | window | mos_ff | 1.32 | 150 |
| sf_cold, fs_cold | window | mos_sf, mos_fs | 1.08 | -40 |
| sf_hot, fs_hot | window | mos_sf, mos_fs | 1.32 | 150 |

tt and ss are the kit's Liberty corners, so the kit's own cells compare on the
same terms. ss_cold is the thesis's slow corner (its Table 4.3). ff_hot is its
fast corner and the leakiest, where f_min belongs. The cross corners sf and fs
serve the margin rows, since NMOS and PMOS moving apart move the pulse width
and the race time apart. Each cross corner takes the temperature of the
extreme corner at its supply, ss_cold at 1.08 V and ff_hot at 1.32 V, so that
it differs from that corner only in NMOS and PMOS moving apart. The window
configuration also runs 30 mismatch samples at tt, and the edges bench's
probe 30 more at ss_cold. `make sweep-temp`, from -40 to 150 C
in 10 C steps at 1.08, 1.20 and 1.32 V, is not built yet and is not run in CI.

## 5. Benches

Every bench runs on the netlist that `signoff extract` writes
(`build/extracted/CELL.spice`), with the kit's models of the corner. Each
ngspice run has one thread (`set num_threads=1`) and its own run folder, and is
bounded by a count (time points or iterations), never by seconds. Long runs take PWL
breakpoints and a maximum step per phase, never a fixed picosecond step over
microseconds.

| bench | kind | cell | figures |
|---|---|---|---|
| pgen_pulse | deck, benches/pgen_pulse.sp | lark_pgen | pulse width at P and PN |
| pgen_arcs | command, `lark_prescaler.characterise.pgen_check` | lark_pgen | the CK -> P tables against ngspice on a running clock, as a share of the 5%-or-2-ps bound |
| ppcla_retention | deck, benches/ppcla_retention.sp | lark_ppcla | retention |
| capture (cells, window) | command, `lark_prescaler.benches.capture` | lark_pgen and lark_ppcla | capture, wrong ones and zeros |
| divider_div2, divider_div23_mc0, divider_div23_mc1, divider_pldiv2, divider_ref | command, `lark_prescaler.benches.divider CELL --only fmax` | each divider and mode | f_max, function, E_cyc |
| divider_div2_powerup, divider_div23_powerup, divider_pldiv2_powerup, divider_ref_powerup | command, `--only powerup` | each divider | power-up |
| fmin_div2, fmin_div23_mc0, fmin_div23_mc1 (window) | command, `lark_prescaler.benches.fmin CELL [--mode M]` | each TSPC divider and mode | f_min |
| margin_div2 (window) | command, `lark_prescaler.benches.margin lark_pl_div2` | lark_pl_div2 and lark_pl_div2_core | w_pulse, both skews, w_min, w_race, both margins |
| edges_pl_div2_ramps, edges_pl_div2_chain, edges_pl_div2_divide, edges_div2_ramps (window) | command, `lark_prescaler.benches.edges CELL --only PART` | lark_pl_div2, lark_tspc_div2 | divides on slow CK ramps, in a chain of three, and at 1 GHz |

pgen_pulse drives CK with 40 ps edges and measures the second pulse, so that the
first settles the delay stack. ppcla_retention stores opposite values in two
latches with a 300 ps pulse, then turns each D against its latch for 151 us,
with a 2 ns maximum step over the hold.

### Divider bench

| item | value |
|---|---|
| input | ideal PWL clock, ramp 10% of the period and at most 20 ps, through two sg13g2_inv_2 |
| load | the CK input of a second instance of the same cell, plus 1 fF |
| supplies | driver VDRV, DUT VDUT and load VLOAD, each at vdd; ground shared |
| start | the cell's `start` nets of signoff/lark.toml as .ic; the reference gets a reset pulse |
| time step | at most a fortieth of the input period |
| f_max search | bracketed bisection over the period, 0.5 GHz (must pass) to 40 GHz (must fail), to 1%, at most 14 probes. Under signoff (`--around-from reports/fmax.toml`) it starts in the 32nd of that bracket that holds the f_max of the last reference run, aligned to the whole bracket's bisection so that it ends on the same rates, and searches the whole bracket where f_max lies outside it. `make reference` writes reports/fmax.toml with reports/reference.md |
| compare | phase-free: each output period within a quarter input period of N periods |
| power-up | 24 cycles at 1 GHz, MC toggling every 6 cycles in the toggling pattern, four switches |

A divider that fails at 0.5 GHz or passes at 40 GHz has no f_max. A run whose
output leaves its start level before the first edge is an error.

### f_min bench

The f_min bench takes its cells from the divider bench's descriptions, which
name each TSPC cell's dynamic nets, and refuses a cell without a `precharge`
entry in signoff/lark.toml. It drives the divider bench's deck.

| item | value |
|---|---|
| warm-up | the cell's `start` state, then 4 + 2N cycles at 1 GHz and one more a position |
| slow cycles | in a search run, the last 2N of those periods at the period T under test, the stretched phase taking its share of T |
| stretch | one phase after edge 5 + 2N + k for each position k of the mode's cycle, both phases; 2 us at 1 GHz, and in a search run 1.25 times the hold at 1 GHz, at most 2 us |
| hold | from the stretched phase's edge at the cell's CK to the net's first crossing of vdd/2 after 0.3 ns |
| state | read from every net of the cell's states in the stretched low phase, or before the stretched high phase's edge; the N positions must show N states |
| search | each run's longest T, bracketed to 1%, at most 24 search runs a bench |
| steps | at most 0.5 ns, with `.options reltol=1e-4 rshunt=1e15 xmu=0.4` |

A net counts only where a stage reads it. The bench takes the transistors of
the extracted netlist and knows CK's level and MC's, which the run holds,
with the nets that follow from MC alone (MCB). Every other gate may be on. A
stack net that held transistors join to a rail is that rail. A net is read in a phase when a transistor it gates joins a rail to a
stage's output that is not at that rail's level, through transistors that
CK holds on in that phase or in the next one, since the next phase's
transistors see the net's level at the edge. A net is also read where its own
stage does not drive it in the next phase for every level of the stage's other
inputs. An unread net sets no hold until one of the outputs that left it
unread crosses vdd/2. In lark_tspc_div23 with MC = 1, x2 shares its charge
with d2 after CK rises while Q2 falls, and sits near vdd/2. y2 has evaluated
low by then, and stage 1 drives x2 again while CK is low, so x2 is unread.
A net whose transistors reach only nets that no stage reads is not read
either. With MC = 0, MCB ties d2 to VSS and opens the PMOS branch through qb1,
so no stage reads qb1, and the first flip-flop (d1, x1, y1, qb1) sets no hold.
The state is read on the nets that some stage reads, so states that differ
only in the first flip-flop are one. The figure of a mode holds while MC
stays at its level. A divider whose MC switches needs a rate above both
modes' figures.

Each run's search starts from its run at 1 GHz, whose hold over the share
gives the top of the bracket. It probes the period that the last hold gives,
kept inside the bracket. After a run that fails outright it probes 8, 16,
32% below the top, and else halves the bracket. Where the slow cycles leave a
read net undecided or the cell in a state unlike the run at 1 GHz, the run
fails at that period. A search stops where its run holds at a period at
which another run already failed. f_min is the inverse of a period that a
run held.

In a run at 1 GHz, a read net undecided 0.3 ns after the edge and a run in
no state of the cell are errors, and in any run a wrong count of edges at the
cell's CK is one. A mode in which no net crosses within the stretch prints
the stretch's bound as its figure and says so. At the default reltol, a 47 ns
hold moved by 10% between maximum steps of 0.5 and 0.05 ns, and at 1e-4 by
0.1% between 0.5 and 0.2 ns. Without rshunt and xmu, runs with phases of
hundreds of nanoseconds stopped on a time step too small at the driver's
inner node. rshunt leaks under 1.5 fA from a net, against the nA that
discharge one at ff_hot, and xmu moved no hold by 0.5%.

### Margin bench

The margin bench takes the divider and its core from
`lark_prescaler.benches.pulsed_cells`, which names P and PN among the
divider's nets, the core's states by their nets' levels and the net that
changes on every step. Under signoff it bisects both edges at tt, ss and
ss_cold, and probes the two margin points at the other corners and at every
mismatch sample.

| item | value |
|---|---|
| divider run | CK with 40 ps edges, Q loaded by 1 fF; P and PN on the second pulse |
| edges | each edge's time at vdd/2 and its slope there, taken from 40% to 60% of vdd, or over the middle half of how far a runt goes past vdd/2; P's top and PN's bottom are recorded |
| core run | one instance a state from its `.ic`, one rail-to-rail P/PN pulse of linear edges with the divider's slopes and skews, only the width changed, so that a narrow pulse is a triangle like the divider's runt; the state read 5 ns after the pulse |
| step | a move of the step net across both 30% and 70% of vdd |
| w_race search | least width that steps some state twice, 5 ps (must fail) to 1000 ps (must pass), to 0.5 ps |
| w_min search | least width that leaves every state advanced, 5 ps (must fail) to the widest probe of the w_race search that did not race (must pass), to 0.5 ps |
| margin points | (w_pulse + s) / 1.25 - s must step every state; 1.25 (w_pulse + s) - s must step no state twice; a low point below zero is a P that stays under vdd/2 |

A state still undecided at the read counts as not captured and as raced, the
side that narrows the window: a bisection landed within a fraction of a
picosecond of a metastable width at ss_cold. A state that steps and falls
back has not captured: at ss_cold the core did so from Q = 0 with pulses of
172 to 189 ps, while 200 ps captured. Where the widest pulse that did not race
leaves some state unadvanced, the window is empty and the bench prints both
margins as 0. A divider whose P never crosses vdd/2 has no pulse: the bench
prints m_low = 0 and no high margin.

### Capture bench

The capture bench puts lark_pgen's P and PN on lark_ppcla's, as the routed
block wires them, and reads whether the latch takes D on every pulse. One
deck holds two such pairs, which differ only in how CK reaches the generator.

| item | value |
|---|---|
| CK | period 2 ns, high 1 ns, 8 rising edges; one pair from an ideal source with 40 ps edges (0 to 100%), the other through an sg13g2_inv_1 from such a source |
| D | an sg13g2_inv_1 whose input moves on each falling CK, so that D is 1, 0, 1, ... at the rising edges, the first over the start's 0 |
| load | Q into an sg13g2_inv_1 |
| start | lark_ppcla's `start` nets of signoff/lark.toml as .ic |
| read | Q 0.9 ns after each rising CK at the generator, crossing vdd/2; above 0.8 vdd is 1, below 0.2 vdd is 0 |
| figures | captured (1 when Q is D after every pulse of both pairs), wrong_ones and wrong_zeros (pulses after which Q missed a 1 or a 0), pulses, and pn_bottom (PN's shallowest low over the pulses, a share of vdd) |

A Q between the two levels counts as wrong on the side of the D it missed. A
CK with other than 8 rising edges, a D unlike the stimulus and a Q off the
start before the first pulse are errors. Under signoff the two cells come
from signoff's netlist and the inverter from
build/extracted/sg13g2_inv_1.spice. With `--corner` all three come from
build/extracted/, or from the folder that `--extracted` names.

### Edges bench

The edges bench takes any divider without MC from the divider bench's
descriptions and runs the divider bench's deck, probe and compare in three
parts. Each part is its own [[bench]] entry of the window configuration, so
that the mismatch samples run only the probe.

| part | input | cycles settling, measured | figures |
|---|---|---|---|
| ramps | 250 MHz from an ideal PWL source on CK itself, one run for each straight ramp of 0.1, 0.2 and 0.5 ns from 20% to 80% of vdd, and one at the cell's CK max_transition in its Liberty where that is none of them | 2, 8 | divides_ramp_100, divides_ramp_200, divides_ramp_500, divides_ramp_max, ramp_max_ps |
| chain | three instances at 1 GHz, the first on the divider bench's drive, each next CK the previous Q | 4, 24 | divides_chain |
| divide | the divider bench's drive and compare at 1 GHz | 4, 16 | divides_1g, delay_1g_ps |

The ramps part steps 5 ps at most. The divider bench's fortieth of the
period, 100 ps at 250 MHz, steps over a pulsed-latch divider's pulse.

Each instance starts from the cell's `start` state, and the reference's share
one reset pulse. The last Q of each part is loaded as in the divider bench; a
chain stage's Q drives the next stage's CK alone. Stage k of the chain must
divide by N^k, and every part is judged by the divider bench's compare: each
output period within a quarter input period of its ratio, with full swing. A
figure is 1 where the cell divides and 0 where it does not.

The ramps are straight, so their 0-100% time is the 20-80% time over 0.6
(0.833 ns for 0.5 ns). The Liberty's limit is the greater of the CK pin's
max_transition in lib/lark_tt.lib and lib/lark_ss.lib, 0.5 ns for
lark_pl_div2 and 0.4 ns for lark_tspc_div2. delay_1g_ps is the mean time from CK's rise at the
cell's pin to each Q edge, both at vdd/2, printed where the probe divides.
signoff needs such an analog figure beside a 0/1 figure to see that mismatch
acts on the samples.

## 6. Characterisation and views

| view | written by | committed |
|---|---|---|
| CDL schematic | `lark_prescaler.cdl`, from the circuit and the sizing file, never from a layout | cells/CELL/CELL.cdl |
| GDS | the generator (section 1) | no: build/gds/CELL.gds |
| LEF | `lark_prescaler.lef`, from the GDS | cells/CELL/CELL.lef |
| Verilog | `lark_prescaler.verilog`, the cell's function, and a specify block from the cell's Liberty at tt (`lark_prescaler.specify`) | cells/CELL/CELL.v |
| Liberty | `lark_prescaler.characterise`, at tt and ss | lib/lark_tt.lib, lib/lark_ss.lib; the cores in lib/lark_cores_tt.lib, lib/lark_cores_ss.lib |
| datasheet | `lark_prescaler.datasheet`, from the Liberty and the last whole signoff run | cells/CELL/CELL.md |

Everything generated is rebuilt from source on every CI run. signoff's
[[rebuilt]] entries fail when a committed view differs from the one its sources
make now.

The characteriser runs ngspice on the extracted netlists. It instantiates pins
by name through a wrapper, runs one table per ngspice process, and simulates
only the edge it measures, from an .ic state. lark_pgen's edges are taken on
a running clock instead. Each is the second rising or falling edge of a 4 ns
clock, since the delay stack's floating inner nodes keep the charge of the
pulse before, which the first edge after power-up lacks. The bench pgen_arcs
simulates lark_pgen's CK -> P arc the same way at two grid points and one
point between them, and holds the tables to 5% or 2 ps. Constraint searches are bracketed
from the neighbouring grid point and take at most 24 probes. It keeps each
cell's figures in `build/characterise/CORNER/CELL.json` with the hash of the
netlist they came from. A cell that fails leaves no library behind.

A complement pin is driven as the library's generator makes it where the
cell's own figures depend on it alone. The cell module names the pin, the pin
it complements and the generator, lark_pgen for lark_ppcla's PN and
lark_pl_div2 for lark_pl_div2_core's. Such a transient drives the pin from
the complemented pin's source through a copy of the generator's complement
inverter, MNC and MPC as its sizing file sizes them, one copy a cell
instance. The inverter has a supply of its own, so the cell's internal
energy holds none of the inverter's, and its gate follows the source through
a controlled source, so that the source's charge is the cell's pin alone.
The tables' transitions are those of the complemented pin. The DC leakage
runs hold the complement at its level, where the inverter stands at DC.
Figures kept from an earlier run are taken only if the inverter's sizes are
the same too.

lark_pl_div2_core takes its PN from the inverter in every transient.
lark_ppcla takes it so only for its minimum pulse width on P, so that a P
which passes that check is one that lark_pgen's PN lets it capture. Its
delay tables, energy, pin charge, setup and hold take PN as P's exact
complement, since signoff's arcs check simulates them so and holds the
tables to 5% or 2 ps. On lark_pgen's PN, which trails P by one inverter
delay, the latch takes a 1 later than its P -> Q table says
(``brief:liberty:lark_ppcla_pn``).

A divide-by-2 cell is characterised from its description in its cell module
(`TOGGLE` and `state`): its clock, its output, the clock's complements with their generator, whether
an edge or a pulse toggles Q, and the nets of each state. The start state must
be the `start` of signoff/lark.toml, or for a core the start of the instance
that holds it. From these the characteriser derives the runs, the ff group and
the pins, so such a cell needs no characteriser module of its own.
lark_tspc_div2, lark_pl_div2 and lark_pl_div2_core are characterised this way.
lark_pl_div2 takes 548 ps from CK to Q at ss into the least load, so its
description lengthens each table window and each normal clock phase of its
probes by 300 ps.

The pulse-clocked cores are no row cells, so their Liberty is kept in a library
of its own, lib/lark_cores_CORNER.lib, which the cells configuration does not
read. A core's minimum pulse width is the least P width at which Q reaches its
new rail from either state. A pulse past the feedback race toggles Q twice, and
the window configuration measures that limit. Each point of a core's delay
tables is one P pulse of 1.25 times the minimum pulse width at its transition,
the narrowest pulse the specification allows.

| table | index 1 | index 2 |
|---|---|---|
| delay, transition, energy | input transition 0.01, 0.04, 0.2, 0.5 ns | output load 0.0005, 0.003, 0.012, 0.04 pF |
| setup, hold | constrained pin transition 0.01, 0.1, 0.5 ns | related pin transition, the same |
| minimum pulse width | constrained pin transition, as above | |

The cores' own grid has the transitions 0.01, 0.04 and 0.07 ns on every axis,
with the same loads. Their P comes from the divider's own generator, whose P
edges take 20 to 63 ps in lark_pgen's Liberty at tt and ss.

The grid is chosen so that linear interpolation between points lies within 5%
or 2 ps of ngspice at the mid-points (`--check-interp`).

| cell | Liberty |
|---|---|
| lark_tspc_div2 | ff; CK -> Q rising_edge; CK minimum pulse width; CK max_transition 0.4 ns, since slower edges let the state race through at ff_hot; leakage of each state from its DC operating point |
| lark_pl_div2 | as lark_tspc_div2 |
| lark_pl_div2_core | ff clocked on P; PN an input without function; P -> Q rising_edge; P minimum pulse width; leakage of each state with P low |
| lark_tspc_div23 | statetable of (Q1, Q2); CK -> Q; MC setup and hold against CK; CK minimum pulse width; leakage of each state |
| lark_pgen | pins, capacitance and area; the arc CK rise -> P (both edges of the pulse), from which its specify block comes; no arc on PN |
| lark_ppcla | latch enabled by P; P -> Q and D -> Q while P = 1; D setup and hold against P falling; P minimum pulse width; leakage of each state |

The MC setup and hold probes of lark_tspc_div23 read Q shortly after the last
input edge and again 5 ns later, with CK still high. Near the hold of MC
rising, a partly risen x2 discharges y2 slowly and Q flips after the first
read. At tt, with MC 100 ps and CK 10 ps, the first read alone gave a hold of
-182 ps (the Liberty of 9d4bf53) and both reads give -161 ps (08c5c5b).

The reference report, `reports/reference.md`, puts our dividers beside the
reference divider, from the last whole signoff run.

## 7. Sign-off configurations

`signoff/lark.toml` is the cells configuration, run whole by CI. Its
specification part, `signoff/lark.limits.toml`, holds the kind, kit, corners and
rows. It lists the four central cells and lark_pl_div2, and runs drc, abutment, lvs, pex, lef,
original, routed, logic, liberty, arcs, spec, rebuilt and faults. Its
`[routed]` table names the routed block, described at the end of this section.

| entry | what it says |
|---|---|
| `start` | the power-up nets of every cell without reset; the own benches use the same nets as .ic |
| `precharge = "!CK"` | the TSPC cells' dynamic stages precharge while CK is low |
| `legal = "P ^ PN"` | lark_ppcla's P and PN switch together |
| `bench = "pgen_pulse"` | lark_pgen has no static logic, so its pulse-width rows stand in for logic |
| [[bench]], [[spec]] | section 5's benches and the rows on their figures; stretch rows are printed and gate nothing |
| [[fault]] | section 8 |
| [[rebuilt]] | LEF, Verilog, CDL and Liberty against the ones built in the run |

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
stands in `signoff/pending` with its reason. A row whose key starts with
`brief:` names a part of this reference that is not built yet, and a row whose
reason starts with `tool:` names a check that signoff cannot make, with the own
check that stands in.

### Window configuration

`signoff/lark_window.toml` is the window configuration, kind analog, with the
corners of section 4. `make` runs it after the cells configuration, and
`.ci/run` fails on its FAIL or ERROR as on the cells configuration's. Its
specification part, `signoff/lark_window.limits.toml`, holds the corners and
rows. Its run lands in build/signoff/lark_window/, with its own tree.json.

| cell | why it is listed | checks |
|---|---|---|
| lark_tspc_div2, lark_tspc_div23 | the f_min benches measure them, and the edges bench lark_tspc_div2 | drc, lvs, pex, lef |
| lark_pl_div2 | the margin bench measures its P and PN, and the edges bench the divider | drc, lvs, pex, lef |
| lark_pl_div2_core | the margin bench bisects its window | drc, lvs, pex, lef |
| lark_pgen, lark_ppcla | the capture bench runs them at every corner | drc, lvs, pex, lef |

| rows | figure | bound | corners |
|---|---|---|---|
| div2_fmin, div23_mc0_fmin, div23_mc1_fmin | f_min | at most 500 MHz | ff_hot |
| pl_div2_m_low, pl_div2_m_high | m_low, m_high | at least 1.25 | tt, ss, ss_cold |
| pl_div2_m_low_probe, pl_div2_m_high_probe | the margin points pass (1) | 1 | ff_hot and the four cross corners |
| pl_div2_m_low_samples, pl_div2_m_high_samples | the margin points pass (1) | 1 | 30 mismatch samples at tt |
| pgen_ppcla_capture | capture | 1 | every corner |
| pl_div2_ramp_100, pl_div2_ramp_200, pl_div2_ramp_500, div2_ramp_100, div2_ramp_200 | divides at 250 MHz on CK ramps of 0.1, 0.2, 0.5 ns (1) | 1 | every corner |
| div2_ramp_max | divides at 250 MHz on CK ramps of its Liberty's CK max_transition (1) | 1 | every corner |
| div2_ramp_500 | divides at 250 MHz on CK ramps of 0.5 ns, past lark_tspc_div2's limit (1) | 1, stretch | every corner |
| pl_div2_chain | every stage of three divides at 1 GHz (1) | 1 | every corner |
| pl_div2_divide_samples, pl_div2_divide_samples_cold | the divider bench's probe divides at 1 GHz (1) | 1 | 30 mismatch samples at tt, 30 at ss_cold |

The specification gives f_min no number. Its bound is the divider bench's
lowest rate, 0.5 GHz, at which every divider of the cells configuration must
divide for its f_max search to start. An f_min above it would contradict that
search at ff_hot.

Not built yet:

- In the window configuration: lark_pl_div23 and its core with their margin
  rows, retention of lark_ppcla, and the chains.
- The chain (`lark_prescaler.chain`): a divide-by-N column, bottom to top
  lark_ckbuf, lark_retime, then k stages of lark_modctl under its 2/3 divider,
  then lark_endtap. One per-boundary track table says which net crosses where
  and writes the chain's CDL. The signed-off chains are k = 2, and k = 3 with a
  TSPC-to-pulsed-latch and a pulsed-latch-to-pulsed-latch junction. Each has a
  bench that sets every P code and counts N input periods per output period at
  every window corner.
- `make demo` (flow/demo, not CI): the chain as a macro beside the same divider
  built from sg13g2_dfrbp_1, compared in reports/demo.md.

### Routed block

`make block` builds lark_block in build/block, and signoff's routed check
judges its GDS (DRC) and the GDS against the DEF (LVS). `make` runs it before
`signoff run`. Nothing of build/block is committed.

`lark_prescaler.block` writes the structural netlist from the cell list of
`signoff/lark.toml`, one instance a cell. It reads each cell's pins and
directions from its LEF, and its clock pins, sequential groups and timing arcs
from lib/lark_tt.lib, so a new row cell joins the block without an edit.
lark_pl_div2 is in the cell list, and `make block` refuses it until
lib/lark_tt.lib holds its cell.

| pin | wired to |
|---|---|
| an input named like another cell's output | that output (lark_ppcla's P and PN from lark_pgen) |
| the one clock input of an ff or statetable cell with one output | the block clock for the first such cell in the list, else the output of the one before (lark_tspc_div2, then lark_tspc_div23) |
| any other clock input | the block clock (lark_pgen's CK) |
| an input with setup_rising against a clock pin | a sg13g2_dfrbpq_1 on that pin's net, its D from a port and its reset tied high by sg13g2_tiehi (lark_tspc_div23's MC) |
| any other input | a port |
| an output that no cell takes by name | a port |

Every port passes through a sg13g2_buf_4, and the block clock is the port CK.
The writer refuses a cell with no LEF or no Liberty cell, LEF and Liberty pins
that differ, an inout pin, an input that two cells could drive and nets whose
names differ only in case, since the LVS netlist folds case. It then checks the
netlist it wrote, and after routing the netlist that OpenROAD writes: every
cell of the list has an instance, every signal pin of every lark instance is
connected, and each such net has one driver and a load. The routed LVS takes
its schematic from the DEF, so a pin left open would pass it.

flow/block/block.tcl runs OpenROAD.

| step | what it does |
|---|---|
| floorplan | `initialize_floorplan -site CoreSite -additional_sites lark_dsite` at 30% utilisation and aspect 1 with 4 um around the core, and the kit flow's tracks |
| power grid | the rule of section 1, a Metal3 and Metal2 core ring with Metal1 follow-pins extended to it and vias only at the ring |
| placement | global and detailed placement, mirroring, `check_placement` |
| filler | sg13g2_fill_8, 4, 2 and 1, with no metal density fill |
| routing | global and detailed route on Metal2 to Metal5, where any violation left stops the flow |
| views | DEF, ODB, the routed Verilog, and SPEF from OpenRCX with the kit flow's rcx_patterns.rules |

flow/block/merge.py reads the DEF with KLayout through the kit's sg13g2.map,
which puts pins on datatype 2 and port labels on datatype 25, and replaces
every cell with its GDS, the kit's sg13g2_stdcell.gds and build/gds. A cell
left as a LEF abstract stops it.

flow/block/sta.tcl times the routed block with OpenSTA at tt, with the kit's
typical Liberty, lib/lark_tt.lib and the SPEF. The block clock's period is
1 / the bound of the row div2_fmax_tt, the reference divider's f_max at tt.
Each divider's output is a generated clock at half its input's rate, the
fastest any divider of the list gives. lark_pgen's P is a generated clock whose
two edges both follow the rising edge of CK, placed by the CK -> P arc. The
ports are not timed, since the inputs are held still while the block runs and
the outputs are divided clocks. The run reports the worst setup and hold slack
and every lark pin that is unconstrained, unclocked or has no parasitics.
`make block-report` writes reports/block.md from a run on a clean tree and the
signoff run that judged its GDS.

## 8. Planted faults

Each fault is a patch in tests/faults/ whose first line says it is a deliberate
test bug. signoff applies it to a copy of the project, runs its `build`, and
requires the named item to fail. Each build remakes only the patched cell's
views (`make cell-CELL` or `make view-CELL`).

| fault | patch | what it breaks | fails |
|---|---|---|---|
| tspc_inner_cut | tspc_inner_cut.patch | a diffusion link cut inside lark_tspc_div2's MN3-MN2 series stack, so no gate floats | lvs:lark_tspc_div2 |
| pgen_delay_cut_pulse | pgen_delay_cut.patch | lark_pgen's delay inverter cut to one device of 0.13 um in each half | spec:pgen_pulse_min_tt |
| ppcla_feedback_removed | ppcla_feedback_removed.patch | lark_ppcla's feedback pass gate removed from sizing, schematic and layout | spec:ppcla_retention |
| tspc_div23_ck_mc_swap | tspc_div23_ck_mc_swap.patch | lark_tspc_div23's CK and MC swapped in schematic and layout | logic |
| tspc_div23_ck_mc_swap_powerup | the same | the same | spec:div23_powerup |
| pgen_delay_cut_margin (window) | pgen_delay_cut_margin.patch | lark_pl_div2's delay inverter cut to one device of 0.13 um in each half | spec:pl_div2_m_low |

## 9. Studies and second methods

Every figure that signoff does not re-simulate (f_max, E_cyc, w_min, the decay
time, the margins and f_min) is compared once with a second
method that can fail on a factor of 2. Each study writes a report in
reports/studies/ that names its run. `make studies` runs them.

| study | figure | method |
|---|---|---|
| `study.min_pulse_width` | w_min at tt and ss | bracketed bisection over the width of an ideal P pulse, PN from lark_pgen's complement inverter, 20 ps (must fail) to 300 ps (must pass), to 0.5 ps, a Q still undecided at the read counting as not captured |
| `study.retention_decay` | decay time of the storage node without feedback, at ss | the retention drive on a copy with the planted feedback fault |
| `study.retention_decay_check` | the same | hand integral of C_s dV / I(V) from the extracted capacitance and the DC leakage current |
| `study.divider_check` | f_max and E_cyc | f_max against a hand count of gate delays and a second simulation with another stimulus; E_cyc against the whole figure predicted from the extracted capacitances |
| `study.delay_vs_length` | delay of lark_pgen's delay inverter against its length, at tt and ss, beside the thesis's Table 4.1 | schematic-level sweep from 0.13 to 1.04 um with only the delay inverter's length changed, beside the same bench on the cell drawn at each length in a copy, passed by signoff's drc and lvs and extracted; at every length, a hand estimate (Q_load + Q_CK) / I_on of the schematic's falling edge |
| `study.fmin_check` | f_min of the TSPC dividers at ff_hot | the divider bench's 80-cycle probe at 0.9 and 1.1 f_min with the f_min bench's options and maximum step, the phase that set f_min being the longer; where 1.1 f_min fails, the lowest rate that divides, bisected to 1% |
| `study.pulse_window` | w_min, w_race, w_pulse, both skews and both margins at every corner of the window configuration, both edges bisected at each; the core's minimum pulse width by the thesis's method | the margin bench, then a train of 4 pulses at 0.9 and 1.1 of each window edge on one core from its DC state with `.ic` on Q alone, Q's steps counted on the port; the thesis's method with ideal complementary pulses of 20 ps ramps, beside lark_ppcla's w_min, and bounding no row |

The second method for w_min reads capture and P's width from the waveform of
transients below and above w_min, with PN made as in the bisection. The prediction of E_cyc is C_sw
V^2 of the inner nets (each net's capacitance times its rising edges per input
cycle), plus C_CK V^2 and C_MC V^2 per MC toggle, less C_load V^2 per output
rising edge. Each study's band and its reason are stated in its report. CI runs
one point of each second method.

The hand estimate of the delay study counts the charge that CK's edge couples
into CKD through the delay devices' gates (Q_CK) beside the load's C V / 2. That
charge grows with the length, and C_load V / (2 I_on) alone falls outside the
study's band at the drawn length.

`study.pulse_window --standin` measures the stand-in of tests/cases/window,
on which the tests run the margin bench: lark_pgen driving lark_ppcla's
devices with Q inverted back to D, at schematic level.

## 10. Budgets

CI (`.ci/run`) ends within 60 minutes on 8 cores and on 2, and takes at most
7,000 core-seconds. doc/ci-budget.md counts it step by step, with each step's line, and
`lark_prescaler.budget` dry-counts the ngspice runs of signoff's spec rows and
faults, of the window configuration's rows and of the characteriser. tests/test_budget.py fails when a count
exceeds its line. The characteriser stops when a cell's runs leave its plan.

The sizing loop's budget is counted in evaluations, the start included: 20 for
lark_tspc_div2, 10 for lark_tspc_div23 and 20 for lark_pl_div2
(lark_prescaler/sizing/loop.toml). lark_pl_div2's 20 are the start, its other
stack depth and 18 for Nelder-Mead over four variables, whose first simplex
takes four. Each search starts in an eighth of the whole bracket around the
previous f_max. An evaluation runs its bench runs one at a time, each with as
many ngspice runs at once as the cell's `jobs`, two for the TSPC dividers and
three for lark_pl_div2 (`AT_ONCE=2` runs two bench runs at a time). The margin
step runs as many margin benches at once as a bench step has ngspice runs, at
most one a corner, each bisection one ngspice run at a time. `make sizing`
takes one cell at a time, resumes from reports/sizing/CELL.csv and is not run
by CI. Its time is a benchmark, not a timed test: reports/sizing/CELL.md gives
the median time of one evaluation and of each step.

Runs share the cores by worker count, with one run folder a worker and one
thread an ngspice run.

## 11. Order of work

| step | work | state |
|---|---|---|
| 1 | template, lark_tspc_div2 through `signoff run` in CI, its inner-node fault | built |
| 2 | lark_pgen and lark_ppcla, pulse-width and retention rows, their faults | built |
| 3 | lark_tspc_div23; f_max, function, power-up and E_cyc benches; reference divider; its swap fault | built |
| 4 | Liberty characteriser and datasheets of the central cells | built |
| 5 | routed block with every row cell | built |
| 6 | sizing loop, one cell at a time; the studies of section 9 that are not built yet | built; run on lark_tspc_div2, lark_tspc_div23 and lark_pl_div2 |
| 7 | pulsed-latch dividers with cores and margins; window configuration | lark_pl_div2 and its core drawn, with the divider rows of the cells configuration; window configuration with f_min and lark_pl_div2's margin rows; lark_pl_div23 not drawn |
| 8 | lark_modctl, lark_ckbuf, lark_retime, lark_endtap; chain; demonstrator; `make sweep-temp` | not built |
| 9 | next-release cells | not built |
