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
    // reltol, abstol and trtol divided by one factor and the largest step by another
    pub fn tightened(&self, tolerances: f64, step: f64) -> Settings {
        Settings { reltol: self.reltol / tolerances, abstol: self.abstol / tolerances, trtol: self.trtol / tolerances, steps: self.steps * step, ..*self }
    }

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

// The model trees of the kit. The combined tree makes every library. The ngspice tree is the kit's older one, which
// the kit-gap stage measures and no library ever uses.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Tree {
    Combined,
    Ngspice,
}

impl Tree {
    pub const ALL: [Tree; 2] = [Tree::Combined, Tree::Ngspice];

    pub fn name(self) -> &'static str {
        match self {
            Tree::Combined => "combined",
            Tree::Ngspice => "ngspice",
        }
    }

    // the library file under the kit's libs.tech
    pub fn library(self) -> &'static str {
        match self {
            Tree::Combined => "combined/sky130.lib.spice",
            Tree::Ngspice => "ngspice/sky130.lib.spice",
        }
    }
}

// The cards of a tree's section for a netlist. The ngspice tree is loaded whole, because its corner file brings its
// FET files in among every other device's.
pub fn tree_cards(tree: Tree, library: &Path, corner: &str, netlist: &str) -> Result<Vec<String>> {
    match tree {
        Tree::Combined => model_cards(library, corner, netlist),
        Tree::Ngspice => section(library, corner),
    }
}

// one file that a deck loads, with its whole text
#[derive(Clone, Debug, PartialEq)]
pub struct ModelFile {
    pub path: std::path::PathBuf,
    pub text: String,
}

// the file that one line loads, and the section where the line calls one with .lib, taken from the including folder
fn loads(line: &str, folder: Option<&Path>) -> Result<Option<(std::path::PathBuf, Option<String>)>> {
    let line = line.trim();
    let Some(first) = line.split_whitespace().next() else { return Ok(None) };
    let first = first.to_lowercase();
    let rest = line[first.len()..].trim();
    let unquote = |text: &str| text.trim().trim_matches(|c| c == '"' || c == '\'').to_string();
    let (file, section) = if first.starts_with(".inc") {
        (unquote(rest), None)
    } else if first == ".lib" && rest.split_whitespace().count() >= 2 {
        let name = rest.split_whitespace().last().context("a .lib call names no section")?;
        (unquote(&rest[..rest.len() - name.len()]), Some(name.to_string()))
    } else {
        return Ok(None);
    };
    if file.is_empty() {
        bail!("the line {line:?} names no file");
    }
    let path = Path::new(&file);
    Ok(Some((folder.map_or_else(|| path.to_path_buf(), |folder| folder.join(path)), section)))
}

// the lines of one section of a library text
fn section_lines<'a>(text: &'a str, name: &str) -> Option<Vec<&'a str>> {
    let opens = |line: &str| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(name)
    };
    let mut lines = text.lines().skip_while(|line| !opens(line));
    lines.next()?;
    let inside: Vec<&str> = lines.take_while(|line| !line.trim().to_lowercase().starts_with(".endl")).collect();
    Some(inside)
}

// Every file that the cards load, in the order that ngspice reads them. Each .include card is followed, and in each
// file every .include and every section that .lib calls, with a relative path taken from the including file's
// folder. A file is listed once.
pub fn model_files(cards: &[String]) -> Result<Vec<ModelFile>> {
    let mut found = Vec::new();
    let mut seen = BTreeSet::new();
    for card in cards {
        if let Some((path, section)) = loads(card, None)? {
            follow(&path, section.as_deref(), card, &mut seen, &mut found)?;
        }
    }
    Ok(found)
}

fn follow(path: &Path, section: Option<&str>, by: &str, seen: &mut BTreeSet<(std::path::PathBuf, Option<String>)>, found: &mut Vec<ModelFile>) -> Result<()> {
    if !seen.insert((path.to_path_buf(), section.map(str::to_string))) {
        return Ok(());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("{by} loads {}, which cannot be read", path.display()))?;
    let folder = path.parent().with_context(|| format!("{} has no folder", path.display()))?;

    // pick the lines that ngspice reads
    let lines = match section {
        Some(name) => section_lines(&text, name).with_context(|| format!("{by} calls section {name} of {}, which has none", path.display()))?,
        None => text.lines().collect(),
    };
    let mut nested = Vec::new();
    for line in lines {
        if let Some(load) = loads(line, Some(folder)).with_context(|| format!("in {}", path.display()))? {
            nested.push((load, line.trim().to_string()));
        }
    }

    // list the file before the files that it loads
    if !found.iter().any(|file: &ModelFile| file.path == path) {
        found.push(ModelFile { path: path.to_path_buf(), text });
    }
    for ((nested_path, nested_section), line) in nested {
        follow(&nested_path, nested_section.as_deref(), &format!("{} ({line})", path.display()), seen, found)?;
    }
    Ok(())
}

// The text of the cards and of every file that they load, followed through nested includes, as one SHA-256, so that
// a kit changed in place gives new cache keys. A file that cannot be read fails.
pub fn models_digest(cards: &[String]) -> Result<String> {
    let mut text = cards.join("\n");
    for file in model_files(cards)? {
        text += &format!("\n* {}\n", file.path.display());
        text += &file.text;
    }
    Ok(crate::files::sha256(&text))
}

