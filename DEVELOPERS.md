# Developing valley-temp

## Toolchain

The Rust toolchain is installed with rustup, and its home is `/root/.rustup`. Where HOME is empty or has no `.rustup`, set `RUSTUP_HOME=/root/.rustup` and keep `/root/.cargo/bin` on `PATH`. `.ci/run` finds the toolchain home beside the cargo proxy when RUSTUP_HOME is unset, and keeps its cargo home in `build/cargo-home` when HOME has none, so it passes with an empty HOME.

Never build with `-march=native`: gcc 12.2 miscompiles under it on some hosts.

## CI

`.ci/run` installs the system packages it needs, builds with `--locked`, runs the tests, runs the sample profile with one ngspice session a core, runs `signoff run` whole on `signoff/sample.toml`, `signoff/sample-method-a.toml`, `signoff/sample-method-b.toml` and `signoff/sample-method-c.toml` (the last three run the planted faults of `tests/faults/`, each in a copy of the project that builds again), then runs the wide sample profile and `signoff run signoff/sample-wide.toml`, and prints `signoff/pending`. It prints the time of each part and ends with `N passed, N failed`. It must end within 60 minutes on two cores.

## Source layout

`src/` holds a folder a stage family, and every module imports only modules below it.

| Level | Modules |
|---|---|
| Top | `main.rs` (the command line) |
| Stages | `study/`, `paths/`, `kit/` (kit gap), `methods/` (card check, fit, judge, method libraries) |
| Characterisation | `characterise/` (extract, access, output devices, plan, bench, capacitance, convergence, cost, grid, simulate, tables, direct library and the kit median comparison) |
| Formats | `liberty/`, `spice/` (decks, sessions, the cache and the model card reader) |
| Shared records | `profile.rs`, `limits.rs`, `pending.rs`, `admission.rs` (the judge's verdicts), `files.rs` (file helpers and the run name), `table.rs`, `plot.rs` |

The kit median comparison lives in `characterise/` because the direct library uses it to decide whether a cell is written at a kit corner, and `kit/` uses it from above. `farm-studio look` draws the modules and their imports and must report 0 circles and 0 arrows that run back up; check it after you move or add a module.

## Rules for changes

- Every number comes from the project's own ngspice runs. A failed point gets no value, and its cell is left out of that corner and listed in `signoff/pending`.
- A limit is the specification's and is never eased. Test inputs written here go in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
- Generated files are committed with their generator and say so in their first line. `reports/study.md` is `build/sample/study/study.md` and `reports/card-check.md` is `build/sample/card/card-check.md`, each copied after a sample run, and `libs/` holds the sample's direct library at tt_025C_1v80 and its method B library at tt_045C_1v80, which signoff's `[[rebuilt]]` compares with the ones just built.
- A planted fault is a patch under `tests/faults/` whose first lines say it is a deliberate test bug. It goes in the prediction function (`methods::predict`), which the fit never calls, or in method C's reading of the model card (`spice::card`), whose terms are read and never fitted, so that a refit cannot absorb it. A change to the lines a patch touches must keep the patch applying (`patch -p1 --dry-run < tests/faults/NAME.patch`).
