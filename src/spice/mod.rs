// ngspice decks and sessions

pub mod cache;
pub mod card;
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
pub const FET_FILES: [&str; 5] = ["parameters_fet_", "parameters_res_", "parameters_cap_", "models_global.spice", "models_fet.spice"];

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
// netlist is defined in the FET model file or in a device file that the corner file includes, because those files
// take most of the time to load the models. The cards that are loaded are the kit's own, so the circuit is the one
// that the whole section gives.
pub fn model_cards(library: &Path, corner: &str, netlist: &str) -> Result<Vec<String>> {
    let cards = section(library, corner)?;
    let fets = library.parent().context("the model library has no folder")?.join("continuous/models_fet.spice");
    let defined: BTreeSet<String> = crate::files::read(&fets)?
        .lines()
        .filter_map(|line| line.strip_prefix(".subckt ").and_then(|rest| rest.split_whitespace().next()).map(str::to_lowercase))
        .collect();
    let used = devices(netlist);
    if used.is_empty() {
        return Ok(cards);
    }
    let others: BTreeSet<String> = used.iter().map(|device| device.to_lowercase()).filter(|device| !defined.contains(device)).collect();

    // find the devices that the corner file loads one by one
    let mut added = Vec::new();
    let mut place = None;
    if !others.is_empty() {
        let Some((at, path)) = cards.iter().enumerate().find_map(|(at, card)| corner_file(card).map(|path| (at, path))) else { return Ok(cards) };
        let own = corner_devices(&path).with_context(|| format!("the corner file of section {corner} of {}", library.display()))?;
        if others.iter().any(|device| !own.iter().any(|found| found.name == *device)) {
            return Ok(cards);
        }

        // put each mismatch file ahead of its pm3 file, whose model cards read the mismatch slope parameters
        for found in own.iter().filter(|found| others.contains(&found.name)) {
            added.extend([include(&found.mismatch), include(&found.model)]);
        }
        place = Some(at);
    }

    // keep the FET files, with the corner file's device files where the corner file stood
    let mut kept = Vec::new();
    for (at, card) in cards.into_iter().enumerate() {
        if place == Some(at) {
            kept.append(&mut added);
        }
        if !card.starts_with(".include") || FET_FILES.iter().any(|file| card.contains(&format!("/{file}"))) {
            kept.push(card);
        }
    }
    Ok(kept)
}

fn include(path: &Path) -> String {
    format!(".include \"{}\"", path.display())
}

// the file of an .include card when it lies in a folder named corners
fn corner_file(card: &str) -> Option<std::path::PathBuf> {
    let path = Path::new(card.strip_prefix(".include ")?.trim_matches('"'));
    (path.parent()?.file_name()? == "corners").then(|| path.to_path_buf())
}

// one device that a corner file loads by itself, with its model file and its mismatch parameters
#[derive(Clone, Debug, PartialEq)]
struct CornerDevice {
    name: String,
    model: std::path::PathBuf,
    mismatch: std::path::PathBuf,
}

