# valley-temp user guide

valley-temp is a characteriser for sky130_fd_sc_hd cells. It extracts each cell of a profile from the kit's layout with Magic, simulates every timing arc in ngspice over the profile's temperatures and supplies, and writes one Liberty library a corner. The libraries are read by OpenSTA and Yosys and judged by `signoff`. Every table value comes from the project's own ngspice runs. The kit's shipped Liberty file is read for its header, each cell's structure and its index grids, and its table values are read only to compute the kit median.

## Running a profile

Build the program and run the sample profile from the project's root:

    cargo build --release --locked && ./target/release/valley-temp run profiles/sample.toml

`run` chains the stages below and prints the transients done and to go. Each profile builds into its own folder, `build/PROFILE/`, and each stage reads the files of the stage before it from there, so the two sample profiles of CI never read each other's plan, tables or libraries. The extracted netlists (`build/extracted/`) and the result cache (`build/cache/`) are shared, since a cache key holds the whole deck. Every file is written under a temporary name and renamed, so a stopped stage leaves no half-written result. You can also run one stage at a time, for example `valley-temp tables profiles/sample.toml` after a change to the refinement. In the table below, a file without a folder lies under `build/PROFILE/`.

| Stage | Reads | Writes |
|---|---|---|
| extract | the kit's `.mag` layouts, its FET models | `build/extracted/CELL.spice`, `access.csv` |
| plan | the profile, the shipped tt_025C_1v80 Liberty file, the netlists | `plan.json` |
| simulate | the plan, the grids, `templates/spice/` | `runs/SESSION/`, `build/cache/HASH.csv` |
| tables | the cached results | `tables/CORNER/CELL.csv`, `grids.json`, `status.json` |
| card | the plan, the netlists, the kit's model card, `templates/spice/device_iv*.sp` | `card/card.json`, `card/card-check.md` |
| fit | the tables at the fit temperatures, `card/card.json`, the kit's model card | `fit/method_a.json`, `method_b.json`, `method_c.json` |
| study | the tables, the plan | `study/study.md`, `grid.csv`, `points.csv`, `fine.csv`, `arcs.csv`, `crossover.csv`, `requests.csv`, `plots/CELL__ARC.svg` |
| liberty | the tables, `signoff/pending` | `lib/direct/CORNER/valley_direct__CORNER.lib` |
| paths | the profile's design, the direct libraries, `templates/yosys/map.ys` | `paths/CORNER/DESIGN.v`, `map.ys`, `yosys.log` |

`simulate` and `tables` alternate while the tables stage asks for refinement. The plan records the SHA-256 of every netlist it probed, and every later stage refuses a plan whose netlists have changed since. The tables stage records the SHA-256 of the profile's `plan.json` and of every netlist in `status.json`, and the liberty stage refuses tables built from another plan or netlist. After a new extraction or plan you must run `simulate` and `tables` again. `-j N` sets the number of ngspice sessions that run side by side; each ngspice runs one thread.

## Profiles

A profile under `profiles/` names the kit, the cell library, the process, the cells, the supplies and the temperatures. The corners are every supply at every temperature, those of the fit and those kept out of it (`held_out`), named as the kit names its own (`tt_n40C_1v20`). The centres of every grid cell are checked at the coldest temperature of each supply and at every temperature kept out of the fit.

| Profile | Cells | Supplies (V) | Temperatures (C) | Kit corners |
|---|---|---|---|---|
| `sample.toml` | a2bb2oi_1, ebufn_2, clkinv_8, nand2_1, buf_1, and2_1 | 1.80, 1.20 | fit -40, 25, 125; outside the fit 45 | tt_025C_1v80 |
| `sample-wide.toml` | mux4_1, fa_2, with clkinv_8, buf_1 and and2_1 for mapping | 1.80, 1.20 | the corners tt_025C_1v80 and tt_n40C_1v20 only | tt_025C_1v80 |
| `low_supply.toml` | a2bb2oi_1, clkinv_8 | 1.80, 1.00 | fit -40, 25, 125 | none |

