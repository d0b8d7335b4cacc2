Design review
=============

Before any design work, three readers went through the plan, each looking for one kind of failure. The faults
they found are listed below with the fix that the plan took. The last column names the test or run that covers each fault, once it is built. Tests named
``module::test`` are unit tests in ``src/``; tests named ``sessions::test`` are in ``tests/sessions.rs`` and run
ngspice. All of them run under ``cargo test --release``.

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
       of the card, never in a fitted form.
     - Not built yet (methods and faults are listed in ``signoff/pending``).
   * - 2
     - Planted faults are listed away: a rerun judge drops every arc that a patch damages, so signoff's arcs check
       has nothing left to fail.
     - high
     - ``signoff/pending`` is the admission record; a fault's build reruns only the fit, and its command is the
       judge, which fails on a written arc that misses.
     - Not built yet.
   * - 3
     - Method C read only the base value of each BSIM4 bin, so its Vt slope for a2bb2oi_1's pfets was five times
       too small.
     - high
     - Card parameters are evaluated with their binning terms at the card's TNOM, and the card threshold must
       equal ngspice's own instance ``vth`` within 1 mV before C is fitted.
     - Not built yet.
   * - 4
     - The CI chain named cells that the sample does not characterise, so OpenSTA made black boxes and CI failed.
     - high
     - Each profile names a chain of its own cells.
     - Not built yet (paths, Yosys mapping, SDF and SPEF are listed in ``signoff/pending``).
   * - 5
     - The disable bench's pull overpowered the driver, or measured the bench's own RC instead of the cell.
     - high
     - Disable delay runs to the driver's current falling to 10%; a pull switched on at the edge is the second
       check; Z must start within 1% of its rail.
     - Not built yet (ebufn_2 is listed in ``signoff/pending``).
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
       and listed with its median, and signoff's reference check judges what is written.
     - ``tables::tests::the_kit_median_just_over_and_under_ten_percent``,
       ``tables::tests::kit_errors_use_the_kit_table_of_the_same_arc``,
       ``tables::tests::entries_outside_the_kit_index_are_not_compared``; signoff's reference check in CI.
   * - 8
     - Negative and near-zero delays: a 2.5% refinement threshold never converges near zero, ln(D) is NaN in
       the fit, and Vdd - Vt(T) can reach zero at low supply.
     - high
     - Refinement uses max(2.5%, 1 ps); fits use residuals scaled by max(5% of abs(D), 2 ps) and keep
       Vdd - Vt(T) positive.
     - Refinement part: ``tables::tests::near_zero_delay_the_floor_holds``. Fit part: not built yet.
   * - 9
     - Clock-to-Q with D placed from the kit's setup times falls inside the setup window at low supply.
     - high
     - D and reset are placed from delays measured at the same corner, with a point accepted only if D twice as
       early moves clock-to-Q by less than 0.1%.
     - Not built yet (sdfrtp_4 is listed in ``signoff/pending``).
   * - 10
     - Refinement cannot converge at 2.5% where the time step alone moves a delay by 0.4 ps.
     - medium
     - The same 1 ps floor as fault 8.
     - ``tables::tests::a_centre_just_past_the_limit_misses``, ``tables::tests::near_zero_delay_the_floor_holds``.
   * - 11
     - Admission without margin: the plan's option line and signoff's differ, so an arc admitted near the bound
       can fail signoff.
     - medium
     - Decks copy signoff's option line and sources; an in-session temperature change is tested against a fresh
       ``.temp`` deck; method arcs are admitted within 80% of the bound.
     - ``sessions::an_in_session_temperature_matches_a_fresh_temp_deck``,
       ``sessions::the_fet_models_alone_give_the_whole_section_result``; signoff's arcs check on the direct
       libraries in CI. The 80% admission margin is part of the judge, not built yet.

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
       cell has no such row. Method libraries and the timed chain are not built yet, and their rows in
       ``signoff/pending`` carry the rule.
     - signoff's liberty check in CI, which fails on every cell absent from a corner unless it is listed.
   * - 2
     - Methods A and C have no real value where the supply meets the PMOS threshold: ngspice gives
       pfet_01v8_hvt (W 1 um, L 0.15 um, 1.0 V) a ``vth`` of 0.98 V at -40 C and 0.85 V at 25 C, so at 1.00 V and
       -40 C the overdrive is about 20 mV.
     - Not built yet. The rows of methods A and C in ``signoff/pending`` require a smooth overdrive
       n vT ln(1 + exp((Vdd - Vt)/(n vT))) in place of Vdd - Vt.
     - Not built yet.
   * - 3
     - Low-supply tables end below the slews that the same cells give. In the sample's probes, a2bb2oi_1 drives
       its largest load at 1.2 V and -40 C with a 12.0 ns output slew, eight times the kit's last slew index.
     - Still open. The plan measures, at each supply, the slowest output slew that any arc gives at its largest
       load (first with the kit's last slew as input, then with that slew) and prints it. Carrying the slew index
       on to that slew was tried (one value at 13 ns, and the kit's ratio to 18 ns): with 12 values an axis, most
       1.2 V tables then missed the 2.5% centre checks at -40 and 45 C, which would have left every cell out of
       those libraries. The index stays the kit's and the case is listed as ``valley:grids:slew_reach``.
     - The slew reach that ``valley-temp plan`` prints for each supply;
       ``plan::tests::the_slew_reach_is_the_slowest_first_or_last``.
   * - 4
     - A dead band applied to each temperature step makes an arc's class depend on the sweep step.
     - Not built yet. The study's class row in ``signoff/pending`` carries the rule that the dead band applies to
       the total change since the last extreme.
     - Not built yet.
