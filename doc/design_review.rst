Second review of the plan: cases
================================

The cases below come from a second review of the plan (issue 7). They were found
by reading the plan and the specification; nothing was simulated in that review,
and nothing has been simulated for them since. Each case was read against the
plan's text and holds for it as written.

All four concern parts that are not built yet. For each, the rule is written as
requirements that the part must meet when it is built, and the case stands in
signoff/pending under ``brief:review2:caseN`` until then. The steps named are those
of the plan, section 11.

Each entry gives the case, where it sits in the plan, the requirements it adds,
and its state.

.. contents::
   :local:
   :depth: 1


Case 1: pulsed-latch tail stages are never signed off in a chain
----------------------------------------------------------------

Case
   The k = 2 chain is signed off at f_max, so both of its stages are TSPC. Longer
   chains put lark_pl_div23 in the tail, where it meets lark_modctl on the same
   CK. The latch stays transparent for the whole pulse, so an MC change from
   modctl during the pulse is taken in the same cycle, where a TSPC stage would
   take the old value. The swallow then comes one count early or is lost, and N is
   wrong. This is a hold fault: a slower clock does not help. The margin rows never
   move MC during a pulse and ``make demo`` does not check codes, so every row can
   pass on a divider that miscounts.

Where
   The plan, section 8 (chain, k = 2, tail stages); section 5 (window
   configuration).

Requirements
   1. At every corner of both configurations, lark_modctl's shortest CK-to-MC delay
      exceeds lark_pl_div23's MC hold time, both taken from the same rising CK edge.
   2. The window configuration holds a chain with a TSPC-to-pulsed-latch junction
      and a pulsed-latch-to-pulsed-latch junction (for example k = 3: one
      lark_tspc_div23 stage, then two lark_pl_div23 stages). Its bench sets every P
      code and counts N input periods per output period, at every window corner.
   3. The chains of ``make demo`` use only junctions that the window configuration
      runs.

State
   Not built yet (lark_pl_div23: step 7; lark_modctl and the chain: step 8). On the
   pending list as ``brief:review2:case1``.


Case 2: ideal P/PN pulses overstate the race margin
---------------------------------------------------

Case
   lark_pgen makes PN at its NAND and P one inverter later, so the latch's
   transmission gate opens on its PMOS first and closes on its NMOS last. The time
   open to a race is w_pulse plus that inverter delay. The margin bench finds
   w_race with ideal, skew-free pulses and reads w_pulse on P alone, so m_high is
   high by one inverter delay. With w_race = 90 ps, w_pulse = 70 ps and 12 ps of
   skew, the row reports 20 ps where the true margin is 8 ps; a 15 ps limit passes
   when it should fail.

Where
   The plan, section 1 (pulse margins); section 2 (lark_pgen).

Requirements
   1. w_min and w_race are bisected on each core with P and PN waveforms that keep
      the edge times and the P-to-PN skew measured on the extracted divider
      (lark_pl_div2, lark_pl_div23) at the same corner; only the pulse width
      changes.
   2. w_pulse, w_min and w_race are read on the same net (P) at the same threshold,
      so that m_low and m_high compare like with like.
   3. The margin bench reports the skew it took from the extracted divider beside
      the margins, per corner.

State
   Not built yet (lark_pgen: step 2; the pulsed-latch dividers, their cores and
   margin benches: step 7). On the pending list as ``brief:review2:case2``.

Simulation
   The shortest run that shows the case: tests/cases/review2/case2_skew.sp,
   ngspice 45 on this tree's extracted lark_pgen with one lark_ppcla P/PN load,
   2026-12-19. PN falls 35.0 ps before P rises and rises 42.0 ps before P falls
   at tt (1.20 V, 25 C), beside a 94.9 ps pulse; at sf 32.1 / 44.6 ps, at fs
   37.9 / 38.4 ps (1.20 V, 25 C). The skew is about three times the case's
   example, so the transmission gate is open for about w_pulse + 42 ps: the case
   holds, and the margin bench of step 7 must use these edges.


Case 3: lark_modctl has no input for the divider state
------------------------------------------------------

