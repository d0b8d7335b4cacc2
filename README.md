# valley-temp

valley-temp characterises sky130_fd_sc_hd cells across temperature and supply with ngspice and writes Liberty that OpenSTA and Yosys read. It extracts each cell from the kit's layout with Magic (R and C, with the card's own access resistance set to zero because the extracted network holds it), runs ngspice sessions that load the device models once and loop over temperature, supply, slew, load and side state, each edge from the operating point of its side state and under simulator settings chosen by the project's own convergence study, and builds one direct library a corner from its own results. Three-state outputs get enable and disable arcs, every input pin and three-state output gets its capacitance, and Yosys maps the profile's design onto every library written. No table value is taken from the kit's libraries, which are read only for their header, cell structure and index grids, and for the kit median.

## Running the sample

You need the kit in `$PDK_ROOT/sky130A`, and Magic, ngspice, OpenSTA (`sta`), Yosys, `signoff` and a Rust toolchain on `PATH` (see DEVELOPERS.md for the toolchain home). Build the program and run the sample profile:

    cargo build --release --locked && ./target/release/valley-temp run profiles/sample.toml

Run the tests:

    cargo test --release --locked

Each profile builds into a folder of its own, `build/PROFILE/` (for example `build/sample/` and `build/sample-wide/`), so two profiles run in one checkout never read each other's plan, tables or libraries. The extracted netlists (`build/extracted/`) and the result cache (`build/cache/`) are shared, because a cache key holds the whole deck. The run's last lines give the number of transients and the share of time spent in ngspice transients. The direct libraries are in `build/PROFILE/lib/direct/CORNER/valley_direct__CORNER.lib`.

CI runs two profiles. `profiles/sample.toml` runs six cells at 1.80 and 1.20 V and -40, 25, 45 and 125 C, and checks the model card, fits and judges the three methods and runs the study. `profiles/sample-wide.toml` runs mux4_1, fa_2 and sdfrtp_4 (its clock-to-Q arc, with the `ff` group kept), with clkinv_8, buf_1 and and2_1 for mapping, at tt_025C_1v80 and tt_n40C_1v20 only. A profile that names its corners (`corners = [...]`) builds direct libraries only, with no fit, judge or study.

## Stages

`valley-temp run PROFILE` runs the stages below in order. Each stage takes the profile and reads the files of the one before it from `build/PROFILE/`, so you can rerun a stage alone (`valley-temp tables profiles/sample.toml`). `simulate` and `tables` alternate until the grids need no more refinement. In the table, paths without `build/extracted/` or `reports/` lie under `build/PROFILE/`.