A profile that lists `corners` (the wide sample's tt_025C_1v80 and tt_n40C_1v20) runs those corners only, takes no `[temperatures]` and no `[study]`, and builds direct libraries only: `run` skips the fit, the judge and the study, and those stages refuse it when you start them alone. Each corner must be of the profile's process and at one of its supplies, and every supply needs a corner. The side states are probed at the coldest and the hottest corner of the highest and the lowest supply, and the centres are checked at the coldest corner of each supply, so in the wide sample both corners are probed and checked.

`fine_step` under `[temperatures]` sets the study's fine sweep (15 C in the sample). Under `[study]`, `requests` lists temperatures and supplies at which the study report interpolates every table (see Temperature study); a request may lie outside -40 to 125 C or outside the profile's supplies, and its figures are then marked extrapolated.

A profile may also name, under `[designs]`, the behavioural design `map` that the paths stage maps onto every library. The sample names `designs/sample_map.v`. A plan made from a profile without the key reads as naming no design, and the paths stage then fails.

Under `[designs]` a profile can also name a `register` design, which holds a flip-flop (the wide sample names `designs/sample_register.v`). The key is optional, and a profile without it maps no register design.

A profile whose kit is not installed under `$PDK_ROOT` fails at its first stage with the kit's name.

## Extraction

`templates/magic/extract_rc.tcl` extracts each cell with `extract do resistance`, `extresist` and `ext2spice extresist on`, so the netlist holds the layout's resistors and capacitors. The stage checks that the subcircuit keeps the port order of the kit's netlist and fails on a netlist without a resistor. Every resistor and capacitor is kept at the value Magic gives; the smallest in the sample is clkinv_8's 0.0213 ohm on VPWR, which ngspice takes as it is. Magic writes the coupling capacitors between ports in an order that changes from run to run, and names the two nodes of one capacitor in either order, so the stage puts each capacitor's nodes in order, sorts each run of capacitor lines by nodes and value and gives the names back in order. The node order was found when the CI run of commit 9f38ecd and a run in the working copy extracted and2_1 with the nodes of 12 of its 15 capacitors between ports named the other way round. One layout then always gives the same netlist text, and so the same cache keys and run name.

Every FET instance is written with `nrd=0 nrs=0`. The card's FET subcircuits default to `nrs = nrd = 0.14/w` squares at the sheet resistance of their model bins, which stands in for the diffusion and contact access of a netlist without parasitics. Magic's network already holds that access, so the card's default would count it twice. The netlist's first lines say how many FETs were written so.

The stage also compares the two for the first pfet on the primary power and the first nfet on the primary ground of every cell, and writes the figures to `build/extracted/access.csv`. The card's value is its `rsh` times its default `nrs` at the instance's width; the layout's is the resistance of the extracted network from the device's terminal to the rail, with every series and parallel path reduced. The test `sessions::the_card_access_of_nand2_1_lies_within_a_factor_of_two_of_the_layout` holds nand2_1's pair within a factor of two. In the sample they are:

| Cell | pfet card, layout (ohm) | nfet card, layout (ohm) |
|---|---|---|
| nand2_1 | 259.0, 256.8 | 125.0, 158.0 |
| buf_1 | 344.9, 353.9 | 165.5, 238.9 |
| clkinv_8 | 259.0, 353.5 | 218.5, 246.0 |
| a2bb2oi_1 | 259.0, 636.6 | 125.0, 135.7 |

a2bb2oi_1's B1 and B2 pfets share one VPWR contact, so its layout value holds a 610 ohm path that two devices use.

## Arcs and side states

The planner takes each output's Liberty function and finds, for every input, the side states under which the output follows it and the sense under each. Each sensitizing group becomes an arc whose `when` is the minimal sum of products of its side states, with the same condition as `sdf_cond` in SDF form. A cell with one input carries `when : "1"`.

Where a group leaves side states free, each state is simulated at every grid point of the cell's index at the coldest and the hottest temperature of the highest and the lowest supply, and at the four corner points of the grid at every other corner. If every state lies within 1% of the slowest at every one of these probes, for both edges, the arc keeps one table, built for each edge from the state that is slowest at the most probes. Otherwise it is split into one arc for each full side state. The decision holds at the supplies between. A probe that fails after its window doublings stops the plan with the point named.

In the sample, a2bb2oi_1's A1_N and A2_N arcs are split (their states differ by up to 43%) and its B1 and B2 arcs keep one table each (within 0.67% and 0.85% over 228 probes).

The wide sample probes its two corners at every grid point, 106 probes a state. mux4_1 has 64 free side states over 8 candidate arcs. A0 to A3 keep one table each (their 8 states lie within 0.09% to 0.16% of the slowest), and so does S1's positive arc (within 0.30%). S0's positive and negative arcs (7.0% and 8.4%) and S1's negative arc (1.8%) split into 8 arcs each, so 3 of its 8 arcs split and mux4_1 carries 29 arcs. Each of fa_2's nine arcs has two side states, the parity of the other two inputs for SUM and the two ways they differ for COUT, and all nine split, from 1.2% apart (A to COUT) to 40.6% (CIN to SUM, positive), so fa_2 carries 18 arcs. sdfrtp_4's clock arc leaves SCD free, and its two states lie within 0.04% of each other over 106 probes, so it keeps one table. The figures of mux4_1 and fa_2 are those of the plan of run sample-wide-49155516b152, and sdfrtp_4's of the clean CI run of commit ad6b2e0.

The liberty stage checks the sense of every combinational arc it writes against the output's function: under every side state that the arc's `when` admits, the related pin's rise must move the output up for `positive_unate` and down for `negative_unate`, and the `when` must admit one state at least. The test `plan::tests::fa_2s_sum_with_one_sense_swapped_fails_the_sense_check` swaps the sense of each of fa_2's arcs in turn, and `liberty::write::tests::a_written_arc_whose_sense_does_not_match_the_function_fails` shows that the writer stops on it.

A three-state output (a pin with `three_state`, such as ebufn_2's Z with `three_state : "(TE_B)"`) gets three kinds of arc. Its data inputs drive it only under the side states where `three_state` is false, so ebufn_2's A to Z arc carries `when : "!TE_B"`. Each input of `three_state` gets a `three_state_enable` and a `three_state_disable` arc, whose side state sets the output edge instead of being free. The sense is that of the edge that enables or disables the output.

| Arc of ebufn_2 | timing_type | timing_sense | Rise table | Fall table |
|---|---|---|---|---|
| A to Z | `combinational` | positive_unate | A rises, TE_B low | A falls, TE_B low |
| TE_B to Z | `three_state_enable` | negative_unate | Z to 1, A high | Z to 0, A low |
| TE_B to Z | `three_state_disable` | positive_unate | 0 to Z, A low | 1 to Z, A high |

A disable arc has `cell_rise` and `cell_fall` tables only, because its output is no longer driven and has no slew.

A flip-flop output (sdfrtp_4's Q, whose function names the `ff` group's `IQ`) gets one arc, from the clock of `clocked_on` to the output, `rising_edge` and `non_unate`. The data input is the one whose `nextstate_type` is `data` (D). The side states are every level of the other inputs under which the clear is off and `next_state` equals the data, so sdfrtp_4's arc carries `when : "RESET_B&!SCE"`, and SCD is left free and probed like any free side state. The `ff` group, each pin's `clock` and `nextstate_type`, and Q's function are written back as read. The planner refuses a falling clock, a preset, a `clocked_on_also`, an output of the inverted stored value and a cell without exactly one data input, since the bench drives none of them. The clear arc, setup, hold, recovery, removal and pulse widths are not characterised in this release, and each that signoff's liberty check notes stands in `signoff/pending` as a `valley:release:` row.

## Measurements

Each point is two transients, one for each edge of the related input, and each starts from the operating point of its side state: in the first the input rises from 0, in the second it falls from the supply. No edge follows another, so a node between stacked devices holds its DC value when the edge comes. The input is a straight ramp whose time between the slew thresholds of the shipped header is the index slew. Delay runs from the input's threshold to the output's threshold (50% of the swing in sky130_fd_sc_hd), and slew is the time between the slew thresholds (20% and 80%) divided by `slew_derate_from_library`. A delay may be negative and is kept as measured.

The window after the input edge is twice the settling time (delay plus three slews) that the probes predict for that point, and 160 ns where its supply and temperature have no four settled corner probes. At the end of each transient the output must lie within 1% of the swing from its rail. A measurement that fails is run again with the window doubled, at most five times. Three were too few at 1.00 V and -40 C, where a2bb2oi_1's output rise into 69.6 fF is still at 80% of the swing 160 ns after the edge. After that the point has no value, and a table that holds such a point leaves its cell out of that corner.

An edge that follows the opposite one by a window is not the same edge. At a2bb2oi_1's B1 to Y output rise (A1_N=1, A2_N=0, B2=1) at 1.20 V and 125 C, 53.13 ps slew and 1.138 fF, the node between the B1 and B2 pull-up devices has not settled 1 ns after B1 rose, and the rise comes 6% early: 258.4 ps against 275.2 ps from the operating point. The test `sessions::the_table_edge_of_a2bb2oi_1_starts_from_its_operating_point` holds the tables' value at that point within 0.5% of a deck written in the test whose edge starts from the operating point, and checks that the followed edge differs by more than 1% there.

A cell with two outputs (fa_2's SUM and COUT) has the point's load on the measured output and 1 fF on the other, and every point sets both again, because an `alter` holds for the rest of the session. Without the reset, a SUM point that followed a COUT point at its largest load ran with 293 fF on COUT and came out 4.35% early (A to SUM with B=0 and CIN=1 at 1.80 V and 25 C, the smallest slew and load). The test `sessions::a_sum_point_of_fa_2_after_a_cout_point_gives_the_sum_point_alone` holds the two within a millionth and checks that the stale load moves SUM by more than 1%.

Two delays of the wide sample are checked against a deck written whole in a test, with its own sources, model library call, `.tran` and `.meas` lines, tolerances a tenth of the decks' and a largest step of 1 ps, and one copy of the cell for each input edge so that each edge starts from its operating point as in the bench. Both must agree within 1% or 1 ps, and the bench's rise must not match the deck's fall, so a swapped edge or a factor of 2 fails.

| Test | Arc and side state at 1.80 V, 25 C, 122.47 ps | Load (fF) | Bench rise / fall (ps) | Deck rise / fall (ps) |
|---|---|---|---|---|
| `sessions::the_sum_delay_of_fa_2_matches_a_fresh_deck` | fa_2 A to SUM positive, B=0 CIN=0 | 12.008 | 227.940 / 486.535 | 227.705 / 486.636 |
| `sessions::the_s0_delay_of_mux4_1_matches_a_fresh_deck` | mux4_1 S0 to X negative, A0=0 A1=0 A2=1 A3=0 S1=1 | 8.976 | 434.841 / 594.879 | 434.528 / 595.035 |

A deck whose input rises and then falls 4 ns later gives a second edge 1.7% (fa_2) to 2.5% (mux4_1) early, because stack nodes that nothing drives keep the charge of the first edge for microseconds.

### Clock to Q

A clock-to-Q point (`templates/spice/clk_to_q.sp`) is two transients that share every time except the data's. Each starts from the operating point with the clear asserted and D low. The clear is released first, D rises a lead ahead of the first rising clock edge (Q rises), the clock falls a window after that edge, and D falls the same lead ahead of the second rising clock edge (Q falls). The second transient places D twice as far ahead. The clock is the straight ramp of the index slew, and D and the clear switch at 10 ps, the fastest slew of the kit's index. Delay runs from the clock's 50% to Q's 50%.

The lead is the point's window, which is twice the settling time that the corner probes of the same supply and temperature measured, so D is placed from the cell's own delays and never from the kit's setup tables. An edge is accepted only where Q sat within 1% of its rail before and after it in both transients and the early delay lies within 0.1% of the near one. A point that is refused runs again with its window, and so its lead, doubled, like any failed measurement. The test `bench::tests::an_early_data_edge_just_under_the_share_is_accepted_in_either_order` holds the limit from both sides, and `sessions::a_clock_point_of_sdfrtp_4_with_d_inside_the_setup_window_is_refused` places D 150 ps ahead at 1.80 V, 25 C, 122.47 ps and 17.049 fF, where the Q fall moves by 1.368% (496.862 ps against 490.155 ps twice as early) and the point is refused, while the 2 ns lead of a 2 ns window is accepted (490.083 against 490.024 ps). At that point the Q fall needs between 200 ps (0.20%, refused) and 300 ps of lead, and the rise between 120 and 150 ps.

The largest time step is the clock edge's ramp and window over the decks' step count, the same as a combinational point with that window, so the long lead adds quiet steps and not coarser ones.

`sessions::the_clock_to_q_delays_of_sdfrtp_4_match_a_fresh_deck` checks the same point against a deck written in the test with `.temp`, its own sources, and D about 1.5 ns ahead of each clock edge in those sources: the bench gives 421.183 ps (Q rise) and 490.083 ps (Q fall) against 420.988 and 489.956 ps. The tolerance is 1% or 1 ps, and the bench's rise against the deck's fall, or a factor of 2, must fail it.

## Three-state outputs

Enable and disable points are one transient each, with the related input making the edge of the arc's sense. The session of a cell with a three-state output carries, on that output, a hold source and a pull, each behind a switch that is open unless a point closes it, so the other points of the session see only the load.

| Point | Deck template | Before the edge | Measured |
|---|---|---|---|
| enable | `templates/spice/enable_point.sp` | the output is held at the other rail by the hold switch, which opens at the edge | delay and slew as for a combinational arc |
| disable | `templates/spice/disable.sp` | the output is held by the hold source at 10% of the swing inside the rail that it leaves, for the whole transient, so its driver carries a current | from the input's threshold until the channel current of the driver's devices on that rail first falls to a tenth of its value before the edge |

An enable point whose output sits more than 1% of the swing from its rail when the edge comes, or has not reached its own rail by the end, has no value.

The enable table starts from the operating point with the output held, which is the longest hold a bus can give. The node between the enabling device and the data device discharges through the data device while the output is held, so an output held only briefly enables faster, with a longer slew. The tables stage therefore simulates every grid point of an enable table a second time, with the output floating at the operating point and pulled to the other rail 5 ns before the edge (one cycle of a 200 MHz clock, `characterise::bench::RECENT_HOLD`). Where any point of the table moves by more than the accuracy bound (the larger of 5% and 2 ps) between the two, the table cannot hold that bound for every history, and the cell is left out of that corner with the widest move. `status.json` keeps the widest move of every enable table (`histories`), and the stage prints them. In run sample-89e075e8a79d ebufn_2's enable rise moves by up to 1.92 times the bound (tt_125C_1v80, 181.4 ps against 165.5 ps at the last slew and the first load), and its rise_transition by 1.11 times at tt_n40C_1v80, so ebufn_2 is left out of every sample corner. Before this check, signoff's arcs check on commit 38b643a found ebufn_2's enable rise at tt_125C_1v20 5.8% faster than the table (234 ps against 247.5 ps at 23.05 ps and 5.907 fF), which a hold of about 5 ns reproduces in a scratch deck whose files are not kept.

A short hold is not the fastest history. When the cell itself drove the other rail and was disabled a cycle before the edge, the node between the enabling and the data pull-up devices still holds the charge of that drive, so the output enables faster still. The tables stage therefore simulates every grid point of an enable table a third time with that history (`Kind::Driven`). The cell drives the other rail from the operating point with its side inputs at their other levels, the related input disables it at 50 ps, the side inputs change once the disable has ended, the hold keeps the output at the other rail from the disable on, and the enabling edge comes 5 ns after the side inputs have changed. The same bound applies, and `status.json` keeps these moves beside the others with `after` set to `Drive`. signoff's arcs check on commit 285af81, when ebufn_2 was written at tt_n40C_1v20 on the strength of the 5 ns hold alone (0.89 of the bound at most there), found its enable rise 6.4% faster than the table (649.5 ps against 691.1 ps at 87.8 ps and 4.958 fF). At that point the 5 ns hold gives 668.9 ps and the driven history 650.2 ps in a scratch deck whose files are not kept. In run sample-18de9a34b056 the driven history moves that corner's cell_rise by 40.8 ps (527.5 ps to 486.8 ps at 10 ps and 3.25 fF, 1.68 of the bound), so ebufn_2 is left out there as well and is written at no corner of the sample. A data input that changes just before the enabling edge, instead of after the disable, gave 589.5 ps in the same scratch deck, 15% faster than the table. The tables stage does not simulate that history, and `signoff/pending` lists it. The test `sessions::the_driven_enable_of_ebufn_2_matches_a_deck_written_here` compares one driven point of the bench with a deck written in the test.

The driver has let go when its devices on the rail stop conducting. These devices are found in the netlist. Starting at the output, every net that devices of the driving kind (pfets for an output driven high, nfets for one driven low) reach without passing the rail belongs to the stack, and the stack's devices with a terminal on the rail are the rail devices. In ebufn_2 they are the two pfets that TE_B gates (X5 and X7 of the extracted netlist) and the two nfets that TE_B's inverter gates (X3 and X6). ngspice gives each device's channel current (for example `@m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[id]`), which holds none of the capacitive currents at its terminals. A disable point has no value unless the rail devices carried at least 1 nA before the edge and less than a tenth of that at the end. Because the output is held by a source, the disable delay does not depend on the load. The test `sessions::the_disable_delay_of_ebufn_2_does_not_move_with_a_ten_times_larger_load` holds it within 2% at ten times the smallest load.

The first definition timed the current into the hold source until it fell to a tenth. That current also carries the charge that TE_B's edge couples into the pull-up stack's inner node through the pfets' gate overlap, and the inner node's own discharge into the output. At 1.20 V the hvt pull-up is nearly off as soon as TE_B starts to rise, so the held current falls in two phases and its tenth lands on either phase between neighbouring slews. The 1 to Z tables then missed centre checks after three refinement rounds at tt_045C_1v80 (1.7 ps), tt_n40C_1v20 (up to 38.6 ps) and tt_045C_1v20 (up to 25.5 ps) in run sample-747834879e58. `valley-temp disable-study` measures every candidate definition on the disable arc, both edges, at the highest and lowest supply and the coldest and hottest temperature, over the whole index and the centre of every grid cell, and writes `reports/disable-definition.md`. The candidates are the held current at a tenth (first and last crossing), at a half and at a twentieth, the rail devices' current at a tenth and at a half, and the output moving by 10% of the swing against a pull of 10, 50 or 210 kohm to the other rail, connected either from the operating point on or when the input crosses its threshold. The tables use the candidate that does not move with the load and misses the fewest centre checks of the unrefined index, the rail devices' current at a tenth (see the report for its run and figures).

signoff does not simulate disable arcs, so the liberty stage compares every written disable table at one point with a second deck, `templates/spice/disable_second.sp`. It measures the same rail current, but the hold source lets go of the output at the edge and leaves it on a 1 nF capacitor at the held level, so no source holds the output while the driver lets go. It runs at every corner that holds the cell, at the smallest load and the middle slew of the kit's index, for both edges. It fails unless each edge lies within the 5% or 2 ps bound of its table, and unless the two edges there lie further apart than twice that tolerance, so that a swapped pair would fail. The test `sessions::the_second_disable_deck_of_ebufn_2_agrees_with_the_first_and_a_swap_fails` runs the comparison at 1.80 V and 25 C, checks the rail devices by name, and checks that each edge fails against the other's second deck. The rail current was also read at the devices' rail terminals, through the layout's access resistors, in a scratch sweep whose decks are not kept. That current carries the devices' own gate-overlap current and lay up to 60 ps (9%) from the channel current on the 1 to Z edge at 1.20 V, -40 C and a 1.3 ns input, so it is not used as the second deck. A pull connected at the edge measures the pull as much as the cell (in run disable-4369b4b3a6c7 every pull row moves by 100% or more from the smallest to the largest load at one slew), so the pull stays a candidate of the study only.

## Pin capacitance

Every input pin carries a rise and a fall capacitance, and every three-state output carries a capacitance with its driver off. The tables stage measures them at every corner after its last refinement round, stores them in `status.json` (`capacitances`, with the state that gave each figure), and the liberty stage writes them in the library's `capacitive_load_unit`.

| Pin | Deck template | Held | Ramped | Written |
|---|---|---|---|---|
| input | `templates/spice/pin_cap.sp` | every state of the other inputs | the input, by its own source | `capacitance` (mean of rise and fall), `rise_capacitance`, `fall_capacitance` |
| three-state output | `templates/spice/tristate_cap.sp` | every state of the inputs under which `three_state` is true (for ebufn_2, TE_B high and A either way) | the output, by a source in place of its load | `capacitance` (mean of rise and fall) |

Each edge is a transient of its own from the operating point of its state, with the ramp at the cell's first index slew and every other output at the first index load. The capacitance is the charge drawn from the ramped pin's source, integrated over the whole transient, divided by the supply. It therefore holds the charge that the output's own switching pulls through the gate as well as the gate charge. A fast driver sees much of the Miller charge of the output's whole swing only after its own 50% point, so STA times the stage that drives such a pin slow (optimistic for hold), and on a short path at 1.80 V, buf_1 driving clkinv_8's A with the input falling, the written libraries already fail the 10% path bound. For each edge the largest charge over the states is kept. The point blocks of both templates are `templates/spice/cap_point.sp`, and the sessions of one cell and template are cut as the arc sessions are (see Sessions).

A flip-flop's operating point with its clear off can be the latches' balance point: in a scratch run of the flop_study corners before the rule below, sdfrtp_4's Q sat at 0.41 to 0.61 V at 1.20 V and 25 C in five states with CLK low, still there after a 64 ns window. So each transient of a cell with a clear starts with the clear asserted, releases it at the side inputs' ramp, and ramps the pin a window later, and the charge is integrated from the pin's edge on. A stored output must end within 1% of either rail, and of ground where the clear is asserted, since the inputs alone do not set it. The tests `capacitance::a_flip_flop_releases_its_clear_a_window_before_the_edge_and_counts_the_charge_from_it` and `capacitance::a_stored_output_settles_at_either_rail_unless_the_clear_sets_it` hold both rules.

The window after the edge is 2 ns. At its end every output that is driven must lie within 1% of the swing from the rail that its function gives. An output whose `three_state` is true at the end is not driven and only holds its charge, so it has no rail to reach and is not checked. A point that has not settled runs again with its window doubled, at most five times, and then the tables stage fails with the cell, pin, state and corner named. No capacitance is written from such a point.

The test `capacitance::a_fixed_capacitor_on_nand2_1_a_adds_its_own_value` measures nand2_1 at 1.80 V and 25 C as it is and with a fixed 5 fF capacitor from A to ground in the deck, and holds the difference within 1% of 5 fF on each edge. `capacitance::ebufn_2_z_with_te_b_high_takes_a_fixed_capacitor_at_its_own_value` does the same on ebufn_2's Z with TE_B high, building the cell from the shipped Liberty structure. In a run of both tests on commit 595d19f, the capacitor added 5.008 fF to the rise and 4.996 fF to the fall of nand2_1's A, and 5.010 fF and 4.997 fF to ebufn_2's Z.

At tt_025C_1v80, run `sample-89e075e8a79d` gives:

| Cell | Pin | Rise (fF) | State of the rise | Fall (fF) | State of the fall |
|---|---|---|---|---|---|
| a2bb2oi_1 | A1_N | 2.590 | A2_N=0 B1=1 B2=0 | 2.599 | A2_N=0 B1=1 B2=1 |
| a2bb2oi_1 | A2_N | 2.576 | A1_N=0 B1=1 B2=0 | 2.576 | A1_N=0 B1=1 B2=1 |
| a2bb2oi_1 | B1 | 2.586 | A1_N=0 A2_N=1 B2=1 | 2.576 | A1_N=1 A2_N=0 B2=1 |
| a2bb2oi_1 | B2 | 2.901 | A1_N=1 A2_N=1 B1=1 | 2.914 | A1_N=0 A2_N=1 B1=1 |
| ebufn_2 | A | 2.154 | TE_B=0 | 2.153 | TE_B=0 |
| ebufn_2 | TE_B | 4.397 | A=1 | 4.443 | A=1 |
| ebufn_2 | Z (driver off) | 5.714 | A=1 TE_B=1 | 5.225 | A=1 TE_B=1 |
| clkinv_8 | A | 24.246 | | 24.222 | |
| nand2_1 | A | 2.716 | B=1 | 2.715 | B=1 |
| nand2_1 | B | 2.669 | A=1 | 2.646 | A=1 |
| buf_1 | A | 2.143 | | 2.142 | |
| and2_1 | A | 1.780 | B=1 | 1.778 | B=1 |
| and2_1 | B | 1.663 | A=1 | 1.650 | A=1 |

With A high, ebufn_2's Z also reaches the node between its two pull-up devices, because the device gated by A is on. Its capacitance is about twice the kit's 2.754 fF, and how much of that the inner node carries was not measured apart. No written library holds ebufn_2 yet (see Three-state outputs), so no check has judged that figure.

In run sample-f7eb8b010e51, before ebufn_2 and and2_1 joined the sample, the capacitances were 304 points (608 transients) in four sessions, 21.0 s inside ngspice transients on two workers. a2bb2oi_1's session holds 256 of the points and took 18.9 s alone.

## Simulator settings

Every deck carries `.option noinit klu method=gear reltol=5e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.5`, and the largest time step of a transient is its length over 100 (`spice::SETTINGS`). The start-up file holds `set num_threads=1` (one thread a run) and the two lines of the kit's own ngspice `spinit`, `set ngbehavior=hsa` and `set ng_nomodcheck`. The result lines carry six significant digits, a resolution of 1e-5 of each figure.

The settings come from the convergence study, `valley-temp convergence --report PROFILE`, which writes `reports/convergence.md`. It runs every arc's slowest states at the smallest slew and load at 1.80 V and 25 C, at the largest slew and load at the lowest supply and the coldest temperature, and a2bb2oi_1's arcs at the middle of the index at the lowest supply and the hottest temperature, first with a candidate setting and then with each of reltol, abstol, vntol, chgtol, trtol and the largest step halved alone. A candidate holds when no delay or slew moves by more than the larger of 0.5% and 0.2 ps, a tenth of the accuracy bound. With ngspice's default tolerances (trap, trtol 7) and the largest step at a 20th of the transient, halving the step moves a slew by 52 times that limit. The report gives every candidate's worst move and its cost a transient. In run convergence-cedc31c2a238 (six workers) the decks' setting, candidate 5, holds at 0.68 of the limit (trtol or reltol halved, an a2bb2oi_1 fall slew at 1.20 V and 125 C) for 36.1 ms a transient. Candidate 3 (reltol 1e-3) costs about the same and holds at 0.96, candidate 4 (trapezoidal) holds at 0.82 for 33.1 ms, and candidate 6 costs 46% more.

The run stage runs `valley-temp convergence` after the plan: it studies the decks' own settings at the same points, for the mid-index points on the cell with the most arcs where a2bb2oi_1 is not in the profile, at the lowest supply's coldest and hottest corners. A cell whose figures move past the limit must stand in `signoff/pending` as `valley:convergence:CELL` with its worst move as a share of the limit, and the run goes on; an unlisted cell, a row without the measured figure, or a row of a cell of the profile that holds fails the stage. In the wide sample mux4_1 does not hold: halving reltol or trtol moves an S0 to X fall slew at tt_n40C_1v20 (mid index) from 406.41 ps to 402.71 ps, 1.82 of the limit, and halving chgtol or the largest step moves other S0 and S1 states by 1.64 and 1.49. fa_2 holds at 0.98 of the limit (reltol halved), and the helper cells at 0.37 to 0.59; the stage prints each cell's worst move. The test `sessions::halving_each_tolerance_at_one_point_moves_no_figure_past_a_tenth_of_the_bound` does the same at one nand2_1 point.

## Sessions

A session is one `ngspice -b` process in its own folder under the profile's `runs/`. It loads the device models once and then, in its control script, sets the temperature with `option temp`, the supply with `alter`, the input ramps with `alter @v...[pwl]` and the load with `alter`, and runs two transients a point, one an edge. It prints one `RESULT job=N name=value` line a point; a line that does not parse fails the session. A session holds one cell and at most 2,000 points. Each cell's batch of a stage is cut into sessions of about half a worker's share of the stage, weighed by the time a point of that cell has taken in the run's finished sessions (the mean of the known cells before any has finished), and the costliest sessions start first. Cut and ordered by their count of points alone, sdfrtp_4's 212 state probes, which take as long as some 1,500 of mux4_1's, would start last in one session while the other worker waited. Only the order and the cut rest on these times, never a result.

The decks carry separate sources on VPWR, VPB, VGND and VNB. Where every device of the netlist is defined in the kit's FET model file, the session loads only the FET parameter and model files of the corner's section, because the rest of the section takes most of the time to load the models. A device that the section's corner file (`corners/tt.spice` for tt) includes from a file of its own, such as sky130_fd_pr__special_nfet_01v8 in the flip-flops and latches, adds that file and its mismatch file to the FET files, and any other device loads the whole section. The tests `the_fet_models_alone_give_the_whole_section_result` (nand2_1) and `the_fet_subset_of_sdfrtp_4_loads_its_special_nfet_and_gives_the_whole_section_result` compare the subset with the whole section.

Every result is cached under the SHA-256 of its deck text (the session's circuit and the point's control lines), the netlist text, the text of every model file that the deck loads, the start-up lines and the ngspice version, so a kit updated in place gives new keys. The model files are followed through nested `.include` lines and `.lib` calls, each path taken from the including file's folder, and a file that cannot be read fails the stage. A rerun reads the cache and starts no ngspice for a cached point.

## Cost of a transient

`valley-temp cost PROFILE` measures the worker time of one transient of each cell of a profile at each of its supplies, at the decks' settings. At 25 C it takes each arc's simulated side states at the first, fourth and last slew and load of the kit's index, with windows from their own corner probes, in a cache of its own (the profile's `cost/cache`, emptied first) so that every point runs. The time of a session runs from the end of model loading to its last result line. It writes `cost/cost.csv` and `cost/cost.md`. The figures move by a fifth or more with what else runs on the machine: fa_2 at 1.20 V gave 165.8 ms in run cost-8cfd500e797e and 314.1 ms in run cost-7cd9abd360eb.

| Cell | Profile | 1.80 V (ms) | 1.20 V (ms) | Run |
|---|---|---:|---:|---|
| a2bb2oi_1 | sample | 35.5 | 41.4 | cost-aef3c9799973 |
| ebufn_2 | sample | 20.9 | 20.8 | cost-aef3c9799973 |
| clkinv_8 | sample | 57.5 | 56.4 | cost-aef3c9799973 |
| nand2_1 | sample | 11.4 | 12.0 | cost-aef3c9799973 |
| buf_1 | sample | 17.1 | 16.2 | cost-aef3c9799973 |
| and2_1 | sample | 25.9 | 25.4 | cost-aef3c9799973 |
| mux4_1 | sample-wide | 102.6 | 134.9 | cost-e987cc6e545e |
| fa_2 | sample-wide | 183.0 | 161.9 | cost-e987cc6e545e |
| sdfrtp_4 | sample-wide | 937.0 | 921.3 | cost-e987cc6e545e |
| clkinv_8 | sample-wide | 59.6 | 51.3 | cost-e987cc6e545e |
| buf_1 | sample-wide | 12.4 | 11.6 | cost-e987cc6e545e |
| and2_1 | sample-wide | 19.3 | 17.0 | cost-e987cc6e545e |

Run cost-aef3c9799973 ran on two workers while a wide sample run held six other cores, and run cost-e987cc6e545e on four workers while CI held two other cores. An earlier run of the wide sample's cells on six workers beside CI, cost-7cd9abd360eb, gave mux4_1 119.4 and 133.7 ms and fa_2 216.9 and 314.1 ms. A transient of sdfrtp_4 is one of the two of a clock-to-Q point: the clear's release, two data edges and three clock edges, so it costs about five of mux4_1's.

mux4_1 and fa_2 cost 4 to 9 times a transient of the sample's cells (36 ms on average over the sample run), and the plan probes mux4_1's 64 free side states and fa_2's 18 at every grid point of each probe corner, 106 probes a state. That is 8,692 points, or 17,384 transients, at the two corners of the wide sample alone. So the wide sample holds the two corners that it must, tt_025C_1v80 for the kit comparison and tt_n40C_1v20, the coldest corner of the low supply, and no more. Both corners are the extremes of their supply, so both are probed and both have their centres checked.

## Grids

Each cell has one index, the kit's tt_025C_1v80 index of its arcs, and every supply of the profile starts from it, so that the same physical points are compared across supplies. Each supply then has one slew axis for all its cells. At the supply's coldest temperature, the plan simulates every arc, edge and side state of every cell at the last slew of the axis and the cell's fourth load (roughly a fan-out of four). While the slowest output slew of them all passes the last slew, the supply's axis gains one more value at the index's own ratio (about 2.3), at most four times. Every cell of that supply takes the added slews, even one whose own slews fit, because any output may drive any input, and `max_transition` and `max_capacitance` of the supply's libraries rest on the axis. A supply whose slews fit gains nothing, so 1.80 V does not carry the slews that 1.00 V needs. The plan stage prints each supply's axis, and `plan.json` keeps it under `axes` with the probe that set each step. At the sample's 1.20 V every cell fits within the kit's 1.5 ns, so no supply of the sample adds a slew.

`profiles/low_supply.toml` (a2bb2oi_1 and clkinv_8 at 1.80 and 1.00 V and the fit temperatures) measures the axis where a supply needs one, and is run outside CI with `valley-temp --root DIR` stage by stage up to the tables, since it names no design and no kit corner. In run low_supply-99ff0b714a6d (three workers, 249 s, 8,816 points of two transients each) a2bb2oi_1's A1_N output slew at its fourth load and -40 C is 14.38 ns at 1.00 V, so that axis adds 3.458, 7.970 and 18.371 ns, while at 1.80 V the slowest is 0.337 ns and nothing is added. clkinv_8 takes the same 1.00 V axis. After two refinement rounds every centre passes at tt_n40C_1v80 (2,136 centres, worst 0.98 of the limit) and at tt_n40C_1v00 (2,980 centres, worst 0.91), and `max_transition` is 1.5 ns at 1.80 V and 18.371 ns at 1.00 V.

At the checked corners the centre of every grid cell is simulated. Where the table's bilinear value misses the simulated one by more than the larger of 2.5% and 1 ps, the midpoint of that cell is inserted at that supply along the axis that bends more, and simulated at every temperature. A round inserts a midpoint for every grid cell that misses, worst first, so a 7-value axis that misses in all six intervals has 13 values after one round. There are at most three rounds and 16 values an axis; where a round has more misses than room, the worst ones get the values. A table that still misses leaves its cell out of that corner.

## Kit comparison

At each kit corner that the profile simulates, the tables stage takes every cell's median error of delays and slews against the kit's tables of that corner, over the entries inside the kit's index range. A table is compared with the kit's tables of the same related pin, output, timing type and form, and where the kit has several (one for each `when`) with the slowest of them. A cell above 10% is left out of that corner's library. signoff's reference check then judges what is written.

The median at the kit's own index points alone is reported beside the gate, in the stage's output and in `status.json` (`kit_points_percent` over `kit_points` entries), because the kit has no value between its points. The gate never takes it.

An own table that the kit has no table for is not compared, and the stage names it in its output and in `status.json` (`not_compared`). A kit table of a related pin and output that we characterise, which none of our tables matches, stops the stage.

## Kit gap

`valley-temp kit-gap` measures why a cell misses the kit median. It reads the plan and, at tt_025C_1v80 only, simulates every arc of every cell at the kit's own index points (the plan's slews and loads before any extension or refinement) on four netlists of each cell, and the plain and rc netlists once more under the kit's older model tree. It compares each set of tables with the kit's as the tables stage does, and writes `reports/kit-gap-PROFILE.md`, every figure to the profile's `kit-gap/gap.csv` (one line a figure, with its tree and the timing type of the tables it covers, or `all`) and the netlists to `build/kit-gap/VARIANT/`. Run it after the plan stage, for example with `valley-temp -j 2 kit-gap profiles/sample.toml`.

| Variant | Netlist | Access resistance |
|---|---|---|
| plain | the kit's own subcircuit from its SPICE library, as it is | the card's default nrd and nrs |
| c | Magic with capacitance only (`templates/magic/extract_c.tcl`, without `extract do resistance` and `extresist`) | the card's default, since no resistor is extracted |
| r | the extracted netlist with every capacitor removed | nrd=0 nrs=0, the layout's resistors |
| rc | the extracted netlist that the flow characterises | nrd=0 nrs=0, the layout's resistors |

For each cell and variant the report gives the median absolute error at the kit's points and the signed median of each table form, where a positive figure is slower than the kit. These figures are given for each timing type of the cell's arcs. A cell of more than one timing type, such as ebufn_2 with its combinational, three_state_enable and three_state_disable arcs, first gets a row over all its tables without the form columns, so no form's median mixes its data, enable and disable tables. The report also gives the steps that the layout's capacitance and then its resistance add at each entry, and the step of the resistors alone (r against plain), and it simulates every full side state of an arc that keeps one table on the rc netlist. The libraries keep the rc netlists whatever the report finds, and no netlist, model or setting is chosen per cell to reach the kit.

The kit writes its FET sizes as `w=420000u`. The model files that the decks load set `.option scale=1.0u`, so that is 0.42 um, the value that Magic writes as `w=0.42`, and ngspice's log of every session of that run says that the scale is set to 1e-06. The command fails unless every FET of a plain netlist falls in a bin of its model at that scale and its widths, added up by model and length, equal the extracted netlist's within 0.1%. A scratch run of nand2_1's 98 plain points with the sizes rewritten as `w=1 l=0.15` gave the same result lines, digit for digit; its deck is not kept in the project. The plain netlists give no ad, as, pd or ps, and the card's default for each is zero, so their FETs have no diffusion area or perimeter to take junction capacitance from.

Run kit-gap-cf68d710c964 (the sample's plan of six cells, on 7 workers, 36 s; its report gives every figure as run kit-gap-4239702229c6 did on the netlists before the capacitor nodes were put in order) gives these signed medians, with ebufn_2's row from run kit-gap-4940ea8ccfea (on 4 workers, 150 s with nothing read from the cache), which measures the disable delay by the rail devices' current and gives every other cell's figures to the digit as before, over every entry at the kit's own points, in percent of the kit's value, with the rc netlist's median absolute error beside them:

| Cell | Plain | Capacitance step | Resistance step | RC | RC median error |
|---|---|---|---|---|---|
| a2bb2oi_1 | -12.08 | +16.18 | +1.46 | +8.48 | 10.39 |
| ebufn_2 | -5.10 | +14.84 | +8.95 | +12.10 | 19.08 |
| clkinv_8 | -18.09 | +8.19 | +11.19 | +0.17 | 5.62 |
| nand2_1 | +2.03 | +7.11 | +2.33 | +15.33 | 15.33 |
| buf_1 | -6.48 | +16.78 | -0.01 | +8.18 | 8.18 |
| and2_1 | -13.13 | +16.29 | +1.02 | +2.21 | 2.51 |

The plain netlists run faster than the kit in five of the six cells, and the layout's parasitics make them slower. nand2_1 is already slow on its plain netlist where the output rises (cell_rise +9.28%, rise_transition +4.05%), and its rise stays slow on every variant (cell_rise +17.85% on c and +20.96% on rc), so it stays out of tt_025C_1v80. Its median error is 7.82% on the plain netlist and 9.31% on the c netlist at the kit's points. ebufn_2 is 7.61% off on its plain netlist and 19.08% on rc. By timing type its rc tables lie 13.29% (combinational), 17.76% (three_state_enable) and 36.13% (three_state_disable) from the kit. Its rc disable cell_fall (1 to Z) is -100.13% and its cell_rise -28.68%, because the rail devices stop conducting well before the kit's disable delay, and on the plain netlist the disable tables are 56.69% off, so the gap in the disable tables is the definition's, not the layout's. a2bb2oi_1's cell_fall is +9.97% on rc, and the full side states of its B1 and B2 arcs move the cell's rc median by at most 0.01 points (10.38% to 10.39%), so the side state that those tables take is not why it misses. Run kit-gap-cf68d710c964's report sorted the tables by form only, so its ebufn_2 form figures mixed the combinational, enable and disable tables.

Run kit-gap-da2d75fdaa61 (the wide sample's plan of five cells, the report `reports/kit-gap-sample-wide.md`) takes mux4_1 and fa_2 apart the same way. Each output keeps its own load index there, since fa_2's SUM and COUT tables lie on different loads. The helper cells give the same figures as the sample's run.

| Cell | Plain | Capacitance step | Resistance step | RC | RC median error | RC rise_transition | Resistance alone |
|---|---|---|---|---|---|---|---|
| mux4_1 | -26.37 | +27.63 | +4.64 | +8.22 | 13.80 | +26.43 | +13.74 |
| fa_2 | -23.70 | +17.15 | +0.65 | -1.77 | 7.23 | +8.83 | +6.10 |

mux4_1's plain netlist runs 26% faster than the kit, and the layout's capacitance alone makes it slower than the kit. The r netlist, the layout's resistors without its capacitors, moves mux4_1 by +13.74 points from the plain netlist and fa_2 by +6.10, and in run kit-gap-6692ba32a5d5 of the sample's plan a2bb2oi_1 by +8.42, ebufn_2 by +12.06 and nand2_1 by +2.56 (the r variant was added after the sample's runs above, whose other figures that run gives again). Its rc output rise slew runs 26.4% slow while its cell_fall is 3.3% fast, so the median error (13.80%) is larger than the signed median (+8.22%). Under the ngspice tree mux4_1's rc netlist gives 13.87% and fa_2's 6.07%. mux4_1 stays out of the wide sample's tt_025C_1v80 library on these figures.

### Both model trees

Every library is made under the combined tree, section tt of `libs.tech/combined/sky130.lib.spice`. The stage also loads the kit's older tree, section tt of `libs.tech/ngspice/sky130.lib.spice`, as a measurement only. That section includes `corners/tt.spice`, which includes the binned FET files (`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice` and the others) and `all.spice`, 169 files in all, and the whole section is loaded. Its decks differ from the combined ones in their model lines only.

| Setting | Combined tree | ngspice tree |
|---|---|---|
| scale | `.option scale=1.0u` in `continuous/models_global.spice` | `.option scale=1.0u` in `all.spice` |
| start-up lines (`spinit`) | `set ngbehavior=hsa`, `set ng_nomodcheck` | the same |
| default nrd and nrs of nfet_01v8 and pfet_01v8_hvt | `{0.14/w}`, `continuous/models_fet.spice` lines 10039 and 21817 | `0`, line 37 of `sky130_fd_pr__nfet_01v8__tt.pm3.spice` and line 39 of `sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice` |

The stage fails unless each tree's `spinit` holds only lines of the decks' own start-up file and every plain FET falls in a bin of its model under each tree at that tree's scale. The plain netlists give no nrd or nrs, so under the ngspice tree their FETs have no access resistance at all, while under the combined tree each side has 0.14/w squares. The rc netlists set nrd=0 nrs=0 under both. Loading the ngspice tree takes about 8 s a session, against 0.3 s for the combined FET files, in a scratch deck of one point that is not kept. Its sessions also print the warning `m=xx on .subckt line will override multiplier m hierarchy!`, because the high-voltage FET files (`sky130_fd_pr__nfet_20v0__subcircuit.pm3.spice` and others) give m on their `.subckt` line. No cell of the sample uses those devices.

Run kit-gap-338fdbc1d70f (the sample's plan of six cells, on 3 workers, 105 s with the combined results read from the cache; run kit-gap-da556505a978, on the plan after each supply got its own slew axis, gives every figure again and wrote the committed report) gives the same combined figures as above, and its `gap.csv` matches that of a scratch run of the stage before the ngspice tree was added, on the same plan (kit-gap-8b3034ce02c1, not kept), to every digit. ngspice's log of each of its 18 ngspice-tree sessions says that the scale is set to 1e-06. The run gives these signed medians at the kit's own points under both trees, in percent of the kit's value, with the median absolute error in the last column:

| Cell | Tree | Netlist | Signed | cell_rise | cell_fall | rise_transition | fall_transition | Median error |
|---|---|---|---|---|---|---|---|---|
| a2bb2oi_1 | combined | plain | -12.08 | -21.43 | -6.85 | -18.77 | -12.15 | 12.08 |
| a2bb2oi_1 | ngspice | plain | -20.13 | -27.38 | -12.87 | -27.36 | -21.70 | 20.13 |
| a2bb2oi_1 | combined | rc | +8.48 | +1.11 | +9.97 | +3.51 | +6.03 | 10.39 |
| a2bb2oi_1 | ngspice | rc | +2.97 | -0.33 | +8.79 | +2.07 | +0.16 | 9.23 |
| ebufn_2, combinational | combined | plain | -4.43 | -7.88 | -4.79 | +5.85 | +0.24 | 6.12 |
| ebufn_2, combinational | ngspice | plain | -12.42 | -13.82 | -12.29 | -3.18 | -15.71 | 13.24 |
| ebufn_2, combinational | combined | rc | +13.29 | +5.98 | +11.48 | +32.68 | +21.92 | 13.29 |
| ebufn_2, combinational | ngspice | rc | +11.79 | +7.99 | +10.41 | +33.98 | +17.37 | 11.79 |
| clkinv_8 | combined | plain | -18.09 | -17.01 | -18.10 | -18.61 | -17.36 | 18.09 |
| clkinv_8 | ngspice | plain | -23.60 | -23.67 | -22.20 | -27.52 | -22.79 | 23.60 |
| clkinv_8 | combined | rc | +0.17 | -1.23 | -1.79 | +2.28 | +3.66 | 5.62 |
| clkinv_8 | ngspice | rc | +0.22 | -1.92 | -1.21 | +1.17 | +3.20 | 6.63 |
| nand2_1 | combined | plain | +2.03 | +9.28 | -3.94 | +4.05 | +0.11 | 7.82 |
| nand2_1 | ngspice | plain | -10.45 | +4.37 | -16.47 | -1.70 | -13.41 | 11.02 |
| nand2_1 | combined | rc | +15.33 | +20.96 | +4.90 | +20.93 | +7.98 | 15.33 |
| nand2_1 | ngspice | rc | +11.06 | +18.21 | -3.17 | +16.66 | +1.12 | 12.14 |
| buf_1 | combined | plain | -6.48 | -9.75 | -8.05 | +7.65 | -10.37 | 12.25 |
| buf_1 | ngspice | plain | -15.49 | -18.67 | -13.86 | -3.07 | -20.74 | 15.49 |
| buf_1 | combined | rc | +8.18 | +9.49 | +6.24 | +17.18 | +2.92 | 8.18 |
| buf_1 | ngspice | rc | +6.53 | +6.25 | +5.13 | +15.28 | -1.27 | 6.84 |
| and2_1 | combined | plain | -13.13 | -15.26 | -12.48 | -0.26 | -17.75 | 13.13 |
| and2_1 | ngspice | plain | -20.28 | -20.13 | -18.10 | -12.04 | -23.90 | 20.28 |
| and2_1 | combined | rc | +2.21 | +1.66 | +0.86 | +15.67 | +1.17 | 2.51 |
| and2_1 | ngspice | rc | +0.91 | +2.21 | -1.10 | +11.21 | -3.27 | 3.99 |

The ngspice tree makes every plain netlist faster, its signed median by 5.51 (clkinv_8) to 12.48 points (nand2_1). Its card gives the plain FETs no access resistance, which is one cause, and the run does not separate it from the models' own difference. On the rc netlists both trees see the same resistors, and the falling medians move by -8.07 to +0.58 points and the rising ones by -4.46 to +1.51. nand2_1's cell_fall moves from +4.90% to -3.17% and its fall_transition from +7.98% to +1.12%, while its rise stays slow (cell_rise +18.21%, rise_transition +16.66%). ebufn_2's data path keeps its rise_transition of +33.98%. a2bb2oi_1's and clkinv_8's rising forms lie within 2.1% of the kit on the rc netlist, and clkinv_8 lies within 3.7% on every form under both trees. The rc median error under the ngspice tree is 9.23% for a2bb2oi_1 and 12.14% for nand2_1, against 10.39% and 15.33% under the combined tree. The ebufn_2 rows above are its combinational tables from run kit-gap-4940ea8ccfea; over all its tables it is 18.39% off under the ngspice tree and 19.08% under the combined one, and its enable and disable tables are given apart in `reports/kit-gap.md`. No library takes the ngspice tree's values.

## Temperature study

`valley-temp study` asks how each arc's delay and slew move with temperature at each supply. `run` starts it after the last tables round. It reads the tables and simulates two sets of points of its own, and writes its report to `build/study/study.md` with CSV files and one SVG chart an arc beside it.

The tables give every grid point at every simulated temperature (`grid.csv`). The fine sweep simulates each arc's reference point, the fourth slew and fourth load of the kit's index, at 25 C and every `fine_step` either side of it within -40 to 125 C, at both ends of that range and at every simulated temperature. The reference point lies on the base index, so it is the same physical point at every supply. Each transient's window is sized from the arc's own tables, as every other point is: twice the settling time (delay plus three output slews, the delay alone for a disable point), rounded up to three digits and never below 100 ps. The settling time is taken at the simulated temperatures either side of the fine temperature at that supply, and the longer window of the two is used, so that a window is never short where the delay bends. The three transients of the temperature coefficient (25 - h, 25 and 25 + h C) share the longest of their three windows, so that their time steps are alike and the step's own error falls out of the difference: with a window each, clkinv_8's fall coefficient at 1.50 V moved by up to 42 ppm/K with the windows alone. A measurement that still fails is run again with its window doubled, as in the tables stage. In runs sample-747834879e58 and sample-18de9a34b056 the 532 fine-sweep points got windows of 0.100 to 11.2 ns (median 1.68 ns), where the sweep used 160 ns before, and none needed a longer one.

| Figure | Definition | File |
|---|---|---|
| sign of dD/dT | `+`, `-` or `0` on each interval; a change of less than the larger of 0.1% and 0.05 ps counts as `0` | `points.csv` (grid points), `fine.csv` |
| class | `normal` (rises with temperature), `inverted` (falls), `non-monotonic` (turns with an interior extreme), `flat` (the whole curve stays within the band) | `points.csv`, `arcs.csv` |
| worst temperature | the largest value of the fine sweep, placed by a parabola through it and its two neighbours where it lies inside the sweep, else the end point | `arcs.csv` |
| temperature coefficient | (D(25 + h) - D(25 - h)) / 2h / D(25), with h the fine step, per kelvin | `arcs.csv` |
| crossover supply | where the coefficient of a delay changes sign between neighbouring supplies: first on the line between them, then after at most six bisection steps, each simulating the middle supply at 25 - h, 25 and 25 + h C; given with its band (below); `none in range` where it keeps its sign, and every crossing where it changes more than once | `crossover.csv` |

Near its zero the coefficient is a difference of hundredths of a picosecond over 30 C, while the convergence study holds a delay only to 0.2 ps, so each crossing gets a convergence check of its own. At the two grid supplies around the crossing the fine sweep is run again with reltol, abstol and trtol halved and the largest step divided by four, and every middle supply of the bisection is simulated under both settings. The bisection narrows its bracket on the coefficient under the project's settings. The coefficient's move is the tight coefficient minus that one, and the band's half-width is the larger move at the two ends of the current bracket divided by the tight coefficient's slope against supply between the two grid supplies. The slope is not taken across the bisection's own bracket: across a few millivolts the coefficient's settings error outweighs its change, so such a slope grows as the bracket shrinks and the band with it. At clkinv_8's cell_fall the project's coefficients gave 2,430 ppm/K a volt across an 18.75 mV bracket, the tight ones 561 there, and the tight ones 874 between 1.20 and 1.80 V. Bisection stops once the bracket lies inside the estimate plus and minus the half-width, and the crossing is reported as the estimate with that band. Where six steps end first, the band is the last bracket widened by the half-width on either side, and the report says that the bisection ran out. A middle supply's window is the longer of the two grid supplies' windows at each temperature. A coefficient that is missing or not finite under either setting fails its crossing.

| `crossover.csv` column | Meaning |
|---|---|
| `interpolated_v`, `refined_v` | the zero on the line between the grid supplies, and on the line across the last bracket |
| `band_low_v`, `band_high_v`, `half_width_v`, `slope_per_k_v` | the band, its half-width and the grid slope that gives it |
| `bisection`, `steps` | `inside the band` or `ran out`, and the steps taken |
| `low_v`, `high_v` | the last bracket |
| `normal_*_per_k`, `tight_*_per_k`, `move_*_per_k` | both coefficients and their difference at the last bracket's low and high ends |
| `grid_move_low_per_k`, `grid_move_high_per_k` | the move at the two grid supplies |
| `tight_line_v` | where the line through the tight coefficients at the last bracket's ends crosses zero, for comparison only |

A test in `tests/sessions.rs` reads clkinv_8's A to Y cell_fall crossing from `reports/study.md` and simulates the coefficient at the band's two ends with a quarter of reltol, abstol and trtol and a sixteenth of the largest step. The coefficient must change sign between the two ends. Where it does not, the miss must stand in `signoff/pending` as `valley:study:crossover_band` with the two coefficients the test measured, and that row must go once the band holds.

The class applies the band to the whole change since the last extreme, not to each interval. A slow rise whose every step lies within the band is still `normal`, so the class does not depend on the sweep step, and a single point that stands out by more than the band makes the curve `non-monotonic`. A sweep with a failed point has no class, worst temperature or coefficient, and the report lists it under Failed points. The crossover needs two supplies at least, and on a profile with one the stage writes everything else and then fails with an error that names the profile.

Each request of the profile's `[study]` is evaluated at every arc's reference point in `requests.csv` and in the report. Each supply's tables are interpolated entry by entry along temperature, linearly and along the end interval beyond the last temperature, and then the supplies linearly at the point. A figure between two supplies lies on a straight line across the whole supply interval, which runs above the delay because delay is convex in supply, so it is not held to the accuracy bound, and in the sample (1.20 and 1.80 V) every combinational arc's figure at 1.50 V fails the bound against a direct run at 1.50 V. Supply is interpolated only where both neighbouring tables carry the slew and load. A figure is marked extrapolated where the temperature lies outside -40 to 125 C or outside the simulated temperatures, where the supply lies outside the profile's, or where the point lies past either table's index. A fine sweep temperature outside -40 to 125 C is marked the same way.

The report's Enable history section shows how far each enable table would move for an output held only briefly (see Three-state outputs). It reads the tables stage's `status.json` and gives, at every corner, the widest move of each enable table in ps and as a share of the bound (the larger of 5% of the value after the 5 ns hold and 2 ps), with the slew and load where it lies. A table that the status gives no history reads `no history`, and a recent point without a value reads `failed`, which counts as past the bound. The shares are drawn against temperature in `history__CELL__ARC.svg` beside the report, with one panel a table, one line a supply and the bound dashed at 1.0. The section ends with every corner of the profile and whether its library holds the cell, or the tables stage's reasons where it does not, so you can tell a corner lost to the history from one lost to another check. In run sample-18de9a34b056 ebufn_2 is written at no corner. Its worst table with the 5 ns hold lies past the bound at seven corners, from 1.114 (rise_transition at tt_n40C_1v80) to 1.919 (cell_rise at tt_125C_1v80). At tt_n40C_1v20 its worst with the 5 ns hold is 0.893, and the driven history leaves it out (cell_rise, 1.676). The section gives the driven history's moves in a table of their own.

`reports/study.md` is the report of run sample-f92e9266c46c, copied from `build/sample/study/study.md`; it holds the same figures as run sample-18de9a34b056, whose plan differed only in the profile's new `corners` key. At 1.80 V every arc's cell_rise but the disable arc's falls with temperature, because the pull-up devices are hvt pfets. The sample's one crossover is clkinv_8's cell_fall at 1.5076 V (band 1.4639 to 1.5513 V, inside its band after four steps). ebufn_2's 1 to Z disable, measured by the rail devices' current, is -1.7 ps at 1.80 V and -41.7 ps at 1.20 V at 25 C at its reference point, so its coefficient has no sign of its own and the report gives it as undecided. Under the held current (run sample-747834879e58) it crossed at 1.3304 V. At the clkinv_8 band's ends the test's tighter simulation gives -2.6 and +48.7 ppm/K, so its zero lies inside the band, close to the low end. With the slope taken across the last bracket instead, run sample-747834879e58 gave 1.5068 V with a band of 1.4932 to 1.5203 V, and the tighter simulation put the zero below it (+13.4 and +29.2 ppm/K at the ends). A scratch run at an eighth of the tolerances and a 64th of the step put the zero near 1.469 V.

## Methods and the judge

`valley-temp fit` fits three delay-scaling methods on the tables of the fit temperatures (-40, 25 and 125 C in the sample) and writes only their parameters, to `build/PROFILE/fit/method_a.json`, `method_b.json` and `method_c.json`. Delays and slews are fitted alike.

| Method | Model of a value D at one table point | Fitted |
|---|---|---|
| A, alpha-power | D = K Vdd / (mu(T) Vov(T)^alpha), mu(T) = (T/T0)^-m, Vt(T) = Vt0 - k (T - T0), T0 = 298.15 K | alpha, k, m and Vt0 per cell and output network, the pull-up for rising outputs and the pull-down for falling ones, shared by the supplies and fitted on the base index of every arc the network drives; K at every point of each supply's index, from that supply's fit temperatures alone |
| B, linear | D = a + b t, t in Celsius | a and b by least squares at every point of every supply |
| C, model card | D = K Vdd / (mu(T) Vov(T)^alpha), with Vt(T) = Vth(TNOM) + (KT1 + KT1L/Leff)(T/TNOM - 1) and mu(T) = (T/TNOM)^UTE / (1 + UA(T) E + UB(T) E^2), E = (Vov + 2 Vt) / TOXE, UA(T) = UA + UA1 (T/TNOM - 1), all from the card | alpha per cell and output network, shared by the supplies; K as in A |

Vov(T) is the smooth overdrive 1.5 vT ln(1 + exp((Vdd - Vt(T)) / (1.5 vT))), in the fit and the prediction alike, which equals Vdd - Vt(T) well above threshold and stays positive below it, because pfet_01v8_hvt's threshold comes near the lowest release supply when cold. Each network has a device of its own because one cell's rising and falling outputs can move in opposite directions with temperature (clkinv_8's rise falls with temperature at 1.80 V while its fall rises). K is solved at each supply from that supply's three fit temperatures, so the law carries only the temperature dependence, while the shared shape parameters still decide how it changes with supply. Method A is fitted by Levenberg-Marquardt from eight fixed starting points, at most 200 iterations each, on residuals divided by the larger of 5% of the value and 2 ps, with K found in closed form for each parameter set. A step is refused where Vdd - Vt(T) would fall below 10 mV at any supply and temperature of the profile. A three-state disable arc is the driver letting go of the output, not a charge C Vdd delivered by a drain current, so method A lists it as not modelled and method B fits it. An arc with a delay at or below zero in its fit tables cannot be modelled by A and stands as not fitted. A network whose fit fails, a K that is not finite and a prediction that is not finite each fail the arcs concerned, which stand with the point, and never stop the stage or the cell's other arcs. A profile with one supply cannot separate alpha, m and k, so the fit stage writes method B and then fails with an error that names the profile.

Method C takes everything but alpha and K from the kit's model card. Each network's device is the most common size of its model on the cell's output (pfet_01v8_hvt for the pull-up, nfet_01v8 for the pull-down; a cell whose outputs need two sizes of one model is refused with the reason). The fit stage reads the card itself: the bin that holds the device's W and L (lmin up to lmax, wmin up to wmax, as ngspice takes it), and KT1, KT1L, KT2, UTE, UA, UA1, UB, UB1, UC, UC1, VSAT and AT each with its binning terms P + LP/Leff + WP/Weff + PP/(Leff Weff) (binunit 2, so Leff and Weff in metres, from LINT, WINT and their length and width terms), at the card's TNOM of 30 C. Vth(TNOM) is ngspice's own `vth` of the same instance in an operating point at |Vgs| = |Vds| = Vdd with no body bias, one a supply, from the card check below. KT2 and UC1 act through the source-body bias, which is zero there, and AT moves the saturation velocity, which the relation does not hold, so C reads them and does not use them. Alpha is searched from 0.5 to 4 in steps of 0.01 on the same weighted residuals as A, with K in closed form, then refined by golden section to 1e-6. The fit stage refuses C until the card check of the same run has passed. Methods A and C both need two supplies; a profile with one supply writes method B and then fails naming the profile.

### The model card check

`valley-temp card` checks C's reading of the card before C is fitted, and `run` calls it after the tables. It reads each output device's terms as the fit does, then runs one ngspice session a model (`templates/spice/device_iv.sp`, with `device_iv_op.sp` and `device_iv_sweep.sp` as the point blocks) over every size, at the card's TNOM and at every temperature of the profile: an operating point at each supply for `vth`, and Id against Vgs at |Vds| = 50 mV in 5 mV steps. It writes `build/PROFILE/card/card.json` and `card-check.md`, and `reports/card-check.md` is the sample run's copy.

- Gate: at every fit and held-out temperature and every supply, the card's threshold, Vth(TNOM) moved by (KT1 + KT1L/Leff)(T/TNOM - 1), must equal ngspice's `vth` within 1 mV. The stage fails otherwise.
- Sweeps: the threshold at a constant current of 100 nA times W/L and the largest transconductance are taken at each temperature, and their moves from 25 C are set beside the card's threshold move and its low-field mobility ratio (T/298.15 K)^UTE. A threshold shift more than 10 mV apart or a mobility ratio more than 5% apart is a finding of the study, listed in the report, and never fails the stage.

In run sample-24e8ad3bbb10 the card gives five sizes in four bins, and the gate passes with a worst gap of 0.001 mV over the four temperatures and both supplies. The binning terms matter: pfet_01v8_hvt at W 1 um and L 0.15 um lies in bin phighvt_model.32, whose base KT1 is -0.1193 V and whose KT1 with its terms is -0.6311 V, and whose UTE is 1.6948 without its terms and -0.0550 with them. The sweeps give five findings: the hvt pfet's transconductance moves far more than its low-field mobility by the card (1.18 and 0.82 of its 25 C value at -40 and 125 C against 1.01 and 0.98 for W 1 um, and alike for W 0.79 um), and the W 0.79 um pfet's constant-current threshold moves 10.4 mV less than the card's by 125 C. The nfets lie within 10 mV and 5% everywhere (their transconductance ratio 1.36 and 0.71 against the card's 1.37 and 0.69 at W 0.65 um).

Every prediction goes through one function, `methods::predict`, which takes stored parameters and a temperature in Celsius and converts to kelvin itself. The fit never calls it, so a fault planted in it cannot be refitted away.

`valley-temp judge` compares each method with ngspice where the fit never looked: every grid point of every table at every held-out corner (tt_045C_1v80 and tt_045C_1v20 in the sample) and every centre that the tables stage simulated there (`build/tables/CORNER/CELL.centres.csv`), where the method's table is interpolated as OpenSTA does. The error is the prediction minus the ngspice value, and the bound is the larger of 5% of that value and 2 ps. An arc is admitted at a corner where its worst point, over every table of the arc, lies within 0.8 of the bound. The margin keeps the small difference between the project's runs and signoff's from deciding an arc.

`signoff/pending` is the admission record. Every arc that is not admitted stands there as `valley:METHOD:CELL/ARC/CORNER` with its worst error as a share of the bound (`1.16 of the bound`), or as `no prediction` with the reason. The judge fails when an unlisted arc lies past the bound (the message names the 5% or 2 ps bound) or past 0.8 of it, when a listed arc is admitted, when a row does not state the arc's figure and when a row names no judged arc. It writes every judged point to `build/judge/errors.csv`, the verdicts to `admission.json`, and a histogram of the relative error of each method in 1% bins, with everything past 100% in the end bins, to `histogram_METHOD.csv` and `.svg`, with the 5% bound marked.

The liberty stage writes a library for each method at each held-out corner (`valley_method_b__tt_045C_1v80`). It holds the cells of that corner's direct library, each with its pins, functions and capacitances, and only the admitted arcs, predicted on the direct library's index. Where one side state of a related pin, output and timing type is not admitted, none of them is written, so that OpenSTA never takes a faster state for the worst one. A cell left out of the direct library is left out of the method library too, and stands in `signoff/pending` under the method's configuration (`sample-method-b:liberty:...`).

Run sample-18de9a34b056 gives these admissions at 45 C, out of 17 arcs each:

| Method | 1.80 V | 1.20 V |
|---|---|---|
| A | 2 (a2bb2oi_1's A1_N_Y_pos_001 at 0.79 and ebufn_2's A to Z at 0.75 of the bound) | 0 |
| B | 2 (ebufn_2's A to Z and enable arcs) | 1 (ebufn_2's disable arc at 0.35) |
| C | 0 (run sample-24e8ad3bbb10) | 0 |

Method A's figures are those of run sample-747834879e58 too, because A does not model the disable arc, the only arc whose tables changed between the two runs.

Method A's arcs that are not admitted lie 0.88 to 6.08 times the bound off at 1.80 V and 2.78 to 7.57 at 1.20 V, and 97.4% of its 8,980 judged points at 1.80 V and 72.9% of its 7,668 at 1.20 V lie within the bound. Of its 30 listed arcs, 23 have their worst point at the smallest load with one of the two largest slews, where a slow input meets a light load. The fitted devices are fitting parameters rather than device figures: several pull-ups run to the alpha limit of 4 with a negative Vt0, and the pull-downs of clkinv_8 and nand2_1 sit at Vt0 1.18 V, against ngspice thresholds of 0.77 V (nfet_01v8) and 0.84 V (pfet_01v8_hvt) at the cells' output sizes. The study report gives each cell's two sets beside those thresholds. A scratch fit from 500 starting points on a grid found the same cost for every network as the eight fixed starts, so the sets are the law's best fit and not a missed minimum. Before each network had a device of its own, with one set a cell, method A admitted no arc at either supply.

Method B misses every arc at 1.20 V but ebufn_2's disable by 4.1 to 6.4 times the bound, mostly on the rise slews (+20% to +32%), where a line through -40, 25 and 125 C does not follow the bend of the delay in temperature, and 37.7% of its judged points there lie within the bound. The disable arc, measured by the rail devices' current since run sample-18de9a34b056, is admitted at 0.35; under the held current (run sample-747834879e58) it missed by 15.7 times. At 1.80 V it comes within 0.87 to 2.05 of the bound on a2bb2oi_1, buf_1 and and2_1, and misses clkinv_8 and nand2_1 by 5.2 to 6.8 times on cell_fall, each worst at the largest slew and smallest load; 98.1% of its points there lie within the bound. ebufn_2 is in no direct library, and only a2bb2oi_1's 001 side state of A1_N is admitted, so no admitted arc is written and the sample's method libraries hold cells without arcs. The study report's table Methods by class gives the same figures by class, with the share of judged points within the bound.

Method C admits no arc in run sample-24e8ad3bbb10. Its arcs lie 1.00 (and2_1's B to X rise slew) to 6.02 times the bound off at 1.80 V and 2.89 to 8.04 at 1.20 V, and 96.5% of its 8,980 judged points at 1.80 V and 67.2% of its 7,668 at 1.20 V lie within the bound, against method A's 97.4% and 72.9% in the same run. Like A's, most of its worst points lie at the smallest load with one of the two largest input slews. Its pull-ups take alpha 1.36 to 1.58, while four of its six pull-downs take 3.6 to 4.0, the top of the search, on the card's nfet mobility falling as (T/TNOM)^-1.28: with the card's threshold and mobility fixed, alpha is the only freedom left to follow the falling delays' temperature dependence. The study report gives each network's alpha, bin, threshold slope and UTE, and the by-class table gives C beside A and B.

The three planted faults are patches under `tests/faults/`, each beginning with the words deliberate test bug, in the prediction function only: the Vt slope's sign flipped (`vt_slope_sign.patch`), temperature in kelvin where Celsius is expected (`kelvin_for_celsius.patch`) and the mobility exponent inverted (`mobility_exponent.patch`). In `signoff/sample-method-a.toml` each patch's build reruns the fit on the cached tables and its command is the judge, which then fails on the two arcs that A admits; `signoff/sample-method-b.toml` does the same with the kelvin patch on the two arcs that B admits. In scratch runs of each patch on the same tables, method A's two admitted arcs moved to 3.3 and 4.7 (kelvin), 7.8 and 7.1 (mobility) and 15.2 and 10.2 (Vt slope) times the bound. The fit's own test on synthetic alpha-power data (alpha 1.3, k 0.8 mV/K, m 1.5, Vt0 0.45 V, at 1.80 and 1.20 V), whose clean fit predicts 45 C within 0.5%, stays a unit test.

Method C admits no arc in the sample, so the judge has nothing for a fault to move. `signoff/sample-method-c.toml` plants its three faults and catches each with the unit test `methods::card_fit::tests::method_c_predicts_a_synthetic_cell_on_the_kit_card_at_45_c` instead: a synthetic falling edge with alpha 1.3 on the nfet's card terms written out in the test, at 1.80 and 1.20 V, which C, reading the kit's card, must predict at 45 C within 0.5% (the clean run gives 0.0000%). Two faults sit in C's reading of the card, where a refit cannot absorb them: KT1's sign flipped (`card_vt_slope_sign.patch`) and UTE's sign flipped (`card_mobility_exponent.patch`). The third is the kelvin patch in the prediction. In scratch runs of each patch the test's worst error at 45 C was 18.6%, 43.4% and 93.6%.

## Libraries

One library is written for each corner. The header is the shipped header as read (units, thresholds, slew derate, driver waveform, pg pin names) with the corner's voltage and temperature. Every pin carries `related_power_pin` and `related_ground_pin`, and `max_transition` is the last slew index of the pin's tables. Every input pin carries its capacitances, and so does every three-state output (see Pin capacitance). The writer fails on such a pin without one.

`max_capacitance` of an output pin is the largest load at which every output slew of the pin (every arc, edge and side state, at every input slew of the index) stays within the last slew index, by the table's own linear interpolation along load. A cell loaded within that limit never drives the next input past its index. A pin that never reaches the last slew keeps the last load index. Where the slew passes the limit already at the first load index, no limit is written and the cell is left out of that corner. The liberty stage simulates one written limit again in ngspice (the first that a slew sets at the lowest supply's coldest corner) and fails unless the output slew there lies within 2% of the last slew index.

A cell that is left out of a corner is left out whole, so that OpenSTA never takes a faster arc for the worst one, and it must stand in `signoff/pending` as `sample:liberty:CELL/CORNER/present` with its reason. `valley-temp liberty` fails when a left-out cell has no row, when a row does not state the measured figure of each reason (the kit median as `10.3%`, a centre miss as `12.3 ps`, the output slew at the first load as `1.612 ns`), when a row names a cell that is written, and when a `sample:liberty:` row names a cell or corner outside the sample plan. Rows under `valley:` may name cells of any profile.

## Mapping

The paths stage maps the profile's behavioural design onto every direct library that the liberty stage wrote. You run it alone with `valley-temp paths PROFILE`, and `run` ends with it. For each corner it fills `templates/yosys/map.ys` and runs Yosys, which reads the design, synthesises it flat with the file's name as the top module, maps it with `abc -liberty` onto that corner's library, removes what is left unused, reports the cells and their area with `stat -liberty` and writes the netlist with `write_verilog -noattr -noexpr`. Without `-noexpr` a cell that Yosys left unmapped would be written as an expression rather than as an instance. The script, the log of Yosys and ABC and the netlist are kept:

| File | Contents |
|---|---|
| `paths/CORNER/map.ys` | the filled script |
| `paths/CORNER/yosys.log` | everything Yosys and ABC printed, in order |
| `paths/CORNER/DESIGN.v` | the mapped netlist, named as the design |

Yosys runs with `TMPDIR=/tmp` and `TERM=xterm` set on its command alone, because its ABC hangs on this machine where TERM is unset or `dumb` and TMPDIR is a long path.

The stage tries every library and then fails with each library that did not map and the cause. A library does not map when

| Cause | The message gives |
|---|---|
| the plan has a corner without a library | every missing library |
| the project's Liberty reader cannot read the library | the reader's error |
| Yosys exits with an error or prints an `ERROR` line, or ABC prints an error of its own | those lines, and what the library lacks of what ABC needs |
| the netlist holds a cell that the library does not | each such cell, its instance and line |
| the netlist holds a Yosys internal cell (a name starting with `$`) | each such cell, its instance and line |
| the netlist holds no cell | the netlist |
| a line of the netlist cannot be read, or an assignment holds logic | the line and its number |

With Yosys 0.69 on this machine, ABC maps only onto a library that holds an inverter, a buffer and a two-input AND or OR gate (a NAND, NOR, AND or OR, also with one input inverted), among at least three distinct functions. Without them it refuses the library or stops. The test libraries in `tests/cases/liberty/` show each case (the tests `mapping::a_library_without_a_buffer_fails_and_says_so` and `mapping::a_library_without_a_two_input_gate_fails_and_says_so`), and scratch runs on the sample's tt_n40C_1v80 library with one cell removed, whose files are not kept in the project, gave the same:

| Library cells | What Yosys and ABC do with `sample_map.v` |
|---|---|
| inverter, buffer, NAND | map it onto 5 inverters and 9 NANDs |
| inverter, NAND | ABC refuses the library: `Library with only 2 cell classes cannot be used.` |
| inverter, buffer | ABC refuses the library in the same words |
| inverter, NAND, NOR | ABC stops on a segmentation fault (`ABC failed with status B`) |
| inverter, buffer, a2bb2oi | ABC stops on a failed assertion of its mapper (`ABC failed with status 6`) |
| the sample's a2bb2oi_1, clkinv_8, nand2_1 without buf_1 | segmentation fault |
| the sample's a2bb2oi_1, clkinv_8, buf_1 without nand2_1 | failed assertion |

A test library of a buffer, a NAND and a NOR, without an inverter, also stopped on a segmentation fault in a scratch run. When a library does not map, the stage's message names what it lacks, for example `The library lacks a buffer`.

In run sample-08608a903244, before and2_1 joined the sample, the tt_025C_1v80 library held only clkinv_8 and buf_1, because a2bb2oi_1 and nand2_1 are left out of that corner for their kit median, and ABC refused it as a library of two functions. The sample therefore carries and2_1, a two-input helper cell that passes the kit median (2.60% over 448 entries). It was chosen among eight candidates that a scratch screen took through the tables stage at tt_025C_1v80 (and2_0, and2_1, and2_2, and2_4, or2_1, nor2_1, o21ai_0 and a21oi_1, of which nor2_1 at 12.44% and o21ai_0 at 11.33% miss), for its lowest median and its two arcs. Only the cell was chosen, never a netlist, model or setting. In run sample-89e075e8a79d every sample library maps `sample_map.v`: tt_025C_1v80 onto 21 cells (9 and2_1 and 12 clkinv_8), and each of the other seven onto 11 cells (1 a2bb2oi_1, 1 and2_1, 4 clkinv_8 and 5 nand2_1).

Since `sample_map.v` gained a 4:1 mux and a one-bit full adder, both sample profiles map it onto every library they write. ABC maps onto cells of one output only, so it never picks fa_2, and it decomposes the mux wherever the library lacks mux4_1:

| Library | Cells that ABC picked |
|---|---|
| sample, tt_025C_1v80 (clkinv_8, buf_1, and2_1) | 46: 21 and2_1, 25 clkinv_8 |
| sample, the other seven corners (all but ebufn_2) | 26: 2 a2bb2oi_1, 4 and2_1, 8 clkinv_8, 12 nand2_1 |
| sample-wide, tt_025C_1v80 (fa_2, sdfrtp_4, clkinv_8, buf_1, and2_1) | 46: 21 and2_1, 25 clkinv_8 |
| sample-wide, tt_n40C_1v20 (all six cells) | 32: 13 and2_1, 18 clkinv_8, 1 mux4_1 |

These are the counts of runs sample-f92e9266c46c and sample-wide-49155516b152, the clean CI run of commit 8881cce, and the wide sample's are the same in run sample-wide-40e0af32707a (commit 835e9ef), where sdfrtp_4 joined it. ABC maps no sequential cell, so the register design below places sdfrtp_4 itself.

### Register design

Where the profile names a `register` design, the stage maps it onto each library after the design `map`. It first reads every cell of the library with the project's Liberty reader. A library that holds no cell with an `ff` group is named on a line of its own (`paths: valley_direct__tt_025C_1v80 holds no flip-flop, so sample_register is not mapped onto it`), and this is not a failure. Onto every other library it fills `templates/yosys/register.ys`, which reads the library with `read_liberty -lib` so that the flip-flop placed in the design is a known cell, synthesises the design, maps its registers with `dfflibmap -liberty` and its logic with `abc -liberty`, and then reports and writes the netlist as the map script does. Its files are kept beside those of the design `map`:

| File | Contents |
|---|---|
| `paths/CORNER/register.ys` | the filled script |
| `paths/CORNER/register.log` | everything Yosys and ABC printed, in order |
| `paths/CORNER/DESIGN.v` | the mapped netlist, named as the register design |

The register design must place its flip-flops by name, with any scan pins tied in the design (see `designs/README.md` for the reason). Every cause in the table above also fails the register design, and so do these:

| Cause | The message gives |
|---|---|
| the register design file is missing, or its comments, strings or brackets do not close | the file, or the line |
| the design places a cell that the library does not hold | each such cell, its instance and line |
| the design places none of the library's flip-flops, or names one where it does not place it | the flip-flops |
| the netlist lacks a flip-flop instance that the design places, or holds another cell under its name | each such instance |
| both designs have one file name, so their netlists would collide | both designs |

## The list of unmet figures

`signoff/pending` holds a row for every figure not met yet and every part of the specification not built yet. `valley-temp pending` prints it and fails if it holds an accuracy gate, which must pass instead. The gates are signoff's `reference` and `arcs` checks under any configuration, and the project's kit median, unseen points and timed paths, recognised as the checks `kit_median`, `unseen` and `timed_paths` and as `paths:timed`, `judge:bound`, `judge:unseen`, `tables:kit_median` and `liberty:kit_median`. A part not built yet is keyed by the part, such as `valley:paths:chain` for the timed chain and `valley:judge:stage` for the judge.

## Running CI

`.ci/run` builds, tests, runs the sample profile, runs `signoff run` whole on `signoff/sample.toml`, `signoff/sample-method-a.toml`, `signoff/sample-method-b.toml` and `signoff/sample-method-c.toml`, runs the wide sample profile and `signoff run` whole on `signoff/sample-wide.toml`, and prints the pending list, with the time of each part and a closing line `N passed, N failed`. Running the tests beside the sample profile was tried on commit 2c130dd and lost time: the two took 912 s together against 871 s one after the other, so they run in turn. The release profile has `incremental = true`, so a planted fault patched in a checkout rebuilds only what its patch touches (7.6 s for the kelvin patch in a working tree on two cores), but signoff plants each fault in a copy of the project at another path, where the crate builds whole again, about 85 s on two cores.

The times below are those of `.ci/run` on a clean clone of commit 7db8bf6, pinned to two cores with an empty HOME while the machine's other cores were idle. It ended `12 passed, 0 failed` in 4433 s, 833 s past the hour, which `signoff/pending` lists as `valley:ci:hour`. Method C added its signoff configuration (292 s, nearly all of it the three faults, each building the crate's tests again in a copy) and its card check (about 2 s of the sample run). The rest moved with the machine: the wide sample's transients took 4520 s of worker time against 4154 s for the same 15,392 points in the clean run of commit 835e9ef, which ended `11 passed, 0 failed` in 3717 s. A clean run of commit 6daea0e, with the same work as 835e9ef, took 3988 s.

| Part of CI | 835e9ef (s) | 7db8bf6 (s) |
|---|---|---|
| install packages, check tools | 0 | 0 |
| cargo build --release --locked, from an empty cargo home | 154 | 184 |
| cargo test --release | 205 | 207 |
| valley-temp run profiles/sample.toml | 666 | 738 |
| signoff run signoff/sample.toml | 29 | 29 |
| signoff run signoff/sample-method-a.toml (three faults) | 251 | 331 |
| signoff run signoff/sample-method-b.toml (one fault) | 107 | 133 |
| signoff run signoff/sample-method-c.toml (three faults) | | 292 |
| valley-temp run profiles/sample-wide.toml | 2249 | 2457 |
| signoff run signoff/sample-wide.toml | 56 | 62 |
| total | 3717 | 4433 |

Within the wide sample run of commit 835e9ef the plan took 1370 s (1512 s in that of 7db8bf6), most of it probing the free side states of mux4_1 (64), fa_2 (18) and sdfrtp_4 (2) at every grid point, the convergence check 139 s, the first simulate and tables round 528 s, and the two refinement rounds, the pin capacitances and the libraries 209 s. It simulated 15,392 points (30,784 transients) in 294 sessions, 92.4% of its 4497 worker seconds inside transients. By points, mux4_1 took 10,747 of them, fa_2 3,773, sdfrtp_4 458 (about 0.9 s a transient) and the three helper cells 354.

## Wide sample results

These figures come from run sample-wide-40e0af32707a of the clean CI run of commit 835e9ef.

| Figure | Value |
|---|---|
| arcs written | mux4_1 29 (3 of its 8 candidate arcs split), fa_2 18 (all 9 split), sdfrtp_4 1, clkinv_8 1, buf_1 1, and2_1 2 |
| refinement rounds | 2 |
| kit median at tt_025C_1v80 (the gate) | mux4_1 13.33% over 6,224 entries, fa_2 7.10% over 3,920, sdfrtp_4 2.48% over 196, clkinv_8 5.21%, buf_1 8.39%, and2_1 2.60% |
| at the kit's own points | mux4_1 13.80%, fa_2 7.23%, sdfrtp_4 2.48% |
| cells in the tt_025C_1v80 library | fa_2, sdfrtp_4, clkinv_8, buf_1, and2_1 (mux4_1 is left out and listed, see Kit gap) |
| cells in the tt_n40C_1v20 library | all six |
| `max_capacitance` of fa_2 | COUT 262.6 fF and SUM 259.4 fF at tt_025C_1v80, 41.7 and 41.3 fF at tt_n40C_1v20 |
| `max_capacitance` of sdfrtp_4 Q | 534.8 fF at tt_025C_1v80, 83.5 fF at tt_n40C_1v20 (both set by its rise_transition) |
| convergence check, sdfrtp_4 | worst 0.41 of the limit, with trtol halved |
| signoff's logic and arcs checks | 13 of 13 and 630 of 630 pass; the arcs check judges sdfrtp_4's delay and slew tables at both corners, at grid points and between them |
| the register design | sample_register maps onto 13 cells at both corners (1 sdfrtp_4, 6 and2_1, 6 clkinv_8) |

Every input pin's capacitances are taken over every state of the other inputs, 32 for each of mux4_1's six inputs and 16 for each of sdfrtp_4's five. At tt_025C_1v80 mux4_1's data inputs have 1.77 to 1.90 fF, S0 5.18 fF and S1 3.47 fF, fa_2's A, B and CIN 9.43, 9.28 and 6.89 fF on the rise, and sdfrtp_4's CLK 2.547, D 1.953, SCD 2.152, SCE 5.114 and RESET_B 4.257 fF on the rise.

signoff's liberty check notes that the libraries leave out sdfrtp_4's RESET_B fall to Q fall, the setup of D "and 5 more". The specification asks for clock-to-Q only, so nothing is added to quiet the note, and `signoff/pending` holds the clear arc, the setup and the five further constraints as `valley:release:` rows.

## Clock to Q across temperature

The wide sample runs named corners and so has no study and no method. `profiles/flop_study.toml` runs sdfrtp_4 alone at the sample's supplies and temperatures, outside CI, stage by stage:

    for stage in extract plan convergence simulate tables fit judge study; do valley-temp $stage profiles/flop_study.toml; done

The judge stage ends in a failure there, because `signoff/pending` lists no row for the profile's two missed arcs, and the study stage runs after it. In run flop_study-0c1336612e8d (four workers) the convergence check gives sdfrtp_4 0.52 of the limit, all eight corners are written after no refinement round, and the kit median is 2.48% over 196 entries.

| Table | 1.80 V class, worst at | 1.20 V class, worst at | Coefficient at 25 C (ppm/K), 1.80 / 1.20 V |
|---|---|---|---|
| cell_rise | normal, 125 C (425.26 ps) | inverted, -40 C (1777.08 ps) | +121 / -3540 |
| cell_fall | inverted, -40 C (497.85 ps) | inverted, -40 C (2267.01 ps) | -259 / -4261 |

The Q rise crosses over at 1.7365 V (band 1.7342 to 1.7439 V, bisection ran out after six steps), and the Q fall has no crossover between the two supplies. Method A fits the pull-up with alpha 2.953 and the pull-down with alpha 0.506. At tt_045C_1v80 the judge admits the arc for method A (0.58 of the bound) and method B (0.44). At tt_045C_1v20 it misses for both, method A by 2.61 of the bound (fall_transition at 122.47 ps and 581.37 fF, 1334.69 ps against 1535.00 ps) and method B by 4.63 (rise_transition at 1.0754 ns and 117.29 fF, 1244.46 ps against 1010.52 ps).

## Sample results

These figures come from the sample run of the same CI run (run name `sample-f92e9266c46c`). They are those of run sample-18de9a34b056 too, whose plan differed only in the profile's new `corners` key, except the share of worker time.

| Figure | Value |
|---|---|
| points, two transients each, in 157 sessions, with the study's | 20,388 |
| share of worker time inside ngspice transients (model loading, deck writing and parsing excluded), 2 workers | 86.4% |
| refinement rounds | 2 |
| centre checks at the four checked corners | 14,992, none missed (135 of 16,432 in run sample-747834879e58, all in ebufn_2's 1 to Z disable table under the held current's definition, whose refinement added the rest) |
| slowest output slew at 1.20 V and -40 C, fourth load, 1.5 ns input (a2bb2oi_1) | 1.382 ns |
| `max_capacitance` checked again in ngspice (a2bb2oi_1 Y at tt_n40C_1v20) | 6.623 fF, output slew 1.4999 ns against 1.5 ns |
| signoff's kit median at tt_025C_1v80 over the written cells (clkinv_8, buf_1, and2_1) | 5.18% |
| signoff's logic and arcs checks | 38 of 38 and 890 of 890 pass |
| judged points of methods A and B at tt_045C_1v80 and tt_045C_1v20 | 33,714, of which 14,812 at centres |
| arcs admitted, of 17 a corner | method A 2 at tt_045C_1v80 (a2bb2oi_1 A1_N to Y, ebufn_2 A to Z), method B 2 there (ebufn_2 A to Z and its enable); at tt_045C_1v20 method B 1 (ebufn_2's disable) and method A none |
| signoff on the method libraries | OPEN on ebufn_2's absence only; faults 3 of 3 (A) and 1 of 1 (B) |
| direct libraries that Yosys maps `sample_map.v` onto | 8 of 8 |

Kit median at tt_025C_1v80, over the entries inside the kit's index range (the gate), and beside it over the entries at the kit's own index points:

| Cell | Median error (%) | Entries | At the kit's points (%) | Entries there | In the tt_025C_1v80 library |
|---|---|---|---|---|---|
| a2bb2oi_1 | 10.28 | 2064 | 10.39 | 1568 | no |
| ebufn_2 | 19.10 | 560 | 19.08 | 490 | no |
| clkinv_8 | 5.21 | 676 | 5.62 | 196 | yes |
| nand2_1 | 13.51 | 1152 | 15.33 | 392 | no |
| buf_1 | 8.39 | 252 | 8.18 | 196 | yes |
| and2_1 | 2.60 | 448 | 2.51 | 392 | yes |

ebufn_2 is in no library of the sample. Its enable tables move past the bound after the driven history at every corner and after the 5 ns hold at every corner but tt_n40C_1v20, and at tt_025C_1v80 its kit median is also above 10% (see Three-state outputs and Kit gap). Its disable tables pass every centre check since the disable delay is measured by the rail devices' current. `signoff/pending` gives each corner's figures.

a2bb2oi_1 was at 9.63% in run sample-ff1b671e52c3, whose second edge followed the first in one transient under the earlier settings. A scratch run of those two-edge decks under the new settings gave 9.64%, so the settings did not move it; starting every edge from its operating point did. That run's decks are not kept in the project.

The share is the time from the end of model loading to the last result line of each session, added over the sessions and divided by the run's wall time times the number of workers.
