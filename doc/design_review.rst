Design review
=============

This is our own table for the design review of the plan. It has one row for each finding of the plan's design
review that the work so far touches, R1 to R30, one row for each case of the
second review, S1 to S4, and two rows, F1 and F2, for faults that our own checks missed. Each row says what covers the finding today and which later part of the plan covers
the rest. The plan's review counts every R finding as serious. An S case is serious where its schematic run
showed that it holds and minor where it did not hold for the stand-in sizing. The S figures come from the
schematic decks in doc/studies/review2, which run plain stand-ins of cells that have no CDL yet, without
layout parasitics.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 27 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A keeperless AO22 or AND4 with all inputs low keeps Z low anyway, because the off precharge PMOS leaks
       more than the off series stack, so deleting the keeper would not fail the hold test.
     - serious
     - The hold bench also reports dyn_droop_pct against a limit of 0.1 % and runs a second state, the
       leakiest one that keeps Z low. DYN is a labelled net in every cell, and the CKL's keeper is K1 and K2
       together.
     - The hold bench of domino_or4_fdl_1 (benches/domino_or4_fdl_1/hold.sp with benches/hold.py) prints
       z_peak_pct, z_peak_worst_pct and dyn_droop_pct, with DYN probed through its label, and
       tests/test_hold_bench.py checks each figure just inside and just past its limit on a stand-in. The
       faults check of ``signoff run`` plants tests/faults/keeper_or4_fdl_1.patch, which deletes MPKEEP,
       and the hold row fails at 87.7 % of VDD at typ_1p20V_25C and 99.9999 % at slow_1p08V_125C, while the
       clean cell passes every hold row at both corners. Not built yet: the hold benches and keeper faults
       of the AO22, AND4 and CKL cells, where the leakiest false state and the droop do the catching.
   * - R2
     - The sixteen interchangeable evaluation devices of the OR16 make the proof one site below the optimum a
       pigeonhole problem that z3 leaves undecided, so the cell would never build.
     - serious
     - The model fixes the order of interchangeable devices and of the fingers of each device, and asserts
       the program's own lower bound on slots (src/problem.rs, src/model.rs).
     - In tests/test_solve.py, test_sixteen_into_fifteen_refuted refutes sixteen devices in fifteen slots,
       and test_fifteen_slots_need_the_order shows that without the ordering the same refutation is not
       decided within ten times the count it needs with it. test_lower_bound_is_valid refutes one slot
       below the program's bound on four cases, and test_or16_fails_just_below_its_first_check makes the
       sixteen-input case fail under the count of its first check with the cell and stage named. The cargo
       tests one_chain_needs_no_break, odd_nets_force_breaks and sites_round_up_just_past_a_site in
       src/problem.rs test the bound's arithmetic.

       Two tests are listed misses, because the track model cannot route sixteen evaluation fingers of
       0.50 um: test_sixteen_into_sixteen_placed finds sixteen slots unsatisfiable, and
       test_or16_places_at_thirty_one_sites in tests/test_generator.py finds or16_cmf_case undecided at 31
       sites within the committed count. The count, DEFAULT_RLIMIT in solve/z3_bridge.py, is therefore
       calibrated on domino_or4_fdl_1. Not built yet: routing for the OR16, the counts calibrated on the
       real domino_or16_cmf_1, and its case for both solvers, which wait for that cell and the CP-SAT
       bridge.
   * - R3
     - In the plan's first CMFDL reading, tying M9 off raises UNG slightly instead of lowering it, so the
       M9 fault could only be caught by a limit almost on top of the design.
     - serious
     - The CMFDL study reports UNG with M9 working and tied off for every reading at both corners. A reading
       qualifies only if tying M9 off lowers UNG by at least 30 mV at both corners at no cost in UNG or
       delay, and otherwise the fault stays in as a listed miss. The UNG bench fails at the edge of its
       bracket or when Z is still rising as CLK falls.
     - benches/ung.py fails a state, naming it, when its search ends within half a step of either edge of
       the bracket or when Z still rises faster than 1 mV/ns as CLK falls, one step below the bracket.
       tests/test_ung_bench.py runs the deck on a behavioural stand-in with a crossing just past each edge
       and with a Z that keeps rising. Not built yet: the CMFDL study at both corners, then the M9 fault on
       the extracted domino_or16_cmf_1.
   * - R4
     - With combinational CLK arcs and a rise setup on every input, OpenSTA times each cascaded domino input
       against its own evaluate edge and carries the clock into Z.
     - serious
     - CLK to Z is typed rising_edge and falling_edge, and inputs get fall constraints only. If the liberty
       check refuses that form, the block SDC carries a commented false path on domino-to-domino rise setups.
     - tests/test_cascade.py times two OR4s between kit flip-flops in OpenSTA, and the second one's A is
       timed through its A to Z arc with fall checks only. ``signoff run --only liberty,logic,arcs`` passes
       on domino_or4_fdl_1 at both corners in this form (doc/cells.md). Not built yet: the chain of an AO22,
       an OR8 and an OR4.
   * - R5
     - A late rising input only delays the output, so the rise setup is negative and a bisection bracket
       that starts at zero ends at its own edge.
     - serious
     - The rise constraint is dropped, as in R4. Every constraint search brackets both signs and fails at
       either edge.
     - The constraint search in src/char.rs, with unit tests of a crossing at −18 ps, a positive crossing,
       one just inside each edge and one at each edge, which fails. The arcs check notes the OR4's setup and
       hold as not simulated, so tests/test_constraints.py checks them with its own decks.
   * - R6
     - The AO22's A and CLK arcs are markedly slower with B1 high and B2 low than with B low, so measuring
       them in the all-low state misses the arcs check's 5 %.
     - serious
     - Every arc and constraint is measured in the slowest side state that its condition allows.
     - The side-state choice in src/char.rs, with made-up delays in both orders and the AO22's candidate
       states, which pick B1 = 1, B2 = 0. Not built yet: the arcs items of domino_ao22_fdl_1.
   * - R7
     - The ihp-sg13g2 platform never reads ADDITIONAL_LIBS, so a netlist with a domino cell stops at
       ``hierarchy -check``, and once the Liberty is read ABC maps ordinary logic onto domino cells with data
       on CLK.
     - serious
     - Our views go in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, every
       domino cell is in DONT_USE_CELLS, and the static flow never reads the domino Liberty.
     - ``make block`` stops before synthesis when a domino cell is missing from DONT_USE_CELLS or has no
       Liberty, and fails after ORFS's synthesis of blocks/every_cell unless each domino cell has as many
       instances as in the netlist. In tests/test_every_cell.py, test_synthesis_kept_every_domino_instance
       reads the block's synthesised netlist, test_one_domino_cell_fewer_fails covers a lost instance, and
       test_abc_maps_the_static_cone_onto_the_or4_when_allowed synthesises the block with DONT_USE_CELLS
       empty, where ABC maps the static cone onto a ninth OR4 and the count fails. Not built yet: the count
       in the netlists of blocks/tagcmp.
   * - R8
     - Once the complement and hit inverters and realistic flip-flop figures are counted, the dual-rail AO22
       mapping of the tag compare falls short of the 15 % period target.
     - serious
     - Each bit's mismatch is a static XOR that settles in precharge, the domino tree is four OR8 and one
       OR4, and hit is the Q_N of the flip-flop that registers the tree.
     - Not built yet: the routed minimum-period bisection of both tag-compare flows in blocks/tagcmp.
   * - R9
     - The contacted gate pitch is wider than the site and NMOS fingers are short, so domino cells are wide
       and the dual-rail mapping costs more logic area than the static one.
     - serious
     - The XOR mapping of R8, and an area line in the budget.
     - tests/test_solve.py, test_or4_floor_is_eight_slots_and_ten_sites, checks the model's floor of 10
       sites against the hand count, and ``make cells`` places the OR4 at that floor, its 10-site target.
       Not built yet: the routed cell-area reports of both tag-compare flows, and the widths of the AO22 and
       OR8, which are not drawn.
   * - R10
     - With combinational CLK arcs the domino CLK pins are not clock-tree sinks, so their insertion delay is
       unbalanced and the precharge can beat the capturing flip-flop's hold.
     - serious
     - Edge-typed CLK arcs make the pins sinks. A two-flip-flop netlist with many domino loads goes through
       clock-tree synthesis first, and the period script fails on negative hold slack at typical or on a
       domino CLK slew outside the Liberty index.
     - The every-cell block stands in for that netlist, with 41 flip-flops and eight OR4 on one clock
       inverter. After ORFS's clock-tree synthesis in ``make block``, blocks/every_cell/cts_report.tcl
       reports the worst hold slack at typical and, for every domino CLK pin, its arrival, its slew, whether
       it is a register clock pin reached by the block clock, and the hold slack at Z. check_cts.py fails on
       a negative slack, on a pin that is no clock-tree sink, or on a slew outside the CLK index of the
       cell's Liberty tables. tests/test_cts_check.py covers it on made-up reports and compares the block's
       own report with hand calculations of the spacing of the two CLK edges, the hold slack at Z and the
       CLK slew. In ``make block`` at e215006 the worst hold slack was 0.2203 ns, the least at a domino Z
       0.2531 ns, and the greatest domino CLK slew 0.0328 ns against the OR4's index of 0.0186 to
       0.3294 ns. Not built
       yet: the period script of blocks/tagcmp.
   * - R11
     - The first count of characterisation transients alone did not fit the CI budget on two cores, and
       set-up, generator, faults and the N-FOOT study had no budget line.
     - serious
     - Delay tables of 5 by 5, constraint tables of 2 by 2 bisected in 8 bracketed steps, and one ngspice
       process per cell and corner looping with alterparam. The N-FOOT study runs by make target outside CI,
       and every stage has a budget line.
     - .ci/run prints the wall time of each stage, characterisation among them. On a clean clone pinned to
       two cores with taskset (commit b031b9a) it took 6 min 39 s, of which characterisation took 54 s and
       the tests 234 s. Not built yet: the OR16's deck count and time, and the fault runs.
   * - R12
     - With the kit's fingers the channel between the rows holds one row of gate pads, so a model with a free
       channel track would put one net's pad above another's or route a wire between two pads, and draw could
       not realise it. Our first OR4 kept four channel tracks instead, which cut its fingers to 0.515 um and
       left it slower than sg13g2_or4_1 on extracted netlists (the plan's Row template section).
     - serious
     - The finger widths and the channel are chosen together. With the kit's widths the model carries one
       shared pad row and a bound from pad slots, and with two channel levels both rows hold wider fingers.
       The OR4 is re-sized on extracted netlists at both splits and the faster one is kept at no more area.
     - The rows keep two channel levels chosen in src/problem.rs, and the cargo tests
       channel_takes_the_window_with_the_wider_narrow_row, channel_needs_a_contacted_finger_in_both_rows and
       rows_hold_their_finger_limit_and_fail_just_past_it check the choice and the 0.935 um limit of both
       rows against the kit's rules. domino_or4_fdl_1 is drawn at that split with the sizing picked in
       doc/studies/or4_sizing, passes drc, lvs, pex, lef, original, abutment and rebuilt, and its kit bench
       kit_or4_fdl_1 runs in ``signoff run`` at both corners. The track model places every pad on a channel
       level or, beside narrow fingers, on a row level, lets an NMOS and a PMOS pad of different nets share a
       column only where one of them may sit apart, and bounds the width by the gate columns as well as the
       rows (src/tracks.rs). The cargo tests moved_pad_limits_match_a_hand_count,
       pad_bound_counts_the_or4_by_hand, pad_bound_takes_the_fuller_row_in_either_order and
       pad_bound_pairs_a_wide_finger_with_a_narrow_one_of_another_net check that bound, and
       tests/test_solve.py has test_pad_bound_binds_and_is_reached and
       test_pads_that_cannot_fit_fail_the_solve. Not built yet: the kit's split with one shared pad row.
   * - R13
     - The N-FOOT sweep from 400 nm to 1 um crosses the row's finger limit, where each evaluation device folds
       into two fingers and N_FOOT and delay jump with the layout rather than with width.
     - serious
     - Single-finger and folded widths are reported as separate series with the fold point stated, and
       nothing is fitted across it.
     - ``make study-nfoot`` writes doc/studies/nfoot.md with the fold point read from the generator's
       parse, 0.935 um, a series in one finger from 0.40 to 0.90 um and a folded series from 0.80 to
       1.00 um, and a plot that joins no points across the fold. tests/test_nfoot_study.py covers the
       series split and the peak window. In its one run only the 0.90 um variant built, since z3 left the
       other eight widths undecided within the committed count, so the folded series is not measured
       (plan:study:nfoot_widths on signoff/pending).
   * - R14
     - In every CMFDL reading the UNG with M9 tied off stays far above the locked 0.45 V row, so the M9 fault
       cannot fail that row.
     - serious
     - The study starts from the reading with M7 under the footer and picks the design on delay, UNG and
       area. The CMFDL's own UNG promise is tightened in [limits] from its mismatch spread, and where M9's
       effect lies inside that spread the fault stays in as a listed miss with its figures.
     - Not built yet: the CMFDL study on extracted netlists with 30 mismatch samples, the tightened limit
       and the M9 fault.
   * - R15
     - The kit bench drove CLK and A from ideal sources, which take back the charge that they put on the
       pins, so the clock energy that a domino cell spends every cycle was missing from its energy.
     - serious
     - Both cells' CLK and switching inputs are driven through kit buffers whose supplies are counted, and
       the bench prints the energy of a cycle in which Z fires and of one with the clock alone.
     - benches/domino_or4_fdl_1/kit.sp drives every switching pin through sg13g2_buf_1 on its own supply.
       In ``signoff run`` the fire cycle takes 1.51 times the kit gate's toggle at typ_1p20V_25C and 1.52
       times at slow_1p08V_125C, against 1.36 at both with ideal sources, and the benches' README
       gives the clock-only and idle energies. tests/test_kit_bench.py matches every figure to its hand
       deck within 3 %, and the CLK pin energy to Q times VDD of the pin read from the hand deck's waveform
       within 15 %.
   * - R16
     - The leakage ratio was a mean over states, which hid the stopped-clock state where the domino cell
       leaks most against the kit gate.
     - serious
     - The bench prints each state's ratio against the kit state with the same inputs, and the worst.
     - benches/kit_ratios.py prints leakage_ratio_precharge, _evaluate_low, _evaluate_high and _worst beside
       the mean. The worst is evaluate with every input low, 1.10 at typ_1p20V_25C and 1.78 at
       slow_1p08V_125C (``signoff run``). tests/test_kit_bench.py picks the worst of two unequal made-up
       ratios in both orders.
   * - R17
     - A keeper-deletion patch to the OR4 did not build: the generator tried placements at 9 to 14 sites and
       gave up, so the fault would judge the clean cell or end in a crash.
     - serious
     - The faults come after the track model, under which draw does not search, and a test builds every
       keeper cell without its keeper in a copy.
     - tests/test_generator.py, test_cell_builds_without_its_keeper, removes the keeper from the CDL and
       from cell.toml in a copy of each keeper cell and builds it, and tests/test_standins.py,
       test_standin_builds_without_its_keeper, does the same for the AO22 and CKL OR8 stand-ins (the OR8 a
       listed miss, as it does not build with its keeper either). The keeper-deletion [[fault]] of
       domino_or4_fdl_1 builds its cell with ``make cell`` in signoff's copy, at 10 sites, and the faults
       check catches it (R1).
   * - R18
     - Charge sharing in the stacked cells dips DYN in the first nanosecond of evaluate, which the keeper
       restores before the 10 ns from which dyn_droop_pct counts, so the hold figures show nothing of it.
     - serious
     - The charge-sharing sequence prints its own figure, dyn_share_min_pct, bounded by the share rows.
     - benches/hold.py takes its states from the deck's measures, so a stacked cell's deck adds its states
       without a change to the script. Not built yet: the sequence in the hold benches of
       domino_ao22_fdl_1 and domino_and4_fdl_1.
   * - R19
     - Characterisation at a 1 ps step would take 42 minutes on two cores.
     - serious
     - The time step follows the fastest edge of each transient.
     - tests/test_char.py, test_clock_arcs_match_a_one_picosecond_deck, compares the clock arcs with a
       deck at a 1 ps step, and CI prints the characterisation stage's time.
   * - R20
     - Each fault rebuilt the whole library, eleven times the generator's time.
     - serious
     - A one-cell target is each fault's build.
     - ``make cell CELL=name`` builds and extracts one cell, and
       tests/test_generator.py, test_one_cell_build_touches_only_its_own_files, checks that a one-cell
       build writes nothing of another cell. .ci/run prints the faults check's time with its stage times.
       With the one fault of today the check took 792 s in ``signoff run``, almost all of it the z3 solve
       of the keeperless OR4.
   * - R21
     - The width targets cannot meet the tag compare's area bar, and the AO22's estimate lay below its own
       floor.
     - serious
     - The program computes each cell's floor, the tag compare uses the FDL OR8, and a goal sums the tree's
       area.
     - ``domino build`` prints each cell's width beside its floor, and report.json holds both.
       tests/test_generator.py, test_floor_is_at_most_the_width, compares them for every cell, and
       tests/test_solve.py, test_or4_floor_is_eight_slots_and_ten_sites, checks the program's floor of the
       OR4 against the hand count of the cargo test pad_bound_counts_the_or4_by_hand, which now counts the
       output inverter's second finger (R29). Not built yet: the OR8, the AO22 and the goal on the tree's
       area.
   * - R23
     - Several tests rebuilt the OR4 at about 290 s each and a strict xfail ran for 13 minutes, so the test
       stage took 29 of CI's 35 minutes on eight cores.
     - serious
     - Stage tests use the small cases, the OR4's views are built once, and a listed miss has a cost cap.
     - The tests of the stages in tests/test_generator.py build tests/cases/pad_bound_case, the planted
       Metal2 fault of tests/test_pin_access.py redraws the solution that ``make cells`` left, and only
       test_cell_builds_without_its_keeper still solves the OR4. ``make test`` runs the Python tests side
       by side with pytest-xdist, one worker a core, and prints the five longest. On a clean clone with an
       empty HOME, CI took 8 min 11 s on eight cores, 223 s of it in tests (.ci/run at 1d965c0), and 14 min
       21 s pinned to two cores, 504 s of it in tests (.ci/run under taskset at 9eceeff).
   * - R24
     - The pin-access test made Metal2 tracks at the LEF pitch, while a block's router has them 0.42 um apart,
       so a row meets them at seven offsets and the test tried one.
     - serious
     - The test sources the platform's track file and places each cell at all seven offsets.
     - blocks/pin_access sources make_tracks.tcl from the ORFS platform and places each cell at the seven
       offsets in both kinds of row, each also mirrored. In tests/test_pin_access.py,
       test_committed_lefs_pass runs the committed LEFs, test_kit_or4_passes_at_every_offset runs the kit's
       sg13g2_or4_1 as the control, test_pin_under_metal2_fails_at_every_offset names the covered pin at
       every offset, and test_missing_track_file_fails_naming_it covers a missing track file.
   * - R25
     - The sixteen-input xfail climbed from the floor for 13 minutes, and a smaller count would have made z3
       give up at a narrower width than the pending row says, which the xfail could not tell apart.
     - serious
     - One check at 30 sites with the committed count asserts the bridge's message for it, and the full
       build moves to a target outside CI.
     - Run alone from 30 sites (``domino solve --min-sites 30``, in the first version of the test), z3
       refuted 30 within the count and gave up at 31, so the width where the build gives up depends on the
       checks made before it. A run that starts at 31 sites leaves 31 undecided, and
       tests/test_generator.py, test_or16_places_at_thirty_one_sites, makes that one check and fails for
       that reason only. test_or16_miss_names_its_width shows that a run stopped at the floor by a tiny
       count does not match it. ``make study-or16`` builds the case and runs DRC and LVS on it.
   * - R22
     - The track model gave every pin a channel level and a Metal2 track of its own, so the pins bound the
       OR4 four sites above its floor and made the proof of 12 sites cost 497 M z3 units.
     - serious
     - More places for a pin: six levels, straps of variable extent, jogs, and pins on any of their net's
       Metal1 (the plan's Routing resources section).
     - ``make cells`` places domino_or4_fdl_1 at its floor of 10 sites, and tests/test_standins.py,
       test_case_passes_drc_lvs_and_extraction, builds the AO22 stand-in and the pad bound case and runs DRC,
       LVS and extraction on them. The CKL OR8 stand-in is a listed miss there, on signoff/pending with the sixteen-input case.
   * - R26
     - Only six of the row's eight Metal1 tracks can carry a wire, and a rail strap or a contacted column
       cuts some of them.
     - serious
     - Six levels a cell, each with its height and cuts derived from the rail width, M1.b, M1.e and Cnt.c.
     - The cargo test levels_and_cuts_match_a_hand_count in src/tracks.rs works the six heights, the cuts
       at 0.78, 0.975, 2.805 and 3.00 um and the one contact between them by hand.
       tests/test_resources.py, test_row_level_stretch_over_a_wide_strap, shows a stretch of the NMOS row
       level passing a wide strap that is cut back and crosses the inner track, and refused where that strap
       holds the row level or leaves the inner track.
   * - R27
     - An access rule on the router's tracks measures the wrong thing, and OpenROAD ignores the Metal2 area
       rule in its own via check.
     - serious
     - A pin's access points are the Via1 positions that it encloses whose pad, lengthened to M2.d, keeps the
       Metal2 space. The model names no router offset and keeps two pins' access points two columns apart.
       OpenROAD's pin access at the seven offsets and the every-cell block judge.
     - In src/shapes.rs the cargo tests access_judges_the_pad_lengthened_upward and
       access_judges_the_pad_lengthened_downward, access_skips_a_side_that_leaves_the_cell and
       access_needs_one_side_inside_the_cell check draw's count. tests/test_pin_access.py,
       test_pin_on_a_strap_passes, passes a pin that is one strap at all seven offsets, and
       test_stacked_pins_find_no_pattern shows why two pins' access points stay apart.
       test_committed_lefs_pass runs the OR4 and ``signoff run``'s routed check judges the every-cell block.
   * - R28
     - A gate pad on a level beside the diffusion lands on a neighbour's Activ where that finger is wide.
     - serious
     - A pad on a row level needs every finger of that row in the slot and its neighbours at most 0.56 um
       wide, and the straps beside it clear of its Metal1.
     - The cargo test row_pad_limit_matches_a_hand_count works the 0.56 um limit from Gat.d and Cnt.e.
       tests/test_resources.py, test_row_level_pad_beside_the_footer, places MNOUT's pad on the NMOS row
       level beside a 0.56 um footer and refuses it beside one of 0.565 um.
   * - R29
     - The floor missed the output inverter's second finger, so the OR4's and the AO22's floors were 9 sites
       where both need 10.
     - serious
     - The pad bound is the gates less a maximum matching of NMOS and PMOS gates that may share a column.
     - The cargo tests pad_bound_counts_the_or4_by_hand, pad_bound_counts_the_ao22_stand_in_by_hand and
       pad_bound_finds_the_matching_that_a_greedy_pairing_misses in src/tracks.rs, and
       tests/test_solve.py, test_or4_floor_is_eight_slots_and_ten_sites. tests/test_resources.py,
       test_floor_matches_a_hand_count, compares two more cases with hand counts, and
       test_wide_or2_is_placed_at_its_floor places one at its floor.
   * - R30
     - Per-cell time targets of minutes overrun the generator's budget line.
     - serious
     - Targets from the budget, 60 M z3 units for the OR4 and AO22 and 180 M for the OR8 and OR16, and a
       cell that cannot fit is a reason to change the model.
     - CI prints the generator stage's time. The targets are not met, and signoff/pending,
       plan:generator:budget, gives each cell's count and time.
   * - S1
     - After an evaluate that drains the inner nodes of an AND4 or AO22 stack while its top device is off,
       the next evaluate turns on all but the bottom device and DYN shares its charge with the drained nodes.
     - minor
     - None for the stand-in sizing, since DYN stays far above the output inverter's threshold. The plan adds
       the two-cycle sequence to the hold bench of both cells and reports DYN's lowest value in the second
       evaluate.
     - share_tt.sp and share_ss.sp in doc/studies/review2. With 1.2u stacks the lowest DYN was 1.108 V for
       the AND4 and 1.098 V for the AO22 at typical (share_tt.sp), and 0.970 V and 0.968 V at slow
       (share_ss.sp), 0.08 to 0.11 V below the controls. At 2.4u the drop below the controls grew to 0.13 to
       0.20 V in both decks. Not built yet: the hold benches of domino_and4_fdl_1 and domino_ao22_fdl_1.
   * - S2
     - All eight inputs of an FDL OR8 falling together just before CLK rises discharge DYN much further than
       one falling input, so the one-input setup is not safe for the eight-wide fall of the tag compare.
     - serious
     - The fall setup of a wide OR must cover all inputs falling together. The characteriser measures that
       state, and the tag compare SDC takes its value.
     - setup_ss.sp in doc/studies/review2 gave a setup of −140.2 ps with one input falling and −64.6 ps with
       all eight, and all eight falling at the one-input setup evaluated the stand-in fully. The
       characteriser measures setup with every input falling together. Not built yet: the tag compare SDC.
   * - S3
     - The UNG bench pulses every input of a stacked cell at once, which is an easy state, and pulsing one
       stack position with the rest of the stack held on gives a lower UNG.
     - serious
     - The UNG bench of the stacked cells also pulses each stack position alone with the rest held on, and
       reports the lowest result.
     - The decks in doc/studies/review2. At typical (ung_stack_tt.sp) the AND4 stand-in fell from 0.958 V
       with all inputs pulsed to 0.751 V with D alone, and the AO22 from 0.730 V to 0.655 V. At slow
       (ung_stack_ss.sp) they fell from 0.892 V to 0.712 V and from 0.684 V to 0.613 V. Every state cleared
       the 0.45 V limit. Not built yet: the UNG benches of domino_and4_fdl_1 and domino_ao22_fdl_1.
   * - S4
     - The bench's noise pulse starts after the full keeper of a CKL or HSDL cell is on, so it misses the
       start of evaluate, when the CKL holds DYN with K1 alone and the HSDL keeper is still off.
     - serious
     - The UNG bench of these cells also runs a pulse that is at full amplitude when CLK rises, and reports
       the lower result.
     - The decks in doc/studies/review2. At typical (ung_early_tt.sp) the early pulse lowered the CKL
       stand-in's UNG from 0.727 V to 0.649 V and the HSDL's from 0.710 V to 0.593 V. At slow
       (ung_early_ss.sp) it lowered them from 0.677 V to 0.589 V and from 0.670 V to 0.544 V. The FDL OR8
       control moved by 3 mV at most. The UNG bench of domino_or4_fdl_1 runs the state too (all_at_edge),
       and on the extracted cell it lies 0.4 mV above the late pulse at typ_1p20V_25C and 0.8 mV at
       slow_1p08V_125C, since the FDL keeper is on from the start. Not built yet: the UNG benches of
       domino_or8_ckl_1 and domino_or8_hsd_1.
   * - F1
     - Constraints searched at 0.0648 pF only, so STA passed input falls that fail at 0.001 pF (setup) or
       0.3 pF (hold).
     - serious
     - Each entry is the worst of the five Z loads.
     - tests/test_constraints.py, both corners and slew pairs.
   * - F2
     - The Verilog model let Z fall when an input fell after its hold, where the cell keeps Z high.
     - minor
     - Once risen, Z holds itself high until CLK falls.
     - tests/test_verilog_falls.py, both corners, 10 fF and 300 fF.