// The devices of a corner file (corners/tt.spice) that it includes as sky130_fd_pr__DEVICE__tt.pm3.spice, each with
// its sky130_fd_pr__DEVICE__mismatch.corner.spice. Paths are taken from the corner file's folder.
fn corner_devices(path: &Path) -> Result<Vec<CornerDevice>> {
    let text = crate::files::read(path)?;
    let folder = path.parent().with_context(|| format!("{} has no folder", path.display()))?;
    let corner = path.file_stem().and_then(|stem| stem.to_str()).with_context(|| format!("{} has no corner name", path.display()))?;

    // list the includes and refuse any other line, which the subset would leave out
    let mut included = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match loads(line, Some(folder)) {
            Ok(Some((file, None))) => included.push(file),
            _ => bail!("{} line {}: {line:?} is not an .include of one file", path.display(), number + 1),
        }
    }

    // pair each model file with its mismatch file
    let name_of = |file: &Path| file.file_name().and_then(|name| name.to_str()).map(str::to_string);
    let mut found = Vec::new();
    for model in &included {
        let Some(device) = name_of(model).and_then(|name| name.strip_suffix(&format!("__{corner}.pm3.spice")).map(str::to_string)) else { continue };
        if !device.starts_with("sky130_fd_pr__") {
            continue;
        }
        let wanted = format!("{device}__mismatch.corner.spice");
        let Some(mismatch) = included.iter().find(|file| name_of(file).as_deref() == Some(wanted.as_str())) else {
            bail!("{} includes {} without {wanted}", path.display(), model.display());
        };
        let model_text = crate::files::read(model).with_context(|| format!("{} includes it", path.display()))?;
        crate::files::read(mismatch).with_context(|| format!("{} includes it", path.display()))?;
        let defines = model_text.lines().any(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(&device)
        });
        if !defines {
            bail!("{}, included by {}, defines no subcircuit {device}", model.display(), path.display());
        }
        found.push(CornerDevice { name: device.to_lowercase(), model: model.clone(), mismatch: mismatch.clone() });
    }
    Ok(found)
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

    // a tree of tests/cases/models, copied where a test may change it
    fn copied(name: &str) -> tempfile::TempDir {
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
        copy(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models").join(name), folder.path());
        folder
    }

    fn nested() -> (tempfile::TempDir, Vec<String>) {
        let folder = copied("nested");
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

    const PLAIN: &str = "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    const SPECIAL: &str = "X2 a b c d sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n";

    // the combined tree of tests/cases and the path of its library
    fn combined() -> (tempfile::TempDir, std::path::PathBuf) {
        let folder = copied("combined");
        let library = folder.path().join("lib/models.lib.spice");
        (folder, library)
    }

    // the cards with each include given by its file name
    fn names(cards: &[String]) -> Vec<String> {
        cards
            .iter()
            .map(|card| match card.strip_prefix(".include ") {
                Some(path) => Path::new(path.trim_matches('"')).file_name().unwrap().to_string_lossy().into_owned(),
                None => card.clone(),
            })
            .collect()
    }

    #[test]
    fn plain_fets_load_the_fet_files_of_the_section_alone() {
        let (_folder, library) = combined();
        let cards = model_cards(&library, "tt", PLAIN).unwrap();
        assert_eq!(names(&cards), [".param mc_mm_switch=0", "parameters_fet_tt.spice", "models_global.spice", "models_fet.spice"]);

        // the cards are the section's own, in its order
        let whole = section(&library, "tt").unwrap();
        let kept: Vec<String> = whole.into_iter().filter(|card| !card.contains("diodes") && !card.contains("corners/")).collect();
        assert_eq!(cards, kept);
    }

    #[test]
    fn a_special_nfet_loads_its_corner_files_and_not_the_rest() {
        let (folder, library) = combined();
        for corner in ["tt", "ss"] {
            let cards = model_cards(&library, corner, &format!("{PLAIN}{SPECIAL}")).unwrap();
            let pm3 = format!("sky130_fd_pr__special_nfet_01v8__{corner}.pm3.spice");
            assert_eq!(
                names(&cards),
                [".param mc_mm_switch=0", &format!("parameters_fet_{corner}.spice"), "models_global.spice", "models_fet.spice", "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice", &pm3]
            );
            assert!(cards[5].ends_with(&format!("lib/corners/../../ref/{pm3}\"")), "{}", cards[5]);
            assert!(!cards.iter().any(|card| card.contains("all.spice") || card.contains("nonfet") || card.contains("diodes")), "{cards:?}");

            // every file is found from the corner file's folder
            let files = model_files(&cards).unwrap();
            assert_eq!(files.len(), 5);
            assert!(files.iter().all(|file| file.path.starts_with(folder.path())));
        }
    }

    #[test]
    fn a_device_found_nowhere_loads_the_whole_section() {
        let (folder, library) = combined();
        let resistor = "X3 a b sky130_fd_pr__res_xhigh_po_0p35 l=1\n";
        for netlist in [format!("{PLAIN}{resistor}"), format!("{SPECIAL}{resistor}"), "X4 a b c d sky130_fd_pr__special_pfet_01v8_hvt w=1 l=1\n".to_string()] {
            assert_eq!(model_cards(&library, "tt", &netlist).unwrap(), section(&library, "tt").unwrap(), "{netlist}");
        }

        // a section without a corner file
        assert_eq!(model_cards(&library, "mc", SPECIAL).unwrap(), section(&library, "mc").unwrap());

        // the corner file is not read for plain FETs
        std::fs::remove_file(folder.path().join("lib/corners/tt.spice")).unwrap();
        assert_eq!(model_cards(&library, "tt", PLAIN).unwrap().len(), 4);
    }

    #[test]
    fn a_garbled_or_missing_corner_file_fails() {
        let failure = |change: &dyn Fn(&Path)| {
            let (folder, library) = combined();
            change(folder.path());
            format!("{:#}", model_cards(&library, "tt", SPECIAL).unwrap_err())
        };
        let corner = |root: &Path| root.join("lib/corners/tt.spice");

        let error = failure(&|root| std::fs::remove_file(corner(root)).unwrap());
        assert!(error.contains("section tt") && error.contains("corners/tt.spice"), "{error}");

        let error = failure(&|root| std::fs::write(corner(root), "* tt corner\n.include\n").unwrap());
        assert!(error.contains("tt.spice line 2"), "{error}");

        let error = failure(&|root| std::fs::write(corner(root), "* tt corner\n+ vth0=0.45\n").unwrap());
        assert!(error.contains("tt.spice line 2") && error.contains("vth0"), "{error}");

        let error = failure(&|root| std::fs::write(corner(root), ".lib \"all.spice\" tt\n").unwrap());
        assert!(error.contains("tt.spice line 1"), "{error}");

        let error = failure(&|root| std::fs::write(corner(root), b"* tt corner\n\xff\xfe\n").unwrap());
        assert!(error.contains("corners/tt.spice"), "{error}");

        // a model file without its mismatch file, missing, or defining another device
        let error = failure(&|root| std::fs::write(corner(root), ".include \"../../ref/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice\"\n").unwrap());
        assert!(error.contains("without sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"), "{error}");

        let error = failure(&|root| std::fs::remove_file(root.join("ref/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice")).unwrap());
        assert!(error.contains("special_nfet_01v8__tt.pm3.spice"), "{error}");

        let error = failure(&|root| std::fs::write(root.join("ref/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"), ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n").unwrap());
        assert!(error.contains("defines no subcircuit sky130_fd_pr__special_nfet_01v8"), "{error}");
    }
}
