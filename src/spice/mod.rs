// ngspice decks and sessions

pub mod cache;
pub mod result;
pub mod session;

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;
use std::sync::OnceLock;

// Transient settings of every deck. The convergence study (valley-temp convergence, reports/convergence.md) holds
// these where halving reltol, abstol, vntol, chgtol, trtol or the largest step moves no delay or slew by more than a
// tenth of the accuracy bound.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settings {
    pub method: &'static str,
    pub reltol: f64,
    // amperes
    pub abstol: f64,
    // volts
    pub vntol: f64,
    // coulombs
    pub chgtol: f64,
    pub trtol: f64,
    // the largest time step is the transient's length over this
    pub steps: f64,
}

pub const SETTINGS: Settings = Settings { method: "gear", reltol: 5e-4, abstol: 1e-12, vntol: 1e-6, chgtol: 1e-16, trtol: 0.5, steps: 100.0 };

impl Settings {
    // the .option line; noinit keeps each transient's initial solution out of the log
    pub fn options(&self) -> String {
        format!(
            "noinit klu method={} reltol={:e} abstol={:e} vntol={:e} chgtol={:e} trtol={}",
            self.method, self.reltol, self.abstol, self.vntol, self.chgtol, self.trtol
        )
    }
}

// start-up lines: one thread a run (the project's rule), and the two lines of the kit's own ngspice spinit (BSIM nf
// against W, and no model check on loading)
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

// the files of a model section that hold only FET parameters and models
const FET_FILES: [&str; 5] = ["parameters_fet_", "parameters_res_", "parameters_cap_", "models_global.spice", "models_fet.spice"];

pub fn version() -> Result<String> {
    static FOUND: OnceLock<Result<String, String>> = OnceLock::new();
    FOUND
        .get_or_init(|| {
            let output = Command::new("ngspice").arg("-v").output().map_err(|error| format!("cannot start ngspice: {error}"))?;
            let text = String::from_utf8_lossy(&output.stdout);
            text.lines()
                .find_map(|line| line.split_whitespace().find(|word| word.starts_with("ngspice-")).map(str::to_string))
                .ok_or_else(|| format!("ngspice -v names no version: {text:?}"))
        })
        .clone()
        .map_err(anyhow::Error::msg)
}

// the cards of a section of the kit's model library, with whole paths
pub fn section(library: &Path, name: &str) -> Result<Vec<String>> {
    let text = crate::files::read(library)?;
    let folder = library.parent().context("the model library has no folder")?;
    let start = format!(".lib {name}");
    let mut lines = text.lines().skip_while(|line| line.trim_end() != start);
    if lines.next().is_none() {
        bail!("{} has no section {name}", library.display());
    }
    let mut cards = Vec::new();
    for line in lines {
        let line = line.trim();
        if line.starts_with(".endl") {
            return Ok(cards);
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().copied() {
            Some(".include") if words.len() == 2 => {
                cards.push(format!(".include \"{}\"", folder.join(words[1].trim_matches(|c| c == '"' || c == '\'')).display()))
            }
            Some(".lib") => bail!("{}: section {name} calls another section, which this reader does not follow", library.display()),
            Some(word) if word.starts_with('.') => cards.push(line.to_string()),
            _ => {}
        }
    }
    bail!("{}: section {name} has no .endl", library.display())
}

// subcircuit names that a netlist instantiates
pub fn devices(netlist: &str) -> BTreeSet<String> {
    netlist
        .lines()
        .filter(|line| line.starts_with(['X', 'x']))
        .filter_map(|line| line.split_whitespace().take_while(|word| !word.contains('=')).last().map(str::to_string))
        .collect()
}

// The model section is loaded without its BJT, diode, resistor, capacitor and legacy files when every device of the
// netlist is defined in the FET model file, because those files take nine tenths of the loading time. The cards that
// are loaded are the kit's own, so the circuit is the one that the whole section gives.
pub fn model_cards(library: &Path, corner: &str, netlist: &str) -> Result<Vec<String>> {
    let cards = section(library, corner)?;
    let fets = library.parent().context("the model library has no folder")?.join("continuous/models_fet.spice");
    let defined: BTreeSet<String> = crate::files::read(&fets)?
        .lines()
        .filter_map(|line| line.strip_prefix(".subckt ").and_then(|rest| rest.split_whitespace().next()).map(str::to_lowercase))
        .collect();
    let used = devices(netlist);
    if used.is_empty() || used.iter().any(|device| !defined.contains(&device.to_lowercase())) {
        return Ok(cards);
    }
    Ok(cards
        .into_iter()
        .filter(|card| !card.starts_with(".include") || FET_FILES.iter().any(|file| card.contains(&format!("/{file}"))))
        .collect())
}

// The text of the cards and of every file that they include, as one SHA-256, so that a kit changed in place gives
// new cache keys. The kit's model files include no further file.
pub fn models_digest(cards: &[String]) -> Result<String> {
    let mut text = cards.join("\n");
    for card in cards {
        if let Some(path) = card.strip_prefix(".include ") {
            let path = Path::new(path.trim().trim_matches('"'));
            text += &format!("\n* {}\n", path.display());
            text += &crate::files::read(path).with_context(|| format!("a model card includes {}, which cannot be read", path.display()))?;
        }
    }
    Ok(crate::files::sha256(&text))
}

// replace each {name} of a template; a name left unreplaced, or one given and unused, is an error
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::with_capacity(template.len() * 2);
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        text += &rest[..start];
        let Some(length) = rest[start..].find('}') else { bail!("a template has an unclosed brace: {:?}", &rest[start..]) };
        let name = &rest[start + 1..start + length];
        match values.get(name) {
            Some(value) => {
                text += value;
                used.insert(name);
            }
            None => bail!("a template names {{{name}}}, which is not given"),
        }
        rest = &rest[start + length + 1..];
    }
    text += rest;
    if let Some(unused) = values.keys().find(|name| !used.contains(*name)) {
        bail!("a template does not use {{{unused}}}");
    }
    Ok(text)
}

