Design review
=============

Before any design work, three readers went through the plan, each looking for one kind of failure. The faults
they found are rows 1 to 11 below, each with the fix that the plan took. Rows 12 to 16 come from one more reader
of the parts of the plan that changed after the first landing, rows 17 to 21 from a reader of the second
landing's changes to the grids, the kit comparison and the methods, and rows 22 to 28 from the third landing's own
measurements and a reader of the plan changed for them. The last column names the test or run that covers
each fault, once it is built. Tests named ``module::test`` are unit tests in ``src/``; tests named
``sessions::test`` are in ``tests/sessions.rs`` and run Magic and ngspice, and tests named ``mapping::test``
are in ``tests/mapping.rs`` and run Yosys. All of them run under
``cargo test --release``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Planted faults are absorbed by the refit: with kelvin fed to fit and prediction alike, method B's least
       squares returns an offset intercept and every prediction at the other temperatures is unchanged, and a flipped k or m inside
       method A's residual is refitted away.
     - high
     - Faults are planted in the prediction function that evaluates stored parameters, or in method C's reading
       of the card, never in a fitted form. The fit of method A evaluates the model in its own function and
       never calls the prediction, and method B's fit is a least-squares line that does not call it either.
     - ``signoff run signoff/sample-method-b.toml``, faults check: ``tests/faults/kelvin_for_celsius.patch``
       reruns the fit and makes ``valley-temp judge`` fail on the two arcs that method B admits.
       ``signoff run signoff/sample-method-a.toml`` plants all three patches the same way, and the judge fails on
       the two arcs that method A admits (in scratch runs of each patch on the tables of run
       sample-747834879e58 they moved to 3.3 to 15.2 times the bound). The synthetic fit test
       ``methods::alpha::tests::the_synthetic_fit_predicts_the_held_out_points`` stays a unit test. Method C
       admits no arc of the sample, so ``signoff run signoff/sample-method-c.toml`` plants KT1's and UTE's signs
       flipped in C's reading of the card and the kelvin patch in the prediction, and each makes
       ``methods::card_fit::tests::method_c_predicts_a_synthetic_cell_on_the_kit_card_at_45_c`` fail (18.6%,
       43.4% and 93.6% at 45 C in scratch runs, against the 0.5% it must hold).
   * - 2
     - Planted faults are listed away: a rerun judge drops every arc that a patch damages, so signoff's arcs check
       has nothing left to fail.
     - high
     - ``signoff/pending`` is the admission record; a fault's build reruns only the fit, and its command is the
       judge, which fails on a written arc that misses.
     - ``methods::judge::tests::the_list_must_hold_exactly_the_arcs_that_miss`` (an unlisted arc past the bound, a
       stale row, a row without its figure) and the faults checks of ``signoff/sample-method-a.toml`` and
       ``signoff/sample-method-b.toml``.
   * - 3
     - Method C read only the base value of each BSIM4 bin, so its Vt slope for a2bb2oi_1's pfets was five times
       too small.
     - high
     - Card parameters are evaluated with their binning terms at the card's TNOM, and the card threshold must
       equal ngspice's own instance ``vth`` within 1 mV before C is fitted.
     - ``spice::card::tests::the_hvt_pfet_bin_of_a2bb2oi_1_is_told_apart_with_and_without_its_binning_terms``
       (bin phighvt_model.32: base KT1 -0.1193 V, -0.6311 V with its terms; the review's "about -0.73" is not
       what the card gives, and ngspice's own vth moves by -0.6309 V a unit of T/TNOM - 1 for the same instance),
       ``spice::card::tests::the_kit_card_read_with_its_binning_terms_gives_ngspices_threshold_slope``,
       ``spice::card::tests::binning_terms_are_taken_at_the_effective_length_and_width`` (a hand calculation), and
       the card stage's gate in CI, ``methods::card_check::tests::the_gate_holds_one_millivolt_and_fails_just_past_it_at_either_supply``:
       in run sample-24e8ad3bbb10 the card's threshold of every output size lies within 0.001 mV of ngspice's
       ``vth`` at -40, 25, 45 and 125 C and both supplies.
   * - 4
     - The CI chain named cells that the sample does not characterise, so OpenSTA made black boxes and CI failed.
     - high
     - Each profile names a chain of its own cells.
     - The Yosys part: the paths stage maps the profile's own design (``designs/sample_map.v``) onto every
       direct library in CI and fails on a cell outside that library, a Yosys internal cell or an error;
       ``mapping::a_library_with_an_inverter_a_buffer_and_a_nand_maps``,
       ``mapping::a_library_without_a_buffer_fails_and_says_so``,
       ``mapping::only_the_library_that_does_not_map_is_named`` and the unit tests in ``paths::tests``. The
       chain, OpenSTA, SDF and SPEF are not built yet and are listed in ``signoff/pending``.
   * - 5
     - The disable bench's pull overpowered the driver, or measured the bench's own RC instead of the cell.
     - high
     - Disable delay runs to the channel current of the driver's devices on the rail falling to 10%, chosen by the
       disable definition study; a second deck that leaves the output on a 1 nF capacitor from the edge is the
       second check (review row 28); Z must start within 1% of its rail.
     - ``sessions::the_disable_delay_of_ebufn_2_does_not_move_with_a_ten_times_larger_load``,
       ``sessions::the_second_disable_deck_of_ebufn_2_agrees_with_the_first_and_a_swap_fails``,
       ``sessions::an_enable_bench_whose_output_starts_off_its_rail_fails``,
       ``sessions::the_enable_rise_of_ebufn_2_comes_from_a_high_and_its_fall_from_a_low``,
       ``characterise::bench::tests::an_enabled_output_that_starts_just_past_one_percent_off_its_rail_fails``,
       ``characterise::bench::tests::a_disable_counts_once_the_current_stays_below_a_tenth``,
       ``characterise::library::tests::a_second_disable_just_past_the_bound_misses``,
       ``characterise::rail::tests::the_rail_devices_of_ebufn_2_are_those_that_te_b_gates``,
       ``liberty::write::tests::a_disable_arc_has_delay_tables_and_scalar_transitions``, and the liberty stage's
       second deck on every written disable table. The enable tables' dependence on the output's history is
       measured at every grid point after a 5 ns hold and after the cell drove the other rail until 5 ns before
       the edge (``characterise::tables::tests::a_history_just_past_the_bound_or_the_floor_misses``,
       ``characterise::tables::tests::the_widest_history_is_found_first_or_last``,
       ``sessions::the_driven_enable_of_ebufn_2_matches_a_deck_written_here``), and it leaves ebufn_2 out of
       every sample corner, so no written library holds a disable table yet. The second deck ran on one written
       table in a run on commit 285af81 (tt_n40C_1v20, within 0.16 ps and 0.20 ps), before the driven history
       left that corner out.
   * - 6
     - CI could not end in 60 minutes on two cores.
     - high
     - One temperature outside the fit (45 C), centre checks at four corners only, FET model files alone in each session, and
       faults that run the judge on cached tables.
     - The stage times that ``.ci/run`` prints; the measured times are in the user guide (Running CI).
   * - 7
     - The 10% kit median fails on RC netlists, and a missed median cannot be pending.
     - high
     - The tables stage computes each cell's kit median; a cell above 10% is left out of that corner's library
       and listed with its median, and signoff's reference check judges what is written. ``valley-temp kit-gap``
       measures the gap against extraction and side state as the measured reason.
     - ``characterise::kit_median::tests::the_kit_median_just_over_and_under_ten_percent``,
       ``characterise::kit_median::tests::kit_errors_use_the_kit_table_of_the_same_arc``,
       ``characterise::kit_median::tests::entries_outside_the_kit_index_are_not_compared``; signoff's reference check in CI. The
       reason: ``kit::gap::tests::the_signed_median_keeps_the_sign_of_a_known_offset``,
       ``kit::gap::tests::a_cell_whose_kit_table_is_missing_fails``,
       ``kit::gap::tests::the_plain_units_fit_the_model_library_at_its_scale`` and run kit-gap-cf68d710c964 (user
       guide, Kit gap).
   * - 8
     - Negative and near-zero delays: a 2.5% refinement threshold never converges near zero, ln(D) is NaN in
       the fit, and Vdd - Vt(T) can reach zero at low supply.
     - high
     - Refinement uses max(2.5%, 1 ps); fits use residuals scaled by max(5% of abs(D), 2 ps) and keep
       Vdd - Vt(T) positive.
     - Refinement part: ``characterise::tables::tests::near_zero_delay_the_floor_holds``. Fit part:
       ``methods::fit::tests::a_negative_delay_fails_its_arc_and_not_the_cell`` (the arc stands in
       ``signoff/pending`` as not fitted, as ebufn_2's disable arc does with -1.24 ps at 1.80 V and -40 C),
       ``methods::alpha::tests::a_start_that_leaves_no_overdrive_is_refused``; method A uses the smooth overdrive
       1.5 vT ln(1 + exp((Vdd - Vt)/(1.5 vT))) and keeps Vdd - Vt(T) above 10 mV at every supply and
       temperature of the profile.
   * - 9
     - Clock-to-Q with D placed from the kit's setup times falls inside the setup window at low supply.
     - high
     - D and reset are placed from delays measured at the same corner, with a point accepted only if D twice as
       early moves clock-to-Q by less than 0.1%.
     - ``characterise::bench::tests::an_early_data_edge_just_under_the_share_is_accepted_in_either_order``,
       ``characterise::bench::tests::a_clock_point_counts_each_edge_where_the_early_data_agrees`` and the session test
       that moves D inside the setup window of sdfrtp_4.
   * - 10
     - Refinement cannot converge at 2.5% where the time step alone moves a delay by 0.4 ps.
     - medium
     - The same 1 ps floor as fault 8.
     - ``characterise::tables::tests::a_centre_just_past_the_limit_misses``, ``characterise::tables::tests::near_zero_delay_the_floor_holds``.
   * - 11
     - Admission without margin: the plan's option line and signoff's differ, so an arc admitted near the bound
       can fail signoff.
     - medium
     - Decks carry the project's own settings from its convergence study, so that a deck's figures move by at
       most a tenth of the bound under any tighter setting; an in-session temperature change is tested against a
       fresh ``.temp`` deck; method arcs are admitted within 80% of the bound.
     - ``reports/convergence.md``, the run stage's convergence check,
       ``sessions::halving_each_tolerance_at_one_point_moves_no_figure_past_a_tenth_of_the_bound``,
       ``sessions::an_in_session_temperature_matches_a_fresh_temp_deck``,
       ``sessions::the_fet_models_alone_give_the_whole_section_result``; signoff's arcs check on the direct
       libraries in CI. The 80% admission margin:
       ``methods::judge::tests::admission_is_just_inside_eighty_percent_of_the_bound``, and signoff's arcs check on the
       method libraries in CI.
   * - 12
     - nand2_1 misses the 10% kit median on every R and C variant, so it stays out of tt_025C_1v80, and without a
       two-input NAND Yosys stops with "ABC failed with status 6".
     - high
     - nand2_1 stays out and is listed with its median, and no netlist variant is chosen per cell to pass. A
       library that ABC cannot map is listed with the left-out cell that it needed, and the sample may carry
       another two-input helper cell that the library holds.
     - The listing part: ``characterise::library::tests::a_row_with_another_median_fails`` and signoff's liberty check in CI.
       The mapping part: ``mapping::a_library_without_a_two_input_gate_fails_and_says_so`` and
       ``mapping::a_library_without_a_buffer_fails_and_says_so``. "Status 6" is ABC's failed assertion when
       a2bb2oi_1 is the only gate of several inputs. The sample carries and2_1 as its two-input helper cell (kit
       median 2.60%), so that its tt_025C_1v80 library holds clkinv_8, buf_1 and and2_1, and the paths stage maps
       the sample's design onto every library in CI. At the kit's own points (run kit-gap-cf68d710c964)
       nand2_1's plain and C-only netlists lie at 7.82% and 9.31%, below 10%. The gate's own entry set was
       measured on the R and C netlist alone (13.51%).
   * - 13
     - A rule that fails on pending rows naming cells outside the plan would fail the sample run on the rows for
       mux4_1, fa_2 and sdfrtp_4, which the plan itself requires.
     - high
     - Only rows under a configuration's name are checked against that profile's plan; ``valley:`` rows may name
       any profile's cells.
     - ``characterise::library::tests::a_liberty_row_outside_the_plan_fails``: the liberty stage fails on a ``sample:liberty:``
       row whose cell or corner is not in the sample plan, and passes ``valley:`` and other configurations' rows.
   * - 14
     - Index grids taken per supply from the nearest shipped corner share one point of 49 across supplies for
       a2bb2oi_1, so methods A and C cannot share K, and the study's reference point moves with supply.
     - high
     - Every supply uses the tt index, with the slew axis extended by the index's own ratio where low supply
       needs it; other kit corners use their own index for the kit comparison only.
     - The grids: every supply starts from the cell's one index (``characterise::grid::Grids::initial``), and
       ``characterise::plan::tests::the_extension_stops_exactly_when_the_slew_fits``. The study's fine sweep and crossover
       bisection run at each arc's reference point on the base index (``study::reference``), with
       ``study::crossover::tests::an_upward_and_a_downward_crossing_in_either_order_of_supplies`` and
       ``study::crossover::tests::bisection_closes_on_a_rising_and_a_falling_coefficient``. The fit's shared-K
       test is not built yet.
   * - 15
     - At 1.00 V and -40 C a2bb2oi_1 gives a 5.48 ns output slew from a 5 ns input at the smallest load, so a
       ``max_capacitance`` from the slew reach would lie below the first load index and below every input pin.
     - medium
     - The slew axis is extended until the slowest output slew at the fourth load lies within it; a limit below
       the first load index is never written, and the cell is listed instead.
     - ``characterise::plan::tests::the_extension_stops_exactly_when_the_slew_fits``,
       ``limits::tests::a_pin_past_the_limit_at_the_first_load_has_none_in_either_order``,
       ``limits::tests::a_limit_just_past_and_just_before_a_load_index``, and the liberty stage's second ngspice
       run of one written ``max_capacitance`` in CI.
   * - 16
     - Probing every grid point at both temperature ends of all six release supplies costs about 62,000
       transients, and a convergence study that leaves trtol alone makes every transient dearer.
     - medium
     - Every grid point is probed at the highest and the lowest supply only, and the decision holds between;
       trtol is part of the convergence study, whose bound is a tenth of the accuracy bound.
     - The probing part: ``characterise::plan::tests::extreme_corners_are_the_four_ends`` and
       ``characterise::plan::tests::a_spread_past_one_percent_only_inside_the_grid_splits``. The convergence study:
       ``reports/convergence.md`` (trtol 0.5 with reltol 5e-4 and the largest step at a 100th of the transient,
       36.1 ms a transient on six workers in run convergence-cedc31c2a238) and the run stage's check.
   * - 17
     - Methods A and C share K across supplies, so K exists only where every supply has a point, while refinement
       grows nand2_1's A to Y table at 1.80 V to 13 by 12 values, of which 49 are base points, and an extension
       at 1.00 V adds slews that no other supply carries.
     - high
     - alpha, k, m and Vt0 are fitted on the base index; K is solved in closed form at every point of each
       supply's own index from the supplies that carry it; a method library uses the direct library's index.
     - ``methods::fit::tests::a_point_of_one_supply_gets_its_k_from_that_supply_and_predicts_it``, and the judge
       at every grid point and checked centre of both held-out corners in CI (35,220 points, 15,532 of them
       centres, in run sample-747834879e58).
   * - 18
     - Interpolation in supply between a supply whose slews were extended and one that ends at 1.5 ns
       extrapolates the shorter table far past its end.
     - medium
     - Supply is interpolated only where both neighbouring tables carry the slew and load; beyond that the figure
       is marked extrapolated.
     - ``study::interpolate::tests::inside_both_tables_last_interval_is_not_marked`` and
       ``study::interpolate::tests::past_the_shorter_table_is_marked_with_the_longer_at_either_supply``.
   * - 19
     - An extension sized for each cell lets one cell drive slews into another whose table ends earlier, and gives
       one corner two values of ``max_transition``.
     - medium
     - One slew axis a supply, sized by the slowest cell of the profile at that supply's coldest temperature;
       ``max_transition`` and ``max_capacitance`` rest on it.
     - ``characterise::plan::tests::a_supply_axis_follows_the_slower_of_two_cells_in_either_order``,
       ``characterise::plan::tests::each_supply_adds_its_own_slews_to_every_cell`` and the run of ``profiles/low_supply.toml``
       outside CI (run low_supply-99ff0b714a6d, 249 s on three workers, 8,816 points of two transients each): at
       -40 C the 1.00 V axis adds 3.458, 7.970 and 18.371 ns for a2bb2oi_1's A1_N output slew of 14.38 ns at its
       fourth load, 1.80 V adds none (0.337 ns), and after two refinement rounds tt_n40C_1v80 and tt_n40C_1v00
       pass every centre check (2,136 and 2,980, worst 0.98 and 0.91 of the limit).
   * - 20
     - A kit median taken only at the kit's own points is not the entry set that signoff's reference check
       judges, so a cell could be written that signoff then fails.
     - medium
     - The gate stays on every entry inside the kit's range, the kit interpolated; the median at the kit's own
       points is reported beside it in ``status.json`` and the tables stage's output.
     - ``characterise::kit_median::tests::the_gate_takes_every_entry_and_the_kit_points_stand_beside_it``, and signoff's reference
       check in CI. In run sample-747834879e58 the two medians at tt_025C_1v80 are 13.51% and 15.33% for nand2_1,
       10.28% and 10.39% for a2bb2oi_1, 13.70% and 15.49% for ebufn_2, 5.21% and 5.62% for clkinv_8, 8.39% and
       8.18% for buf_1, and 2.60% and 2.51% for and2_1.
   * - 21
     - At one supply the three fit temperatures give two ratios for three shape parameters, so method A's fit
       has no unique solution.
     - low
     - Methods A and C refuse a profile with one supply with an error that names the profile; the fit stage
       writes method B first, and the judge and liberty stages skip A and C on such a profile.
     - ``methods::fit::tests::one_supply_refuses_method_a_naming_the_profile``.
   * - 22
     - Method A fitted one alpha, k, m and Vt0 a cell for both output edges, while one cell's rising outputs are
       inverted and its falling ones normal (clkinv_8 -1732 and +294 ppm/K at 1.80 V). The fit ran to its alpha
       limit of 4 with Vt0 at -0.61 V and admitted no arc.
     - high
     - One device for the pull-up network (rising outputs) and one for the pull-down (falling outputs) of each
       cell, shared by the supplies, with K in closed form at each point and supply from that supply's fit
       temperatures alone; disable arcs are listed as not modelled by A.
     - ``methods::fit::tests::a_cell_whose_rise_is_inverted_and_fall_normal_is_fitted_within_half_a_percent_at_45_c``
       and ``methods::fit::tests::a_point_of_one_supply_gets_its_k_from_that_supply_and_predicts_it`` (row 17's
       test, now with K of one supply); ``methods::fit::tests::a_disable_arc_is_not_modelled_and_the_others_are``;
       the judge in CI, where method A admits a2bb2oi_1's A1_N_Y_pos_001 and ebufn_2's A_Z_pos at tt_045C_1v80
       (run sample-747834879e58), and the faults check of ``signoff/sample-method-a.toml``, whose three patches
       make the judge fail on those two arcs.
   * - 23
     - The crossover supply rests on coefficients of a few hundred ppm/K, differences of hundredths of a
       picosecond over 30 C, far below the 0.2 ps to which delays are converged, and an independent simulation put
       clkinv_8's A to Y fall crossing outside the reported bracket.
     - high
     - The coefficient has its own convergence check at the grid supplies around each crossing and at every
       bisection middle; the crossing is reported with the band it gives, and bisection stops inside it. Each
       fine-sweep window is sized from the arc's own tables, and the coefficient's three transients share one.
     - ``sessions::the_fall_coefficient_of_clkinv_8_changes_sign_inside_the_reported_band`` (a quarter of the
       tolerances and a sixteenth of the step at the band's ends: -2.6 and +48.7 ppm/K at 1.4639 and 1.5513 V in
       the band of run sample-747834879e58), the band tests of ``study::crossover::tests`` and
       ``study::window::tests::the_coefficient_s_three_temperatures_share_their_longest_window_in_either_order``.
   * - 24
     - The CI budget priced mux4_1, fa_2 and sdfrtp_4 at the sample's cost a transient, while on plain netlists
       they cost 132, 165 and 249 ms against 22 ms for nand2_1.
     - high
     - Every cell's cost a transient is measured at the project's settings, and the new cells run in CI at the
       corners that keep it under 60 minutes, in a configuration of their own.
     - ``valley-temp cost`` and the guide's table Cost of a transient (runs cost-aef3c9799973 and
       cost-7cd9abd360eb: mux4_1 119 and 134 ms, fa_2 217 and 314 ms at 1.80 and 1.20 V, against 11 to 58 ms
       for the sample's cells); ``profiles/sample-wide.toml`` at tt_025C_1v80 and tt_n40C_1v20 only, signed off
       whole by ``signoff/sample-wide.toml``; the stage times of ``.ci/run`` in the guide's section Running CI
       (clean run of commit 8881cce on two cores: 3,436 s, of which the wide sample run 1,953 s).
   * - 25
     - Timed chains run through cells that a gate leaves out (a2bb2oi_1 and ebufn_2 at tt_025C_1v80), so OpenSTA
       would link the chain with a black box.
     - high
     - Each corner's chain is built only from the cells written there, a lost path is listed under the left-out
       cell's row, and a method library's chain follows its admitted arcs.
     - Not built yet. No open issue builds the chain; ``valley:paths:chain`` in ``signoff/pending`` carries the
       rule.
   * - 26
     - Method C's overdrive at 1.00 V and -40 C comes near zero, and a non-finite value stopped the whole fit stage.
     - high
     - Methods A and C use the smooth overdrive in the fit and the prediction; a non-finite value fails its arc,
       listed with the point, and never the stage.
     - Method A: ``methods::fit::tests::a_k_that_is_not_finite_fails_its_arc_with_the_point``,
       ``methods::fit::tests::a_failed_network_fit_fails_its_arcs_and_returns`` and
       ``methods::judge::tests::a_prediction_that_is_not_finite_fails_its_arc_with_the_point``. Method C:
       ``methods::card_fit::tests::the_hvt_pfet_at_one_volt_and_minus_40_c_is_fitted_and_predicted`` (the card
       puts the W 1 um hvt pfet at 0.9816 V at -40 C from ngspice's 0.8359 V at TNOM and 1.00 V, against
       ngspice's own 0.9817 V, and a synthetic rising edge at 1.80 and 1.00 V is fitted and predicted at 45 C),
       ``methods::fit::tests::method_c_fails_the_arc_whose_k_is_not_finite_with_the_point`` and
       ``methods::fit::tests::method_c_lists_every_arc_of_a_network_without_a_law_with_the_reason``.
   * - 27
     - Method libraries escaped the direct library's gates: tt_100C_1v80 is a held-out and a kit corner in the
       release, so signoff's reference check judges the method libraries there.
     - medium
     - Each method library passes the kit-median gate on its own tables at a kit corner, and a cell that misses
       is left out of it and listed.
     - Not built yet: the issue "The release profile: six supplies, the held-out temperatures and the kit's tt
       corners" runs tt_100C_1v80.
   * - 28
     - The disable second deck with a pull measures the pull as much as the cell, and its 30% agreement lets a
       rise and fall swap through where they differ by 25%.
     - medium
     - The disable delay is the rail devices' channel current at a tenth, chosen by the definition study. The
       second deck measures it with the output left on a 1 nF capacitor from the edge instead of held by a
       source, within the 5% or 2 ps bound, and the liberty stage fails where the two edges at its point lie
       closer than twice that tolerance. The pull stays a candidate of the definition study only.
     - ``sessions::the_second_disable_deck_of_ebufn_2_agrees_with_the_first_and_a_swap_fails`` (each edge against
       the other's second deck must fail), ``characterise::library::tests::edges_closer_than_twice_the_tolerance_cannot_tell_a_swap``,
       ``characterise::library::tests::a_second_disable_just_past_the_bound_misses`` and
       ``reports/disable-definition.md``.

Second review
-------------

A second reading of the plan found the cases below. Each one that held for the plan is entered here with what was
done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Fix
     - Test or run that covers it
   * - 1
     - Leaving out one arc of a cell makes OpenSTA take the worst of the arcs that are left, which may be a faster
       side state, with no warning. The probes of the sample run split a2bb2oi_1's A1_N and A2_N arcs into three
       side states that differ by up to 42%, so the case applies to its libraries.
     - A direct library leaves out the whole cell when any table of it failed or still misses a centre check, and
       lists the cell as ``sample:liberty:CELL/CORNER/present``; ``valley-temp liberty`` fails when a left-out
       cell has no such row. A method library keeps every cell of its corner's direct library with its pins,
       functions and capacitances, and writes an arc only where every side state of the same related pin, output
       and timing type is admitted. The timed chain is not built yet, and its row in ``signoff/pending`` carries
       the rule.
     - signoff's liberty check in CI, which fails on every cell absent from a corner unless it is listed, and
       ``methods::library::tests::a_side_state_that_misses_takes_its_sibling_states_out_in_either_order``.
   * - 2
     - Methods A and C have no real value where the supply meets the PMOS threshold: ngspice gives
       pfet_01v8_hvt (W 1 um, L 0.15 um, 1.0 V) a ``vth`` of 0.98 V at -40 C and 0.85 V at 25 C, so at 1.00 V and
       -40 C the overdrive is about 20 mV.
     - Both methods use the smooth overdrive n vT ln(1 + exp((Vdd - Vt)/(n vT))), n = 1.5, in the fit and the
       prediction.
     - ``methods::tests::the_overdrive_is_the_excess_above_threshold_and_positive_below`` and
       ``methods::card_fit::tests::the_hvt_pfet_at_one_volt_and_minus_40_c_is_fitted_and_predicted``.
   * - 3
     - Low-supply tables end below the slews that the same cells give. In the sample's probes, a2bb2oi_1 drives
       its largest load at 1.2 V and -40 C with a 12.0 ns output slew, eight times the kit's last slew index.
     - Each cell's slew index gains values at the index's own ratio until, at the lowest supply and the coldest
       temperature, the slowest output slew at the fourth load lies within the last slew, and ``max_capacitance``
       keeps every output slew within the last slew index. In the sample every cell fits within the kit's 1.5 ns
       at 1.20 V (a2bb2oi_1 gives 1.382 ns), so nothing is added. The earlier misses at 1.20 V came from the
       12-value cap: with the reach taken at the largest load instead (slews to 18.4 ns, in a scratch run), every
       1.20 V table passed its centre checks at -40 and 45 C with up to 16 slews. The same index at 1.80 V missed
       449 and 348 centres there with 16 by 16 values. Each supply now has its own axis (review row 19), and in
       run low_supply-99ff0b714a6d 1.80 V adds no slew while 1.00 V adds three, with no centre miss at either.
     - ``characterise::plan::tests::the_extension_stops_exactly_when_the_slew_fits``, the ``limits::tests``, and the liberty
       stage's second ngspice run of one written ``max_capacitance`` in CI.
   * - 4
     - A dead band applied to each temperature step makes an arc's class depend on the sweep step.
     - The study's class applies the dead band (the larger of 0.1% and 0.05 ps) to the whole change since the
       last extreme, so a curve is ``normal`` or ``inverted`` once its total change passes the band, whatever the
       step. A curve that stays within the band is ``flat``.
     - ``study::curve::tests::a_slow_rise_in_small_steps_is_normal`` (every interval flat, the class normal at
       the step and at three times the step), ``study::curve::tests::a_single_spike_past_the_band_is_non_monotonic``
       and ``study::curve::tests::a_flat_curve_is_neither_normal_nor_inverted``.
   * - 5
     - An edge that follows the opposite edge within a window starts from a state that has not settled. At
       a2bb2oi_1's B1 and B2 output rise at 1.20 V the node between the pull-up devices was still moving, and the
       tables lay about 5% below ngspice runs that start from the operating point; the same effect made the free
       side states of B2 look 6.5% apart in signoff's arcs report.
     - Every point is two transients, each from the operating point of its side state. Against two-edge decks
       under the same settings, a2bb2oi_1's B1 and B2 output rise moved up by 1.4% and 1.5% at the median (up to
       8% and 10% at the smallest slew and load, 1.20 V, 45 C) and its A1_N output fall by 0.9%; no table of
       buf_1, clkinv_8 or nand2_1 moved by more than 0.6%. The side states of B2 now lie within 0.5% of each
       other in signoff's arcs report.
     - ``sessions::the_table_edge_of_a2bb2oi_1_starts_from_its_operating_point``.
