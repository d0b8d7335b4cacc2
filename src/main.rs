// valley-temp command line

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::time::Instant;
use valley_temp::characterise::{bench, convergence, cost, disable_study, extract, plan, planned::Plan, simulate, tables};
use valley_temp::methods::{self, judge, library};
use valley_temp::{kit, paths, pending, profile::Profile, study};

#[derive(Parser)]
#[command(name = "valley-temp", version, about = "Characterises sky130 cells across temperature and supply with ngspice")]
struct Arguments {
    // project root, where build/ and signoff/ lie
    #[arg(long, default_value = ".")]
    root: PathBuf,
    // ngspice sessions run side by side (default: every core)
    #[arg(short = 'j', long)]
    jobs: Option<usize>,
    #[command(subcommand)]
    stage: Stage,
}

#[derive(Subcommand)]
enum Stage {
    /// Extract each cell of the profile with Magic, R and C
    Extract { profile: PathBuf },
    /// Plan arcs, side states, grids and corners, probing the side states
    Plan { profile: PathBuf },
    /// Check that tightening each transient tolerance moves no figure past a tenth of the bound
    Convergence {
        profile: PathBuf,
        /// study every candidate setting and write reports/convergence.md
        #[arg(long)]
        report: bool,
    },
    /// Simulate every point that the plan and the grids ask for
    Simulate { profile: PathBuf },
    /// Build tables, check centres, refine grids and take the kit median
    Tables { profile: PathBuf },
    /// Check method C's reading of the model card against ngspice's vth and the output devices' Id-Vgs sweeps
    Card { profile: PathBuf },
    /// Fit methods A, B and C on the fit temperatures
    Fit { profile: PathBuf },
    /// Judge every method at the held-out temperatures against ngspice, and check signoff/pending's arc rows
    Judge { profile: PathBuf },
    /// Take delay and slew against temperature: sign, class, worst temperature and crossover supply
    Study { profile: PathBuf },
    /// Write one direct library a corner
    Liberty { profile: PathBuf },
    /// Map the profile's design onto every direct library with Yosys
    Paths { profile: PathBuf },
    /// Print signoff/pending and fail where it lists an accuracy gate
    Pending,
    /// Measure every candidate definition of the disable delay and write reports/disable-definition.md
    DisableStudy { profile: PathBuf },
    /// Compare the kit's plain, a C-only and the RC netlist of every cell with the kit's tables at tt_025C_1v80
    KitGap { profile: PathBuf },
    /// Measure the worker time of one transient of every cell of the profile at each supply
    Cost { profile: PathBuf },
    /// Run every stage in order
    Run { profile: PathBuf },
}

fn main() {
    let arguments = Arguments::parse();
    if let Err(error) = start(&arguments) {
        eprintln!("error: {error:#}");
        std::process::exit(1);
    }
}

fn start(arguments: &Arguments) -> Result<()> {
    let mut pool = rayon::ThreadPoolBuilder::new();
    if let Some(jobs) = arguments.jobs {
        pool = pool.num_threads(jobs);
    }
    pool.build_global().context("cannot start the worker pool")?;
    let root = arguments.root.canonicalize().with_context(|| format!("cannot find the root {}", arguments.root.display()))?;
    let root = root.as_path();
    // the plan that the profile's plan stage wrote
    let planned = |profile: &Path| -> Result<Plan> { Plan::read(root, &Profile::read(profile)?.name) };
    match &arguments.stage {
        Stage::Extract { profile } => extract::run(root, &Profile::read(profile)?),
        Stage::Plan { profile } => plan::run(root, &Profile::read(profile)?).map(|_| ()),
        Stage::Convergence { profile, report: false } => convergence::run(root, &planned(profile)?).map(|_| ()),
        Stage::Convergence { profile, report: true } => convergence::report(root, &planned(profile)?),
        Stage::Simulate { profile } => simulate::run(root, &planned(profile)?),
        Stage::Tables { profile } => tables::run(root, &planned(profile)?).map(|_| ()),
        Stage::Card { profile } => methods::card_check::run(root, &planned(profile)?),
        Stage::Fit { profile } => methods::fit::run(root, &planned(profile)?),
        Stage::Judge { profile } => judge::run(root, &planned(profile)?),
        Stage::Study { profile } => study::run(root, &planned(profile)?),
        Stage::Liberty { profile } => library::run(root, &planned(profile)?).map(|_| ()),
        Stage::Paths { profile } => paths::run(root, &planned(profile)?),
        Stage::Pending => pending::check(root),
        Stage::KitGap { profile } => kit::gap::run(root, &planned(profile)?),
        Stage::DisableStudy { profile } => disable_study::run(root, &planned(profile)?),
        Stage::Cost { profile } => cost::run(root, &Profile::read(profile)?),
        Stage::Run { profile } => run(root, profile),
    }
}

fn run(root: &Path, path: &Path) -> Result<()> {
    let start = Instant::now();
    let profile = Profile::read(path)?;
    let stage = |name: &str| println!("== {name} ({:.0} s)", start.elapsed().as_secs_f64());
    stage("extract");
    extract::run(root, &profile)?;
    stage("plan");
    let plan = plan::run(root, &profile)?;
    stage("convergence");
    convergence::run(root, &plan)?;
    loop {
        stage("simulate");
        simulate::run(root, &plan)?;
        stage("tables");
        if let tables::Outcome::Complete = tables::run(root, &plan)? {
            break;
        }
    }
    // a profile of named corners builds direct libraries only
    if profile.studied() {
        stage("card");
        methods::card_check::run(root, &plan)?;
        stage("fit");
        methods::fit::run(root, &plan)?;
        stage("judge");
        judge::run(root, &plan)?;
        stage("study");
        study::run(root, &plan)?;
    }
    stage("liberty");
    library::run(root, &plan)?;

    // time inside ngspice transients
    let wall = start.elapsed().as_secs_f64();
    let workers = rayon::current_num_threads();
    let stats = bench::PROGRESS.stats.lock().map_err(|_| anyhow::anyhow!("the statistics lock is poisoned"))?.clone();
    let share = 100.0 * stats.transient_seconds / (wall * workers as f64);
    println!("run: {} points ({} transients) in {} sessions, {wall:.0} s on {workers} workers", stats.points, stats.points * bench::TRANSIENTS_A_POINT, stats.sessions);
    println!("run: ngspice transients took {:.0} s of {:.0} worker seconds: {share:.1}%", stats.transient_seconds, wall * workers as f64);
    valley_temp::files::write_json(
        &plan.folder(root).join("run.json"),
        &serde_json::json!({
            "profile": profile.name,
            "points": stats.points,
            "transients": stats.points * bench::TRANSIENTS_A_POINT,
            "sessions": stats.sessions,
            "wall_seconds": wall,
            "workers": workers,
            "transient_seconds": stats.transient_seconds,
            "session_seconds": stats.session_seconds,
            "transient_share_percent": share,
        }),
    )?;

    // map after the figures are kept
    stage("paths");
    paths::run(root, &plan)
}
