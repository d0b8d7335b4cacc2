// One ngspice process on one control script

use super::result::{self, Line};
use anyhow::{Context, Result, bail};
use std::io::{BufRead, BufReader, Write};
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::Instant;

pub const LOADED: &str = "VALLEY loaded";

#[derive(Debug)]
pub struct Outcome {
    pub lines: Vec<Line>,
    // from the start to the control script, which is the time to load the deck and its models
    pub loaded_seconds: f64,
    pub transient_seconds: f64,
    pub wall_seconds: f64,
}

// run the deck in its folder; every job must print exactly one result line
pub fn run(folder: &Path, deck: &str, jobs: usize, done: &(dyn Fn() + Sync)) -> Result<Outcome> {
    if jobs == 0 {
        bail!("a session in {} was started with no job", folder.display());
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), super::SPICEINIT)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    let errors = std::fs::File::create(folder.join("ngspice.err"))?;
    let mut log = std::fs::File::create(folder.join("ngspice.log"))?;

    // stdbuf keeps each line whole and on time, so that the clock below reads the transients
    let start = Instant::now();
    let mut child = Command::new("stdbuf")
        .args(["-oL", "ngspice", "-b", "deck.sp"])
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(errors)
        .spawn()
        .context("cannot start ngspice")?;
    let stdout = child.stdout.take().context("ngspice has no output")?;

    // read results as they come
    let mut loaded = None;
    let mut last = None;
    let mut lines: Vec<Option<Line>> = vec![None; jobs];
    let mut failure = None;
    for text in BufReader::new(stdout).lines() {
        let text = text.context("cannot read ngspice's output")?;
        writeln!(log, "{text}")?;
        if text.trim() == LOADED {
            loaded = Some(start.elapsed().as_secs_f64());
            continue;
        }
        match result::parse(&text) {
            Ok(None) => {}
            Ok(Some(line)) if line.job >= jobs => failure = Some(format!("a result names job {}, and the deck has {jobs}", line.job)),
            Ok(Some(line)) if lines[line.job].is_some() => failure = Some(format!("job {} printed two results", line.job)),
            Ok(Some(line)) => {
                let job = line.job;
                lines[job] = Some(line);
                last = Some(start.elapsed().as_secs_f64());
                done();
            }
            Err(error) => failure = Some(error.to_string()),
        }
        if failure.is_some() {
            let _ = child.kill();
            break;
        }
    }
    let status = child.wait().context("ngspice did not end")?;
    let wall_seconds = start.elapsed().as_secs_f64();
    let place = folder.join("ngspice.log");
    if let Some(failure) = failure {
        bail!("the session in {} failed: {failure}", folder.display());
    }
    if !status.success() {
        bail!("ngspice ended with {status}; see {}", place.display());
    }
    let Some(loaded) = loaded else { bail!("ngspice never reached the control script; see {}", place.display()) };
    let missing: Vec<usize> = (0..jobs).filter(|job| lines[*job].is_none()).collect();
    if !missing.is_empty() {
        bail!("{} of {jobs} jobs printed no result (first {}); see {}", missing.len(), missing[0], place.display());
    }
    let last = last.context("no result was read")?;
    Ok(Outcome { lines: lines.into_iter().flatten().collect(), loaded_seconds: loaded, transient_seconds: last - loaded, wall_seconds })
}