// Every line of a tree's own spinit must be one of the decks' start-up lines, so that a tree that needs another
// setting fails here rather than running without it.
pub fn check_spinit(path: &Path) -> Result<()> {
    let text = crate::files::read(path).with_context(|| "the model tree's start-up file")?;
    let ours: BTreeSet<&str> = SPICEINIT.lines().map(str::trim).collect();
    let mut found = 0;
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')) {
        if !ours.contains(line) {
            bail!("{} sets {line:?}, which is not among the decks' start-up lines", path.display());
        }
        found += 1;
    }
    if found == 0 {
        bail!("{} holds no start-up line", path.display());
    }
    Ok(())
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
    fn tightened_settings_divide_three_tolerances_and_the_largest_step() {
        let tight = SETTINGS.tightened(2.0, 4.0);
        assert_eq!((tight.reltol, tight.abstol, tight.trtol, tight.steps), (2.5e-4, 5e-13, 0.25, 400.0));
        assert_eq!((tight.method, tight.vntol, tight.chgtol), (SETTINGS.method, SETTINGS.vntol, SETTINGS.chgtol));
        assert!(tight.options().contains("reltol=2.5e-4") && tight.options().contains("trtol=0.25"), "{}", tight.options());
    }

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

    // the nested tree of tests/cases, copied where a test may change it
    fn nested() -> (tempfile::TempDir, Vec<String>) {
        fn copy(from: &Path, to: &Path) {
            std::fs::create_dir_all(to).unwrap();
            for entry in std::fs::read_dir(from).unwrap() {
                let entry = entry.unwrap();
                if entry.file_type().unwrap().is_dir() {
                    copy(&entry.path(), &to.join(entry.file_name()));
                } else {
                    std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
                }
            }
        }
        let folder = tempfile::tempdir().unwrap();
        copy(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models/nested"), folder.path());
        let cards = section(&folder.path().join("models.lib.spice"), "tt").unwrap();
        (folder, cards)
    }

    #[test]
    fn nested_includes_are_followed_from_their_own_folder() {
        let (folder, cards) = nested();
        let files = model_files(&cards).unwrap();
        let names: Vec<String> = files.iter().map(|file| file.path.strip_prefix(folder.path()).unwrap().display().to_string()).collect();
        assert_eq!(names, ["corners/tt.spice", "corners/../fets/nfet.spice", "corners/../all.spice", "corners/../sections.spice", "corners/../params/typical.spice"]);
        assert!(files[4].text.contains("sheet_typical"));
    }

    #[test]
    fn a_changed_nested_file_changes_the_digest() {
        let (folder, cards) = nested();
        let before = models_digest(&cards).unwrap();
        let deep = folder.path().join("params/typical.spice");
        std::fs::write(&deep, ".param sheet_typical=121\n").unwrap();
        let after = models_digest(&cards).unwrap();
        assert_ne!(before, after);
        std::fs::write(&deep, ".param sheet_typical=120\n").unwrap();
        assert_eq!(before, models_digest(&cards).unwrap());

        // a section that is never called may change freely
        std::fs::write(folder.path().join("params/fast.spice"), ".param sheet_fast=90\n").unwrap();
        assert_eq!(before, models_digest(&cards).unwrap());
    }

    #[test]
    fn a_missing_nested_include_or_section_fails() {
        let (folder, cards) = nested();
        std::fs::remove_file(folder.path().join("fets/nfet.spice")).unwrap();
        let error = format!("{:#}", models_digest(&cards).unwrap_err());
        assert!(error.contains("fets/nfet.spice") && error.contains("corners/tt.spice"), "{error}");

        let (folder, cards) = nested();
        std::fs::write(folder.path().join("all.spice"), ".option scale=1.0u\n.lib \"sections.spice\" slow\n").unwrap();
        let error = format!("{:#}", models_digest(&cards).unwrap_err());
        assert!(error.contains("section slow"), "{error}");

        let (folder, cards) = nested();
        std::fs::write(folder.path().join("all.spice"), ".include\n").unwrap();
        assert!(model_files(&cards).is_err());
    }

    #[test]
    fn a_tree_start_up_line_that_the_decks_lack_fails() {
        let (folder, _) = nested();
        let spinit = folder.path().join("spinit");
        check_spinit(&spinit).unwrap();
        std::fs::write(&spinit, "set ngbehavior=hsa\nset ng_nomodcheck\nset ngbehavior=ps\n").unwrap();
        assert!(check_spinit(&spinit).unwrap_err().to_string().contains("ngbehavior=ps"));
        std::fs::write(&spinit, "* nothing\n").unwrap();
        assert!(check_spinit(&spinit).is_err());
        std::fs::remove_file(&spinit).unwrap();
        assert!(check_spinit(&spinit).is_err());
    }

    #[test]
    fn devices_are_the_instantiated_subcircuits() {
        let netlist = "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt ad=0.2 w=1\nR0 a b 10\n";
        let found: Vec<String> = devices(netlist).into_iter().collect();
        assert_eq!(found, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    }
}