// the cache key of one point: the session's circuit and the point's block, the netlist, the models, the start-up
// lines and the ngspice version
pub fn point_key(head: &str, block: &str, netlist: &str, models: &str) -> Result<String> {
    let deck = format!("{head}\n{block}");
    Ok(cache::key(&[&deck, netlist, models, SPICEINIT, &version()?]))
}

// a session's deck: the head with its name and every point's block, numbered as jobs
pub fn session_deck(head: &str, session: &str, blocks: &[String]) -> String {
    let points: Vec<String> = blocks.iter().enumerate().map(|(job, block)| block.replace("{job}", &job.to_string())).collect();
    head.replace("{session}", session).replace("{points}", &points.join("\n"))
}

pub fn template(root: &Path, name: &str) -> Result<String> {
    crate::files::read(&root.join("templates/spice").join(name))
}

// node names in decks: lower case, as ngspice prints them
pub fn node(port: &str) -> String {
    port.to_lowercase()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_every_name() {
        let values: BTreeMap<&str, String> = [("cell", "inv".to_string()), ("vdd", "1.8".to_string())].into();
        assert_eq!(render("x {cell} at {vdd} V", &values).unwrap(), "x inv at 1.8 V");
    }

    #[test]
    fn render_fails_on_a_missing_or_unused_name() {
        let values: BTreeMap<&str, String> = [("cell", "inv".to_string())].into();
        assert!(render("x {cell} at {vdd} V", &values).is_err());
        assert!(render("x", &values).is_err());
        assert!(render("x {cell", &values).is_err());
    }

    // a model library of one section that includes one file
    fn models(fet_text: &str) -> (tempfile::TempDir, Vec<String>) {
        let folder = tempfile::tempdir().unwrap();
        std::fs::write(folder.path().join("fet.spice"), fet_text).unwrap();
        std::fs::write(folder.path().join("models.lib.spice"), ".lib tt\n.param corner_factor=1\n.include \"fet.spice\"\n.endl\n").unwrap();
        let cards = section(&folder.path().join("models.lib.spice"), "tt").unwrap();
        (folder, cards)
    }

    #[test]
    fn one_changed_model_line_changes_the_digest_and_the_key() {
        let (folder, cards) = models(".model nfet nmos level=54\n+ vth0=0.45\n");
        let before = models_digest(&cards).unwrap();
        assert_eq!(before, models_digest(&cards).unwrap());
        std::fs::write(folder.path().join("fet.spice"), ".model nfet nmos level=54\n+ vth0=0.46\n").unwrap();
        let after = models_digest(&cards).unwrap();
        assert_ne!(before, after);
        let key = |models: &str| cache::key(&["deck", "netlist", models, SPICEINIT, "ngspice-45"]);
        assert_ne!(key(&before), key(&after));
        assert_ne!(key(&before), cache::key(&["deck", "netlist", &before, "set num_threads=1\n", "ngspice-45"]));
    }

    #[test]
    fn a_missing_model_file_fails() {
        let (folder, cards) = models("* empty\n");
        std::fs::remove_file(folder.path().join("fet.spice")).unwrap();
        let error = format!("{:#}", models_digest(&cards).unwrap_err());
        assert!(error.contains("fet.spice"), "{error}");
    }

    #[test]
    fn devices_are_the_instantiated_subcircuits() {
        let netlist = "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt ad=0.2 w=1\nR0 a b 10\n";
        let found: Vec<String> = devices(netlist).into_iter().collect();
        assert_eq!(found, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    }
}