Case
   Section 8 brings the divider state to lark_modctl, but section 2 gives lark_modctl
   only CK, mod_in and PB. Without the state, stage 2's mod_out stays high while its
   mod_in is tied high: with k = 2, P0 = 1 and P1 = 0, stage 1 then always divides
   by 3, and N = 6 instead of 5. Q could serve as the state only if it is high for
   one input cycle in divide-by-3; the plan gives a 1:2 duty but not which level is
   the long one. If Q is high for two cycles, code 11 gives 3 + 3 + 2 = 8 instead
   of 7. The 2/3 dividers are signed off in steps 3 and 7 and lark_modctl is drawn
   in step 8, so a late fix would reopen finished cells.

Where
   The plan, section 2 (ports of lark_modctl and lark_tspc_div23); section 8
   (state to modctl on Metal2 inside the pair).

Requirements
   1. lark_modctl has a state input ST (ports CK, mod_in, PB, ST -> MC, mod_out).
   2. lark_tspc_div23 and lark_pl_div23 each give a state signal high for exactly
      one input cycle per output period in both modes (MC = 0 and MC = 1). In
      lark_tspc_div23 as drawn this is Q itself (Q = Q2; with MC = 1 the states run
      00, 01, 10), so lark_modctl's ST takes the divider's Q and no extra port is
      needed.
   3. These ports and the ST timing are fixed in the cells' descriptions (port
      lists, sizing files, CDL) before lark_tspc_div23 is drawn (step 3).
   4. Each 2/3 divider's datasheet states which level of Q is the long one in
      divide-by-3.
   5. The k = 2 chain's every-code bench counts N = 5 for P1 P0 = 01 and N = 7 for
      P1 P0 = 11.

State
   lark_tspc_div23 meets requirement 2: tests/test_views.py runs its Verilog
   model (Q high one cycle in three with MC = 1, one in two with MC = 0, and the
   unused state 11 left within N cycles), and the divider bench's function rows
   compare the extracted cell with that model at four rates at tt and ss.
   Requirement 4 waits for the datasheets (step 4); lark_pl_div23 (step 7) and
   lark_modctl with its ST input (step 8) are not built yet. On the pending list
   as ``brief:review2:case3``.


Case 4: pulse margins are not checked at the cross corners
----------------------------------------------------------

Case
   The window corners are tt, ss_cold, ss and ff_hot, where NMOS and PMOS move
   together, so pulse width and race time scale alike and the margin hardly moves.
   The pulse ends through the NMOS of the stacked delay inverter, while in one state
   the race path runs mostly through PMOS-driven edges. Example at tt: pulse 70 ps,
   race 90 ps, margin 20 ps. With NMOS 10% slower and PMOS 10% faster, the pulse
   is 77 ps and the race about 87 ps: the margin halves to 10 ps. The 30 mismatch
   samples at tt model local variation, not this global shift, so a divider can
   pass every margin row and double-step on a skewed wafer.

Where
   The plan, section 1 (corners of the window configuration); section 5.

Requirements
   1. The window configuration adds the kit's mos_sf and mos_fs corners at the
      lowest (1.08 V) and highest (1.32 V) supply for the margin rows of both
      pulsed-latch dividers, lark_pl_div2 and lark_pl_div23.
   2. At these corners m_low and m_high are bounded by the specification's margin,
      as at the other window corners.
   3. The case sets no temperature; the window configuration states the temperature
      of each added corner and why.

State
   Not built yet (window configuration and margin rows: step 7). On the pending
   list as ``brief:review2:case4``.

Simulation
   The half of the margin that exists today, m_low = w_pulse - w_min, at one
   block per corner, 2026-12-19, ngspice 45 on this tree's extracted netlists:
   lark_pgen's pulse (tests/cases/review2/case2_skew.sp) is 94.9 ps at tt,
   101.0 ps at sf and 90.2 ps at fs (1.20 V, 25 C), 106.1 ps at sf 1.08 V and
   84.9 ps at fs 1.32 V; lark_ppcla captures both levels with a 35 ps flat top
   (55 ps at vdd/2) and not with 30 ps at tt, sf and fs alike
   (tests/cases/review2/case4_capture.sp). So m_low moves by about -10 to +11 ps
   across the cross corners and supplies while w_min stays put; m_high needs the
   pulsed-latch dividers of step 7, where the case's rows belong.
