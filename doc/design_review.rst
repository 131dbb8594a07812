Review table
============

One row for each finding of the project's reviews:

- R1 to R15 of "Design review of the architecture", and its two smaller findings
  as R16 and R17;
- T2-1 to T2-9 of its part "Review of the central cells";
- cases 1 to 4 of the second review (issue 7);
- I9-1 to I9-7, the items of issue 9;
- I29, issue 29;
- I30-1 and I30-2, the items of issue 30;
- I36, issue 36.

Severity: **high** where a faulty cell or a wrong figure could pass sign-off,
**medium** where a check, a test or a budget is weaker than asked with no wrong
figure known, **low** for order and wording. The last column names the test
(file and function), signoff item or run that covers the finding, only where it
exists and covers it. The fixes that are decided and not built are described in
the design reference, and each part not built stands in ``signoff/pending``
under a ``brief:`` key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - lark_pgen's pulse row was bounded by w_min and w_race of cells drawn later, so it could never pass
     - high
     - absolute bounds of 1.25 x lark_ppcla's w_min at a stated load (one lark_ppcla P/PN pair); the upper bound is a stretch row until w_race exists; the dividers' generators take lark_pgen's sizing file
     - signoff rows pgen_pulse_min_tt and pgen_pulse_min_ss; fault pgen_delay_cut_pulse
   * - R2
     - Metal2 and Metal3 ending on a slice's top or bottom edge short stacked slices; OBS swallowed the signal pins
     - high
     - every non-rail wire 0.105 um inside the edges; every signal port a LEF PIN; the chain's bridges come with the chain
     - tests/test_template.py: test_wire_near_the_top_edge, test_wire_near_the_bottom_edge_is_refused, test_generated_slice_meets_template; tests/test_views.py: test_lef_pins_site_and_obs; signoff lef; bridges: nothing yet
   * - R3
     - chain order gave lark_retime a stage clock, left lark_modctl unclocked and put the modulus chain and MC on one track
     - high
     - lark_retime beside lark_ckbuf, lark_modctl under its divider with the stage clock on track 2, MC on Metal2 inside the pair, one per-boundary track table
     - nothing yet: the chain is not built
   * - R4
     - the sizing objective accepted a move that lowers tt; 20 iterations do not fill the first simplex; klayout-pex ranking can differ from signoff extract
     - medium
     - ratio objective with no corner allowed to fall, at most 4 grouped factors, L and depth searched on the pulsed-latch dividers, start and final re-measured on signoff extract netlists
     - tests/test_sizing_loop.py: test_objective_with_tt_worse, test_objective_with_ss_worse, test_objective_takes_the_worse_corner_in_either_order, test_the_start_itself_is_feasible_and_a_hair_below_is_not, test_five_width_groups_are_refused, test_delay_length_and_depth_are_read_as_variables; the final re-measure of reports/sizing/lark_tspc_div2.md and lark_tspc_div23.md, with klayout-pex's ranking beside it; the first simplex of 5 points was filled in lark_tspc_div2's run of 20 evaluations and in lark_tspc_div23's run of 10 on the form with FF1's own inverter, whose data-group point could not be drawn (signoff/pending, brief:topology:lark_tspc_div23); L and depth on lark_pl_div2: the depth screened at the start and L searched (reports/sizing/lark_pl_div2.md), tests/test_sizing_loop.py: test_a_depth_that_is_not_whole_is_refused, test_a_depth_just_past_its_range_is_refused, test_a_start_depth_just_past_its_range_stops_the_loop, test_the_depth_is_screened_at_the_start_and_the_better_kept, test_with_no_feasible_depth_the_least_short_is_kept; lark_pl_div23: nothing yet
   * - R5
     - E_cyc from one shared supply counted the inv_2 driver and the load cell too
     - high
     - separate sources for driver, DUT and load; the load's C V^2 taken off; T2-1 found the driver's share of the DUT's own CK charge still missing
     - tests/test_divider.py: test_deck_has_separate_supplies_ic_and_a_scaled_step, test_bench_energy_counts_rises_and_charge
   * - R6
     - the pulse window: zero margin at tt, no cross corners, the 2/3 divider's latch-to-latch race unmeasured, fixed width limits
     - high
     - cores with P and PN pins give w_min and w_race; margin rows per corner in the window configuration, with 30 samples at tt; margins bound the sizing loop
     - the margin bench on the stand-in of tests/cases/window: tests/test_margin.py: test_margins_count_the_skew_once, test_the_low_margin_just_either_side_of_its_bound, test_the_high_margin_just_either_side_of_its_bound, test_capture_needs_every_state_and_a_race_any_in_either_order, test_the_margin_points_are_the_bounds_widths, test_each_window_edge_of_the_stand_in_beside_a_pulse_train, test_the_probes_at_the_margin_points_agree_with_the_bisected_margins; the window configuration's rows pl_div2_m_low, pl_div2_m_high and their probe and sample rows, which lark_pl_div2 meets at every window corner and in all 30 samples (window run of d1d4ee2); reports/studies/pulse_window.md (run on d6f7225) bisects both edges at all eight window corners, m_low 1.465 (ss_cold) to 1.788 (ff_hot) and m_high 1.297 (sf_cold) to 1.487 (fs_cold), each edge beside a pulse train that misses, steps once or races as expected; the study's corners, train judge and report: tests/test_study_pulse_window.py: test_the_corners_are_the_window_configurations_in_its_order, test_p_width_just_either_side_of_its_tolerance, test_a_margin_below_its_bound_is_marked, test_an_empty_window_no_pulse_and_errors_are_rows_of_their_own; the window's fault pgen_delay_cut_margin; the sizing loop's margin bounds at tt and ss on lark_pl_div2 (reports/sizing/lark_pl_div2.md), tests/test_sizing_loop.py: test_a_margin_just_below_its_row_is_infeasible_with_its_reason, test_both_margins_short_at_one_corner_sum_their_shortfalls_in_either_order, test_a_pulse_that_never_crosses_vdd_2_misses_the_low_margin_and_has_no_high_one; the 2/3 divider's latch-to-latch race: nothing yet
   * - R7
     - dividers without reset start anywhere; a literal compare fails a good divider in the other phase; an unused state may lock up
     - high
     - ``start`` on every cell without reset and the same .ic in the benches; phase-free compare; power-up from every state with MC = 0, 1 and toggling
     - signoff rows div2_powerup and div23_powerup; tests/test_divider.py: test_clean_output_passes, test_period_off_by_about_a_quarter; tests/test_views.py: test_div23_model_leaves_the_unused_state
   * - R8
     - lark_modctl had no clock, so MC could land in stage 1's setup window
     - high
     - lark_modctl clocked by its stage clock; MC setup and hold against CK in Liberty; the chain's every-code bench
     - signoff arcs on lark_tspc_div23's MC setup and hold; the chain: nothing yet
   * - R9
     - a crashed probe read as a fail, a vacuous compare read as 20 GHz, pin order differed from the CDL's, iterations shared a folder
     - high
     - pass, fail or error from every probe, an error never a figure; results at a bracket end are errors; pins mapped by name; one run folder a run
     - tests/test_benches.py: test_an_error_result_is_never_a_figure, test_error_mid_search_stops_it, test_pins_unlike_the_schematic_are_an_error, test_permuted_pin_order_maps_by_name; tests/test_divider.py: test_result_at_either_end_of_the_bracket_is_an_error; tests/test_characterise.py: test_a_run_folder_is_used_once; per-worker configurations: tests/test_sizing_loop.py: test_one_real_evaluation_of_lark_tspc_div2, test_a_drc_failing_width_is_recorded_infeasible_with_its_reason, test_a_bench_error_is_recorded_infeasible_never_a_figure
   * - R10
     - f_min taken where leakage is least; the retention bench must outlast the node's decay
     - high
     - retention held 151 us, 13 times the decay without feedback at ss; f_min at ff_hot per mode with 1:2 duty
     - signoff row ppcla_retention; fault ppcla_feedback_removed; ``make studies`` (retention_decay, retention_decay_check); f_min: the window configuration's rows div2_fmin, div23_mc0_fmin and div23_mc1_fmin at ff_hot; tests/test_fmin.py: test_the_figure_takes_the_shortest_period_in_either_order, test_divide_by_three_counts_the_long_phase_of_a_one_to_two_duty, test_a_run_in_divide_by_3_gives_the_stretched_phase_two_thirds_of_each_slow_period, test_a_read_net_is_timed_to_its_crossing, test_an_undecided_net_that_no_stage_reads_sets_no_hold, test_the_search_brackets_the_period_whose_phase_the_run_just_holds, test_one_stretched_low_phase_of_lark_tspc_div2_at_ff_hot, test_slow_cycles_before_the_stretch_shorten_the_hold_of_lark_tspc_div2, test_x2_of_lark_tspc_div23_sharing_charge_after_y2_fell_sets_no_hold, test_the_check_runs_the_long_phase_that_set_the_figure; tests/test_fmin.py: test_states_that_differ_only_in_a_net_no_stage_reads_are_one; tests/test_readers.py, with MC held: test_qb1_of_lark_tspc_div23_is_read_with_mc_held_at_1_and_not_at_0, test_the_first_flip_flop_of_lark_tspc_div23_is_never_read_with_mc_held_at_0; the 80-cycle check of reports/studies/fmin_check.md, where every figure fails at 0.9 f_min and divides at 1.1 f_min (run of ce40fe6)
   * - R11
     - the chain as a full Liberty cell (k = 4) costs about 5,000 constraint runs
     - medium
     - the signed-off chain is k = 2 with an every-code bench; longer chains only under ``make demo``
     - nothing yet: the chain is not built
   * - R12
     - counted CI came to about 7,600 ngspice runs, 90 to 215 minutes on 2 cores
     - medium
     - bracketed searches, one table a run, edge-only runs from .ic, one thread a run, a counted budget with a dry count
     - tests/test_budget.py: test_every_step_within_its_line, test_characterise_count_is_every_cell_at_both_corners, test_characterise_runs_of_the_last_build_fit_their_plans
   * - R13
     - a fixed 1 ps step over microseconds: about 44 hours for one run
     - medium
     - PWL breakpoints and a maximum step per phase
     - signoff row ppcla_retention (2 ns maximum step over the hold); tests/test_divider.py: test_deck_has_separate_supplies_ic_and_a_scaled_step; f_min: a 0.5 ns maximum step over a 2 us stretch with PWL breakpoints at every edge, tests/test_fmin.py: test_the_stretched_phase_lasts_the_stretch
   * - R14
     - Nelder-Mead over ungrouped widths and four depths: 15 to 29 hours for ``make sizing``
     - medium
     - an evaluation budget, grouped factors, depths screened to two, bracketed bisection, resume from the record
     - tests/test_sizing_loop.py: test_a_search_around_the_last_fmax_ends_where_a_whole_search_does, test_a_search_around_a_far_fmax_falls_back_to_the_whole_bracket, test_resume_answers_a_recorded_point_from_the_record, test_resume_from_a_csv_with_a_garbled_row_fails; the evaluation times of reports/sizing/lark_tspc_div2.md and lark_tspc_div23.md
   * - R15
     - a fault patching a sizing file rebuilt every downstream view in the copy
     - medium
     - each fault's build remakes only its cell's views
     - tests/test_faults.py: test_build_remakes_only_its_cell
   * - R16
     - a planted TSPC cut on a gate wire can crash the simulation, and a crash is no catch
     - medium
     - the cut is a diffusion link inside a series stack
     - tests/test_faults.py: test_tspc_inner_cut_cuts_diffusion_not_a_gate; fault tspc_inner_cut
   * - R17
     - CI ran the tests before everything was built
     - low
     - ``.ci/run`` runs ``make setup``, ``make``, then ``make test``
     - every run of ``.ci/run``
   * - T2-1
     - E_cyc leaves out the DUT's CK charge taken from the driver, while the reference's clock inverters are counted
     - high
     - E_cyc counts the driver charge that the DUT's inputs take, for ours and the reference
     - I9-1
   * - T2-2
     - lark_tspc_div23's MC and lark_ppcla's P are Metal1 pads under another net's Metal2, with no access point; left open, the block still passes ``routed``
     - high
     - a free Via1 landing on every Metal1 signal pin, held by the router and checked by templatecheck (the design reference, section 1); OpenROAD's pin access on every cell; a block netlist in which every pin is driven and loaded
     - tests/test_pin_access.py: test_every_pin_of_every_cell_has_an_access_point, test_the_cells_of_bf0a998_miss_div23_mc_and_ppcla_p; tests/test_template.py: test_metal2_beside_a_pins_via1_landing, test_metal2_over_a_pin_is_refused; the block netlist: tests/test_block.py: test_a_faulty_netlist_is_refused (a pin left out, a pin on no net, a net with no driver, two drivers or no load, a cell left out), test_written_netlist_passes_its_check, test_make_block_stops_on_a_cell_the_netlist_leaves_out, and ``make block``, which checks the netlist it writes and the one OpenROAD routes; signoff routed in the whole run of ``make`` on 5deeaec: LVS, 117 devices match with every lark pin connected (reports/block.md)
   * - T2-3
     - the block's power grid puts Metal3 via pads 5 nm from a slice's Metal3 CK strip end (M3.b)
     - high
     - the block's power grid puts no via on a slice rail and no Metal2 or Metal3 over a slice, and feeds the Metal1 follow-pins from a Metal2 and Metal3 core ring (the design reference, section 1); the slice's part is the 0.105 um edge keep-out
     - the slice's part: tests/test_template.py: test_wire_near_the_top_edge, test_wire_near_the_bottom_edge_is_refused; the block's power grid (flow/block/pdn.tcl): signoff routed in the whole run of ``make`` on 5deeaec, the kit's DRC deck finds no violation in the block's GDS (reports/block.md)
   * - T2-4
     - f_max's second method accepts 0.5x to 2x and w_min is re-probed with the same deck; the second methods had no tests and no CI run
     - high
     - second methods tight enough to catch 2x, with tests, run once in CI
     - I9-2
   * - T2-5
     - a Liberty table with a row deleted gives wrong figures with exit 0; a missing Liberty gives Verilog without specify; ``make test`` fails on a fresh clone
     - high
     - every reader checks shapes and fails on a missing file; ``make test`` builds what the tests read
     - I9-4, I9-5
   * - T2-6
     - E_cyc's second method saw the DUT's supply only, so a driver difference taken the wrong way round or a doubled load term passes
     - high
     - the second method predicts the whole figure, C_CK V^2 included, with tests for both errors
     - I9-1
   * - T2-7
     - the race rule w_race >= 1.25 (w_pulse + s) counts the skew twice
     - high
     - open times compared like with like: w_race + s >= 1.25 (w_pulse + s) and w_pulse + s >= 1.25 (w_min + s)
     - tests/test_margin.py: test_margins_count_the_skew_once, test_the_skew_counts_what_widens_the_open_time; the window configuration's rows pl_div2_m_low and pl_div2_m_high
   * - T2-8
     - the cross corners were named for the margin rows but not among the window configuration's corners
     - medium
     - sf and fs at 1.08 V and 1.32 V in the window configuration, with their temperatures
     - the corners sf_cold, fs_cold (1.08 V, -40 C), sf_hot and fs_hot (1.32 V, 150 C) of signoff/lark_window.limits.toml and the rows pl_div2_m_low_probe and pl_div2_m_high_probe at them
   * - T2-9
     - bisecting both edges at 8 corners and 30 samples takes 3,300 to 5,400 transients
     - medium
     - bisection at tt, ss and ss_cold; pass/fail probes at the margin points elsewhere, about 1,200 runs, counted
     - tests/test_budget.py: test_window_counts_by_bench_corner_and_sample, test_every_step_within_its_line (290 runs for lark_pl_div2 and f_min, doc/ci-budget.md); lark_pl_div23: nothing yet
   * - case 1
     - pulsed-latch tail stages meet lark_modctl's MC during the pulse and are never signed off in a chain: N can be wrong
     - high
     - lark_modctl's shortest CK-to-MC delay above lark_pl_div23's MC hold time at every corner; a k = 3 window chain with both pulsed-latch junctions; ``make demo`` uses only junctions that it runs
     - nothing yet (``brief:review2:case1``)
   * - case 2
     - ideal, skew-free P/PN pulses overstate the race margin by the P-to-PN skew
     - high
     - w_min and w_race bisected with the P/PN edges and skew of the extracted divider; w_pulse, w_min and w_race read on P at one threshold; the margin bench reports the skew
     - the run of tests/cases/review2/case2_skew.sp (below); the margin bench: tests/test_margin.py: test_edges_read_back_the_widths_skews_and_edge_times, test_p_is_w_wide_at_vdd_2_and_pn_keeps_both_skews, test_p_and_pn_swapped_give_negative_skews, test_the_stand_in_divider_gives_pn_trailing_p_at_tt; the skews of lark_pl_div2 at all eight window corners in reports/studies/pulse_window.md (run on d6f7225), PN 36.50 to 87.91 ps after P on both edges; lark_pl_div23: nothing yet (``brief:review2:case2``)
   * - case 3
     - lark_modctl has no input for its divider's state, so a 2/3 stage can divide by 3 every time
     - high
     - lark_modctl's ST input takes its divider's Q, high for exactly one input cycle per output period in both modes; each 2/3 divider's datasheet says which level of Q is the long one
     - tests/test_views.py: test_div23_model_divides_and_q_is_high_one_cycle; signoff rows div23_mc0_function and div23_mc1_function; lark_modctl and lark_pl_div23: nothing yet (``brief:review2:case3``)
   * - case 4
     - pulse margins are not checked at the cross corners, where pulse width and race time move apart
     - high
     - mos_sf and mos_fs at 1.08 V and 1.32 V for both pulsed-latch dividers' margin rows, at temperatures stated with the window configuration
     - the run of tests/cases/review2/case4_capture.sp (below); the cross corners and the rows pl_div2_m_low_probe and pl_div2_m_high_probe of the window configuration on lark_pl_div2; both edges bisected at the four cross corners in reports/studies/pulse_window.md (run on d6f7225), m_low 1.467 to 1.756 and m_high 1.297 to 1.487 there; lark_pl_div23: nothing yet (``brief:review2:case4``)
   * - I9-1
     - E_cyc is not like for like (T2-1), and its second method cannot fail on the driver's sign or a doubled load term (T2-6)
     - high
     - E_cyc as the design reference, section 3 defines it, for our cells and the reference; the rows renamed, with no bound carried over; the second method predicts the whole figure
     - tests/test_divider.py: test_e_cyc_counts_the_ck_input_once, test_ck_charge_is_the_driver_difference, test_ck_charge_taken_the_wrong_way_round_is_refused, test_bench_energy_refuses_a_driver_run_that_draws_more_alone, test_driver_deck_has_the_clock_and_driver_and_no_cell, test_e_agree_just_inside_and_past_each_end, test_driver_difference_the_wrong_way_round_misses, test_load_taken_off_twice_misses, test_load_left_on_misses, test_the_run_agrees_with_the_hand_terms; signoff rows \*_ecyc_total_\*, all met since the sizing loop (run of 2ff5ca8); on the form with FF1's own inverter the divider bench gives div23_mc0_ecyc_total_2g's figure as 60.14 against 61.69 fJ in the final of `make sizing` on 69dd8e4, not yet in a signoff run
   * - I9-2
     - second methods that cannot fail: f_max within 0.5x to 2x, w_min re-probed with the same deck, no tests, no CI run
     - high
     - a second f_max simulation with another stimulus and a narrower hand-count band, an independent look at w_min, tests of each study, one point of each second method in CI
     - tests/test_study_fmax_check.py (bands, stimulus, deck and judge), tests/test_study_divider_fmax.py, tests/test_study_min_pulse_width.py, tests/test_study_retention_decay.py; one real point of each second method in CI: tests/test_study_points.py; reports/studies/fmax_check.md
   * - I9-3
     - worst-value picks and limits that no test pins down: mutations of each left all tests passing
     - medium
     - a test that fails on each mutation, with unequal values in both orders and a case just past each limit; templatecheck on every cell
     - tests/test_divider.py: test_full_swing_names_the_lowest_high_in_either_order, test_full_swing_high_limit; tests/test_characterise.py: test_interpolation_worst_row_is_the_greatest_in_both_orders, test_interpolation_bound_is_five_percent_or_two_ps, test_interpolation_worst_row_just_past_the_bound_fails; tests/test_libread.py: test_specify_checks_take_the_greatest_of_every_table_in_either_order; tests/test_template.py: test_every_cell_of_the_library_meets_the_template, test_every_cell_of_the_library_is_refused_with_a_wire_at_the_edge; tests/test_study_retention_decay.py: test_decay_is_the_sooner_crossing_in_both_orders
   * - I9-4
     - inputs that must fail pass instead: a misshapen Liberty table, a missing Liberty, a negative charge, a stale library after a failed cell, figures printed before an error, unbounded ngspice runs, a FAIL run rendered, P and PN swapped in the pulse bench
     - high
     - each fails with a message naming the file, cell and table or part; every ngspice run bounded by a count
     - tests/test_libread.py: test_a_table_that_cannot_be_read_names_file_cell_pin_and_table, test_a_number_attribute_that_is_missing_or_garbled_is_an_error, test_specify_of_a_cell_the_library_lacks_is_an_error; tests/test_views.py: test_verilog_without_a_readable_liberty_for_its_cell_is_an_error, test_datasheet_refuses_a_pin_it_cannot_read; tests/test_divider.py: test_negative_charge_is_refused, test_load_just_past_the_charge_is_refused, test_figures_are_printed_only_without_errors, test_missing_ngspice_is_named_before_any_probe, test_search_error_names_the_rate_in_ghz; tests/test_benches.py: test_run_stopped_by_its_count_is_an_error, test_deck_that_cannot_finish_within_its_count_is_an_error; tests/test_characterise.py: test_a_failed_cell_removes_the_library_of_an_earlier_run, test_a_failed_cell_is_not_taken_from_earlier_figures; tests/test_report_reference.py: test_report_and_datasheets_refuse_a_run_that_is_not_signed, test_the_report_names_the_tree_of_the_run_not_of_the_writing; signoff rows pgen_pn_complement, pgen_p_idle, pgen_pn_idle and fault pgen_outputs_swapped
   * - I9-5
     - ``make test`` fails 4 tests on a fresh clone after ``make setup``; the README lacks prerequisites, times and where results land
     - medium
     - ``make test`` builds what the tests read by file targets; the README gives prerequisites, times with their runs, results, per-cell targets and the commands that rewrite committed files
     - ``make test`` on a fresh clone of 13ba56f after ``make setup``: 312 passed (README, run B); the last ``.ci/run`` on a fresh clone
   * - I9-6
     - two review documents, and code citing a plan that is not in the project
     - low
     - this one review table; the design reference, doc/design.md
     - this table and doc/design.md; no automated check
   * - I9-7
     - lark_pgen ships no timing; a TSPC divider with its clock stopped draws 13 to 40 uW at tt, stated nowhere
     - medium
     - lark_pgen's arcs at tt and ss and its specify block from them; the stopped-clock supply current on the TSPC dividers' datasheets
     - lark_pgen's CK -> P arc in lib/lark_tt.lib and lib/lark_ss.lib and its specify block; the signoff row pgen_arcs and tests/test_pgen_check.py stand in for the logic and arcs items of lark_pgen, which signoff cannot judge ('tool:' rows in ``signoff/pending``); PN has no arc (``brief:liberty:lark_pgen_pn``); tests/test_characterise.py: test_stopped_clock_current_settles_at_the_dc_figure; tests/test_datasheet_figures.py
   * - I29
     - PN, the NAND's output, stayed above ground, so lark_ppcla took no 1 and lark_pl_div2 failed at -40 C
     - high
     - PN from an inverter on P, and latch figures taken with that PN
     - rows pgen_ppcla_capture, pl_div2_ramp_*, pl_div2_chain, pl_div2_divide_samples_cold; tests/test_complement.py
   * - I30-1
     - lark_tspc_div2 raced through at ff_hot on 0.5 ns CK ramps, which its Liberty allowed
     - high
     - CK max_transition 0.4 ns in its Liberty and datasheet
     - rows div2_ramp_max and the stretch row div2_ramp_500; tests/test_edges.py
   * - I30-2
     - lark_pgen's tables and the pgen_arcs check took each point as the first CK edge after power-up
     - high
     - each point after one full 4 ns clock cycle, the issue's point added to the check
     - row pgen_arcs; tests/test_pgen_check.py, tests/test_characterise.py
   * - I36
     - lark_pl_div2 raced on 0.5 ns CK ramps at 1.32 V, within its Liberty; a 100 ps bench step hid it
     - high
     - a two-inverter clock buffer before the generator; ramp runs step 5 ps
     - rows pl_div2_ramp_*; tests/test_edges.py

Runs of the second review
-------------------------

Both runs are the shortest simulations that show the case, from the decks in
tests/cases/review2/ (committed in 253974e), ngspice 45 on the extracted
netlists of the tree at the time, 2026-12-19.

Case 2, case2_skew.sp (lark_pgen loaded by one lark_ppcla P/PN pair): at tt
(1.20 V, 25 C) PN falls 35.0 ps before P rises and rises 42.0 ps before P falls,
beside a 94.9 ps pulse. At sf the skews are 32.1 and 44.6 ps, at fs 37.9 and
38.4 ps (1.20 V, 25 C). The skew is about three times the case's example, so the
case holds.

Case 4, case2_skew.sp and case4_capture.sp, for m_low = w_pulse - w_min: the
pulse is 94.9 ps at tt, 101.0 ps at sf and 90.2 ps at fs (1.20 V, 25 C), 106.1 ps
at sf 1.08 V and 84.9 ps at fs 1.32 V. lark_ppcla captures both levels with a
35 ps flat top (55 ps at vdd/2) and not with 30 ps, at tt, sf and fs alike. So
m_low moves by about -10 to +11 ps across the cross corners and supplies while
w_min stays put. m_high needs the pulsed-latch dividers.