| Stage | Command | Writes |
|---|---|---|
| Extract | `valley-temp extract PROFILE` | `build/extracted/CELL.spice`, `access.csv` (card against layout access resistance) |
| Plan | `valley-temp plan PROFILE` | `plan.json` (arcs, side states, slew index, corners) |
| Convergence | `valley-temp convergence PROFILE` | nothing; fails when halving a simulator tolerance moves a figure by more than a tenth of the accuracy bound (`--report` studies every candidate setting and writes `reports/convergence.md`) |
| Simulate | `valley-temp simulate PROFILE` | `runs/SESSION/`, `build/cache/HASH.csv` |
| Tables | `valley-temp tables PROFILE` | `tables/CORNER/CELL.csv`, `tables/grids.json`, `tables/status.json` (kit medians, load limits, pin capacitances, what is left out) |
| Card | `valley-temp card PROFILE` | `card/card.json`, `card/card-check.md`: the model card's temperature terms of each cell's output devices, each from the bin that holds the device with its binning terms, against ngspice's own `vth` at every fit and held-out temperature (fails past 1 mV), and the devices' Id-Vgs sweeps against the card, whose differences are the study's findings |
| Fit | `valley-temp fit PROFILE` | `fit/method_a.json`, `fit/method_b.json`, `fit/method_c.json`: the parameters of methods A (alpha-power law, one device for each cell's pull-up and one for its pull-down), B (linear in temperature) and C (the alpha-power law with the card's threshold and mobility, alpha fitted), at the fit temperatures only |
| Judge | `valley-temp judge PROFILE` | `judge/errors.csv`, `admission.json`, `histogram_METHOD.csv` and `.svg`: every method against ngspice at every grid point and checked centre of the held-out corners; fails where `signoff/pending` does not list exactly the arcs outside 0.8 of the bound |
| Study | `valley-temp study PROFILE` | `study/study.md` with CSV files and SVG charts: each arc's sign of dD/dT, class, worst temperature and temperature coefficient at each supply, and the supply where the coefficient crosses zero, with the band that the coefficient's own convergence check gives; method A's fitted devices beside ngspice's thresholds of the cells' output devices, and method C's card networks |
| Liberty | `valley-temp liberty PROFILE` | `lib/direct/CORNER/*.lib`, and `lib/method_a/CORNER/*.lib`, `lib/method_b/CORNER/*.lib` and `lib/method_c/CORNER/*.lib` at each held-out corner |
| Kit gap | `valley-temp kit-gap PROFILE` | `reports/kit-gap-PROFILE.md`, `kit-gap/gap.csv`, with the variant netlists under `build/kit-gap/` (every cell on the kit's plain, C-only, R-only and R and C netlists against the kit's tables at tt_025C_1v80, and the plain and R and C netlists again under the kit's older ngspice model tree); not part of `run`, you start it after the plan stage |
| Disable study | `valley-temp disable-study PROFILE` | `reports/disable-definition.md`, `disable-study/points.csv` (every candidate definition of the disable delay on the plan's three-state disable arc, both edges, at the highest and lowest supply and the coldest and hottest temperature); not part of `run`, you start it after the plan stage |
| Paths | `valley-temp paths PROFILE` | `paths/CORNER/DESIGN.v`, `map.ys`, `yosys.log` (the profile's design mapped with Yosys onto each direct library), and `register.ys`, `register.log` and the netlist of the profile's register design on each library that holds a flip-flop; fails when a library does not map a design |
| Cost | `valley-temp cost PROFILE` | `cost/cost.csv`, `cost/cost.md` (the worker time of one transient of each cell at each supply, in a cache of its own); not part of `run` |

`-j N` sets the number of ngspice sessions that run side by side (one thread each). A killed run resumes where it stopped, because every result is cached under the SHA-256 of its deck, netlist, model files, start-up lines and ngspice version. Every stage after the plan refuses a plan whose netlists changed since it was made, and the liberty stage refuses tables built from another plan or netlist.

## Sign-off

The project needs `signoff`, the machine's sign-off command. CI runs `signoff run signoff/sample.toml` (the direct libraries), `signoff/sample-method-a.toml`, `signoff/sample-method-b.toml` and `signoff/sample-method-c.toml` (the method libraries at the held-out corners, with the planted faults of `tests/faults/`) whole after the sample run, and `signoff/sample-wide.toml` whole after the wide sample run. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

`signoff/pending` is the one list of what is not met yet. Rows under `sample:` and `sample-wide:` are signoff items, such as a cell left out of a corner's library. Rows under `valley:` are the project's own: parts of the specification not built yet. `valley-temp pending` prints the list and fails if it holds an accuracy gate, which must pass instead: signoff's `reference` or `arcs` under any configuration, or the project's kit median, unseen points or timed paths (`kit_median`, `unseen`, `timed_paths`, `paths:timed`, `judge:bound`). A part not built yet is listed by the part, for example `valley:paths:chain` and `valley:judge:stage`.

## Crates

The program is written with clap, nalgebra, rayon and nom, and none of them had to be replaced. nalgebra solves the extracted resistor network of the access check and will carry the fit stage. serde, serde_json, toml, sha2 and anyhow carry the files between stages, the cache keys and the error reports.

## Cells left out

A cell is left out of a corner's direct library, and listed as `PROFILE:liberty:CELL/CORNER/present` (`sample:liberty:...`), when its median error against the kit's tables at a kit corner lies above 10%, when a point of one of its tables failed, when a table still misses a centre check after refinement, when an enable table moves past the accuracy bound with the output held at the other rail only 5 ns before the edge, or when an output slew passes the last slew index already at the first load index, so that no `max_capacitance` can be written. The whole cell is left out rather than one arc, so that OpenSTA never takes a faster arc for the worst one. The user guide (`doc/guide.md`) describes each stage and its limits.
