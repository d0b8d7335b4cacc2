// The paths stage: mapping

use crate::characterise::library;
use crate::characterise::planned::Plan;
use crate::liberty::{self, Group, function};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

// The Yosys scripts that map the design, and the register design, onto one library
pub const TEMPLATE: &str = "templates/yosys/map.ys";
pub const REGISTER_TEMPLATE: &str = "templates/yosys/register.ys";

// words with which ABC refuses a library or stops on a failed assertion, printed on lines of their own
const ABC_COMPLAINTS: [&str; 2] = ["cannot be used", "Assertion"];

// Verilog words that can stand before a name and an opening parenthesis without placing a cell
const KEYWORDS: [&str; 37] = [
    "module", "macromodule", "primitive", "task", "function", "automatic", "signed", "integer", "real", "realtime", "time", "and", "nand", "or", "nor", "xor",
    "xnor", "buf", "not", "bufif0", "bufif1", "notif0", "notif1", "nmos", "pmos", "cmos", "rnmos", "rpmos", "rcmos", "tran", "rtran", "tranif0", "tranif1",
    "rtranif0", "rtranif1", "pullup", "pulldown",
];

pub fn folder(out: &Path, corner: &str) -> PathBuf {
    out.join("paths").join(corner)
}

// one cell instance of a mapped netlist or a design
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub line: usize,
}

// a design with a register, as read before mapping
#[derive(Clone, Debug)]
pub struct Register {
    pub design: PathBuf,
    pub top: String,
    pub placed: Vec<Instance>,
    // names that occur where no cell is placed, with their counts
    strays: BTreeMap<String, usize>,
}

// Map the profile's design, and its register design where it names one, onto the direct library of every corner of
// the plan. Every library is tried, and the stage fails at the end with each library that did not map.
pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    let design = plan
        .profile
        .designs
        .map
        .as_ref()
        .with_context(|| format!("profile {} names no design to map; add [designs] map and run the plan stage again", plan.profile.name))?;
    if !root.join(design).is_file() {
        bail!("the design {} that profile {} names is missing", design.display(), plan.profile.name);
    }
    let top = top_name(design)?;
    let template = crate::files::read(&root.join(TEMPLATE))?;

    // read the register design
    let register = match &plan.profile.designs.register {
        Some(path) => {
            if !root.join(path).is_file() {
                bail!("the register design {} that profile {} names is missing", path.display(), plan.profile.name);
            }
            let register = Register::read(root, path)?;
            if register.top == top {
                let names = format!("{} and {}", design.display(), path.display());
                bail!("the designs {names} of profile {} share the name {top}, and each netlist is named after its design", plan.profile.name);
            }
            Some((register, crate::files::read(&root.join(REGISTER_TEMPLATE))?))
        }
        None => None,
    };

    // every corner must have its library
    let missing: Vec<String> = plan
        .corners
        .iter()
        .map(|corner| library::path(&plan.folder(root), &corner.name))
        .filter(|path| !path.is_file())
        .map(|path| relative(root, &path))
        .collect();
    if !missing.is_empty() {
        bail!("the liberty stage wrote no library at {} of {} corners of the plan: {} missing; run the liberty stage first", missing.len(), plan.corners.len(), missing.join(", "));
    }

    // map onto each library
    let mut failures = Vec::new();
    let mut register_failures = Vec::new();
    for corner in &plan.corners {
        let name = library::library_name(&corner.name);
        match map(root, &plan.folder(root), &template, design, &top, &corner.name) {
            Ok(counts) => println!("paths: {name} maps {top} onto {}", summary(&counts)),
            Err(error) => {
                println!("paths: {name} does not map {top}");
                failures.push(format!("{error:#}"));
            }
        }

        // map the register design
        let Some((register, register_template)) = &register else { continue };
        match map_register(root, &plan.folder(root), register_template, register, &corner.name) {
            Ok(Some(counts)) => println!("paths: {name} maps {} onto {}", register.top, summary(&counts)),
            Ok(None) => println!("paths: {name} holds no flip-flop, so {} is not mapped onto it", register.top),
            Err(error) => {
                println!("paths: {name} does not map {}", register.top);
                register_failures.push(format!("{error:#}"));
            }
        }
    }

    // name every library that did not map
    let mut causes = Vec::new();
    if !failures.is_empty() {
        causes.push(format!("Yosys does not map {top} onto {} of {} direct libraries:\n  {}", failures.len(), plan.corners.len(), failures.join("\n  ")));
    }
    if let Some((register, _)) = &register
        && !register_failures.is_empty()
    {
        causes.push(format!(
            "Yosys does not map {} onto {} of {} direct libraries:\n  {}",
            register.top,
            register_failures.len(),
            plan.corners.len(),
            register_failures.join("\n  ")
        ));
    }
    if !causes.is_empty() {
        bail!("{}", causes.join("\n"));
    }
    Ok(())
}

// a design's top module, named as its file
fn top_name(design: &Path) -> Result<String> {
    design
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .with_context(|| format!("the design {} names no file", design.display()))
}

// cell counts as printed: 46 cells (21 and2_1, 25 clkinv_8)
fn summary(counts: &BTreeMap<String, usize>) -> String {
    let total: usize = counts.values().sum();
    let each: Vec<String> = counts.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
    format!("{total} cells ({})", each.join(", "))
}

// the files of one Yosys run under the profile's paths/CORNER
struct Files {
    script: PathBuf,
    log: PathBuf,
    netlist: PathBuf,
}

impl Files {
    fn new(out: &Path, script: &str, log: &str, top: &str) -> Files {
        Files { script: out.join(script), log: out.join(log), netlist: out.join(format!("{top}.v")) }
    }
}

// the library of one corner, parsed, with its name and path as messages give them
fn read_library(root: &Path, out_folder: &Path, corner: &str) -> Result<(Group, String, String)> {
    let liberty_path = library::path(out_folder, corner);
    let name = format!("{} ({})", library::library_name(corner), relative(root, &liberty_path));
    let library = liberty::parse::parse_file(&liberty_path).with_context(|| format!("{name} cannot be read"))?;
    Ok((library, name, relative(root, &liberty_path)))
}

// Map the design onto one corner's library, keep the script, log and netlist under the profile's paths/CORNER, and count
// the cells of the netlist.
pub fn map(root: &Path, out_folder: &Path, template: &str, design: &Path, top: &str, corner: &str) -> Result<BTreeMap<String, usize>> {
    let files = Files::new(&folder(out_folder, corner), "map.ys", "yosys.log", top);
    clear(&files)?;
    let (library, name, liberty_path) = read_library(root, out_folder, corner)?;
    let cells: BTreeSet<String> = liberty::read::cell_names(&library).into_iter().collect();

    let values = [("design", design.display().to_string()), ("top", top.to_string()), ("liberty", liberty_path)];
    let found = synthesise(root, &files, template, values, &library, &name)?;
    check(&found, &cells).with_context(|| format!("{name}: the mapped netlist {}", relative(root, &files.netlist)))
}

// Map the register design onto one corner's library as map does, after dfflibmap, and check that every flip-flop the
// design places is in the netlist. A library without a flip-flop gives None and is not mapped.
pub fn map_register(root: &Path, out_folder: &Path, template: &str, register: &Register, corner: &str) -> Result<Option<BTreeMap<String, usize>>> {
    let files = Files::new(&folder(out_folder, corner), "register.ys", "register.log", &register.top);
    clear(&files)?;
    let (library, name, liberty_path) = read_library(root, out_folder, corner)?;
    let cells: BTreeSet<String> = liberty::read::cell_names(&library).into_iter().collect();

    // find the library's flip-flops
    let flops = flip_flops(&library).with_context(|| format!("{name} cannot be read"))?;
    if flops.is_empty() {
        return Ok(None);
    }
    let expected = register.flops(&cells, &flops).with_context(|| format!("{name}: the design {}", register.design.display()))?;

    // map and check the netlist
    let values = [("design", register.design.display().to_string()), ("top", register.top.clone()), ("liberty", liberty_path)];
    let found = synthesise(root, &files, template, values, &library, &name)?;
    let netlist = relative(root, &files.netlist);
    let counts = check(&found, &cells).with_context(|| format!("{name}: the mapped netlist {netlist}"))?;
    check_flops(&found, &expected).with_context(|| format!("{name}: the mapped netlist {netlist}"))?;
    Ok(Some(counts))
}

// remove the last run's files
fn clear(files: &Files) -> Result<()> {
    for stale in [&files.netlist, &files.log, &files.script] {
        if stale.exists() {
            std::fs::remove_file(stale).with_context(|| format!("cannot remove {}", stale.display()))?;
        }
    }
    Ok(())
}

// Fill a template, run Yosys on it and read the cell instances of the netlist it wrote. Yosys's errors fail with what
// the library lacks of what ABC needs.
fn synthesise(root: &Path, files: &Files, template: &str, values: [(&str, String); 3], library: &Group, name: &str) -> Result<Vec<Instance>> {
    // write the script
    let partial = hidden(&files.netlist)?;
    let mut values: BTreeMap<&str, String> = values.into();
    values.insert("netlist", relative(root, &partial));
    crate::files::write(&files.script, &crate::spice::render(template, &values)?)?;

    // run Yosys
    let status = yosys(root, &files.script, &files.log)?;
    let text = crate::files::read(&files.log)?;
    let errors = error_lines(&text);
    if !status.success() || !errors.is_empty() {
        if partial.exists() {
            std::fs::remove_file(&partial).with_context(|| format!("cannot remove {}", partial.display()))?;
        }
        let mut cause = format!("{name}: Yosys ended with {status}");
        if !errors.is_empty() {
            cause += &format!(" ({})", errors.join("; "));
        }
        let lacking = lacks(library).with_context(|| format!("{name}: the functions of its cells cannot be read"))?;
        if !lacking.is_empty() {
            cause += &format!(". The library lacks {}, and ABC maps only onto a library with an inverter, a buffer and a two-input AND or OR gate among three functions or more", lacking.join(" and "));
        }
        bail!("{cause}. See {}", relative(root, &files.log));
    }

    // read the netlist
    if !partial.is_file() {
        bail!("{name}: Yosys wrote no netlist. See {}", relative(root, &files.log));
    }
    std::fs::rename(&partial, &files.netlist).with_context(|| format!("cannot rename {} to {}", partial.display(), files.netlist.display()))?;
    let text = crate::files::read(&files.netlist)?;
    instances(&text).with_context(|| format!("{name}: the mapped netlist {} cannot be read", relative(root, &files.netlist)))
}

// Yosys's ABC hangs on this machine where TERM is unset or dumb and TMPDIR is a long path, so both are set on the
// command. Its output and ABC's go to one log, in the order written.
fn yosys(root: &Path, script: &Path, log: &Path) -> Result<ExitStatus> {
    let partial = hidden(log)?;
    let file = std::fs::File::create(&partial).with_context(|| format!("cannot write {}", partial.display()))?;
    let status = Command::new("yosys")
        .arg("-s")
        .arg(relative(root, script))
        .current_dir(root)
        .env("TMPDIR", "/tmp")
        .env("TERM", "xterm")
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file)
        .status()
        .context("cannot start yosys")?;
    std::fs::rename(&partial, log).with_context(|| format!("cannot rename {} to {}", partial.display(), log.display()))?;
    Ok(status)
}

// a file's temporary name beside it
fn hidden(path: &Path) -> Result<PathBuf> {
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?.to_string_lossy().to_string();
    Ok(path.with_file_name(format!(".{name}.{}.part", std::process::id())))
}

fn relative(root: &Path, path: &Path) -> String {
    path.strip_prefix(root).unwrap_or(path).display().to_string()
}

// Yosys's ERROR lines, ABC's own error lines and ABC's complaints about a library
pub fn error_lines(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|line| {
            let own = line.strip_prefix("ABC: ").unwrap_or(line);
            own.starts_with("ERROR") || own.starts_with("Error") || ABC_COMPLAINTS.iter().any(|words| own.contains(words))
        })
        .map(str::to_string)
        .collect()
}

// Read the cell instances of a netlist that Yosys's write_verilog wrote. Any line that is not a comment, a module
// line, a declaration, a plain assignment or part of an instance fails the read.
pub fn instances(text: &str) -> Result<Vec<Instance>> {
    enum Place {
        Outside,
        Header,
        Body,
        Parameters(usize),
        Connections,
    }

    let mut found = Vec::new();
    let mut place = Place::Outside;
    let mut modules = 0;
    let mut comment = false;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        let unreadable = || anyhow::anyhow!("line {number} cannot be read: {line:?}");

        // skip blank lines and comments
        if comment {
            comment = !line.contains("*/");
            continue;
        }
        if line.is_empty() || line.starts_with("//") {
            continue;
        }
        if line.starts_with("/*") {
            comment = !line.contains("*/");
            continue;
        }

        match place {
            Place::Outside => {
                if !line.starts_with("module ") {
                    return Err(unreadable());
                }
                modules += 1;
                place = if line.ends_with(");") { Place::Body } else { Place::Header };
            }
            Place::Header => {
                if line.ends_with(");") {
                    place = Place::Body;
                } else if !line.ends_with(',') {
                    return Err(unreadable());
                }
            }
            Place::Body => {
                let words: Vec<&str> = line.split_whitespace().collect();
                match words.as_slice() {
                    ["endmodule"] => place = Place::Outside,
                    [kind, ..] if ["input", "output", "inout", "wire"].contains(kind) && line.ends_with(';') => {}
                    ["assign", ..] => {
                        if !plain_assignment(line) {
                            bail!("line {number} assigns logic that is not mapped onto a cell: {line:?}");
                        }
                    }
                    [cell, "#("] => {
                        found.push(Instance { cell: unescape(cell), name: String::new(), line: number });
                        place = Place::Parameters(found.len() - 1);
                    }
                    [cell, name, "("] => {
                        found.push(Instance { cell: unescape(cell), name: unescape(name), line: number });
                        place = Place::Connections;
                    }
                    [cell, name, "();"] => found.push(Instance { cell: unescape(cell), name: unescape(name), line: number }),
                    _ => return Err(unreadable()),
                }
            }
            Place::Parameters(at) => {
                let words: Vec<&str> = line.split_whitespace().collect();
                match words.as_slice() {
                    [")", name, "("] => {
                        found[at].name = unescape(name);
                        place = Place::Connections;
                    }
                    _ if connection(line) => {}
                    _ => return Err(unreadable()),
                }
            }
            Place::Connections => {
                if line == ");" {
                    place = Place::Body;
                } else if !connection(line) {
                    return Err(unreadable());
                }
            }
        }
    }
    if comment {
        bail!("the netlist ends inside a comment");
    }
    if !matches!(place, Place::Outside) {
        bail!("the netlist ends inside a module");
    }
    if modules == 0 {
        bail!("the netlist holds no module");
    }
    Ok(found)
}

// a port or parameter line: .NAME(VALUE) with an optional comma
fn connection(line: &str) -> bool {
    let line = line.strip_suffix(',').unwrap_or(line);
    let Some(rest) = line.strip_prefix('.') else { return false };
    let Some((name, value)) = rest.split_once('(') else { return false };
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && value.ends_with(')')
}

// assign LEFT = RIGHT; where RIGHT is a signal, a constant or a concatenation of them, with no operator
fn plain_assignment(line: &str) -> bool {
    let Some(body) = line.strip_prefix("assign ").and_then(|rest| rest.strip_suffix(';')) else { return false };
    let Some((left, right)) = body.split_once(" = ") else { return false };
    let mut right = right.to_string();
    while let (Some(open), Some(close)) = (right.find('['), right.find(']')) {
        if close < open || !right[open + 1..close].chars().all(|c| c.is_ascii_digit() || c == ':') {
            return false;
        }
        right.replace_range(open..=close, "");
    }
    !left.trim().is_empty() && !right.trim().is_empty() && !right.contains(['~', '&', '|', '^', '?', '!', '+', '-', '*', '/', '<', '>', '=', '%', '(', ':'])
}

// an escaped Verilog name without its backslash
fn unescape(name: &str) -> String {
    name.strip_prefix('\\').unwrap_or(name).to_string()
}

// The cells of a mapped netlist, counted by name. A netlist without cells, with Yosys's own cells ($...) or with a
// cell that the library lacks fails.
pub fn check(found: &[Instance], cells: &BTreeSet<String>) -> Result<BTreeMap<String, usize>> {
    if found.is_empty() {
        bail!("holds no cell");
    }
    let named = |instance: &Instance| format!("{} ({} at line {})", instance.cell, instance.name, instance.line);
    let internal: Vec<String> = found.iter().filter(|instance| instance.cell.starts_with('$')).map(named).collect();
    if !internal.is_empty() {
        bail!("holds {} of Yosys's internal cells: {}", internal.len(), internal.join(", "));
    }
    let strangers: Vec<String> = found.iter().filter(|instance| !cells.contains(&instance.cell)).map(named).collect();
    if !strangers.is_empty() {
        bail!("holds {} cells that the library does not: {}", strangers.len(), strangers.join(", "));
    }
    let mut counts = BTreeMap::new();
    for instance in found {
        *counts.entry(instance.cell.clone()).or_insert(0) += 1;
    }
    Ok(counts)
}

// Every flip-flop that the design places must stand in the netlist under its own instance name, as the same cell.
pub fn check_flops(found: &[Instance], expected: &[Instance]) -> Result<()> {
    let mut lacking = Vec::new();
    for flop in expected {
        match found.iter().find(|instance| instance.name == flop.name) {
            Some(instance) if instance.cell == flop.cell => {}
            Some(instance) => lacking.push(format!("{} ({}), which is a {} at line {}", flop.cell, flop.name, instance.cell, instance.line)),
            None => lacking.push(format!("{} ({})", flop.cell, flop.name)),
        }
    }
    if !lacking.is_empty() {
        bail!("lacks {} of the {} flip-flops that the design places: {}", lacking.len(), expected.len(), lacking.join(", "));
    }
    Ok(())
}

// The library's cells with an ff group. Every cell is read with the project's own reader, so a cell that it cannot
// read fails here rather than in Yosys.
pub fn flip_flops(library: &Group) -> Result<BTreeSet<String>> {
    let header = liberty::read::header(library)?;
    let mut flops = BTreeSet::new();
    for name in liberty::read::cell_names(library) {
        let cell = liberty::read::cell(library, &header, &name)?;
        if cell.ff.is_some_and(|storage| storage.kind == "ff") {
            flops.insert(name);
        }
    }
    Ok(flops)
}

impl Register {
    pub fn read(root: &Path, design: &Path) -> Result<Register> {
        let text = crate::files::read(&root.join(design))?;
        let (placed, strays) = placed(&text).with_context(|| format!("the register design {} cannot be read", design.display()))?;
        Ok(Register { design: design.to_path_buf(), top: top_name(design)?, placed, strays })
    }

    // The flip-flops of the library that the design places. The design must place at least one, every cell it places
    // must be in the library, and a flip-flop's name may appear nowhere but where it is placed.
    pub fn flops(&self, cells: &BTreeSet<String>, flops: &BTreeSet<String>) -> Result<Vec<Instance>> {
        let named = |instance: &Instance| format!("{} ({} at line {})", instance.cell, instance.name, instance.line);
        let strangers: Vec<String> = self.placed.iter().filter(|instance| !cells.contains(&instance.cell)).map(named).collect();
        if !strangers.is_empty() {
            bail!("places {} cells that the library does not hold: {}", strangers.len(), strangers.join(", "));
        }
        if let Some((flop, count)) = self.strays.iter().find(|(name, _)| flops.contains(*name)) {
            bail!("names {flop} {count} times where it does not place it, and only a placement is read");
        }
        let expected: Vec<Instance> = self.placed.iter().filter(|instance| flops.contains(&instance.cell)).cloned().collect();
        if expected.is_empty() {
            let list: Vec<&str> = flops.iter().map(String::as_str).collect();
            bail!("places none of the library's flip-flops ({})", list.join(", "));
        }
        Ok(expected)
    }
}

// one word or mark of a Verilog design
struct Token<'a> {
    text: &'a str,
    line: usize,
    name: bool,
}

// Split a design into tokens. Comments, strings and whitespace are dropped, an escaped name loses its backslash, and
// compiler directives, system names and numbers are kept as tokens that are not names.
fn tokens(text: &str) -> Result<Vec<Token<'_>>> {
    let bytes = text.as_bytes();
    let mut found = Vec::new();
    let mut line = 1;
    let mut at = 0;
    let word = |byte: u8| byte.is_ascii_alphanumeric() || byte == b'_' || byte == b'$';
    while at < bytes.len() {
        let start = at;
        let byte = bytes[at];
        match byte {
            b'\n' => {
                line += 1;
                at += 1;
            }
            _ if byte.is_ascii_whitespace() => at += 1,
            b'/' if bytes.get(at + 1) == Some(&b'/') => {
                while at < bytes.len() && bytes[at] != b'\n' {
                    at += 1;
                }
            }
            b'/' if bytes.get(at + 1) == Some(&b'*') => {
                let Some(length) = text[at + 2..].find("*/") else { bail!("the design ends inside the comment that begins at line {line}") };
                line += text[at..at + 2 + length].matches('\n').count();
                at += length + 4;
            }
            b'"' => {
                at += 1;
                while at < bytes.len() && bytes[at] != b'"' && bytes[at] != b'\n' {
                    at += if bytes[at] == b'\\' { 2 } else { 1 };
                }
                if bytes.get(at) != Some(&b'"') {
                    bail!("the string at line {line} does not end on its line");
                }
                at += 1;
            }
            b'\\' => {
                at += 1;
                while at < bytes.len() && !bytes[at].is_ascii_whitespace() {
                    at += 1;
                }
                found.push(Token { text: &text[start + 1..at], line, name: true });
            }
            _ if byte.is_ascii_alphabetic() || byte == b'_' => {
                while at < bytes.len() && word(bytes[at]) {
                    at += 1;
                }
                found.push(Token { text: &text[start..at], line, name: true });
            }
            _ if byte.is_ascii_digit() || byte == b'\'' || byte == b'`' || byte == b'$' => {
                at += 1;
                while at < bytes.len() && (word(bytes[at]) || bytes[at] == b'\'' || bytes[at] == b'?') {
                    at += 1;
                }
                found.push(Token { text: &text[start..at], line, name: false });
            }
            _ if byte.is_ascii() => {
                at += 1;
                found.push(Token { text: &text[start..at], line, name: false });
            }
            _ => bail!("line {line} holds a character outside ASCII"),
        }
    }
    Ok(found)
}

// The cells that a design places, other than its own modules, and how often each name occurs other than as the cell
// of a placement. A placement is a cell name, optional parameters #(...), an instance name with an optional range and
// a parenthesised port list, and further instances of the same cell may follow after commas.
fn placed(text: &str) -> Result<(Vec<Instance>, BTreeMap<String, usize>)> {
    let tokens = tokens(text)?;
    let is = |at: usize, mark: &str| tokens.get(at).is_some_and(|token| !token.name && token.text == mark);
    let is_name = |at: usize| tokens.get(at).is_some_and(|token| token.name && !KEYWORDS.contains(&token.text));

    // skip from an opening mark to just past its closing one
    let past = |open: usize, opening: &str, closing: &str| -> Result<usize> {
        let mut depth = 0;
        for at in open..tokens.len() {
            if is(at, opening) {
                depth += 1;
            } else if is(at, closing) {
                depth -= 1;
                if depth == 0 {
                    return Ok(at + 1);
                }
            }
        }
        bail!("the {opening} at line {} is never closed", tokens[open].line)
    };

    // count names and find the design's own modules
    let mut names = BTreeMap::new();
    for token in tokens.iter().filter(|token| token.name) {
        *names.entry(token.text.to_string()).or_insert(0) += 1;
    }
    let modules: BTreeSet<&str> =
        tokens.windows(2).filter(|pair| ["module", "macromodule"].contains(&pair[0].text) && pair[1].name).map(|pair| pair[1].text).collect();

    // find the placements
    let mut found = Vec::new();
    let mut at = 0;
    while at < tokens.len() {
        if !is_name(at) || modules.contains(tokens[at].text) {
            at += 1;
            continue;
        }
        let cell = &tokens[at];
        let mut next = at + 1;
        if is(next, "#") && is(next + 1, "(") {
            next = past(next + 1, "(", ")")?;
        }
        let mut placements = Vec::new();
        loop {
            if !is_name(next) {
                break;
            }
            let name = &tokens[next];
            let mut open = next + 1;
            if is(open, "[") {
                open = past(open, "[", "]")?;
            }
            if !is(open, "(") {
                break;
            }
            placements.push(Instance { cell: cell.text.to_string(), name: name.text.to_string(), line: name.line });
            next = past(open, "(", ")")?;
            if !is(next, ",") {
                break;
            }
            next += 1;
        }
        if placements.is_empty() {
            at += 1;
        } else {
            found.extend(placements);
            *names.entry(cell.text.to_string()).or_insert(1) -= 1;
            at = next;
        }
    }
    names.retain(|_, count| *count > 0);
    Ok((found, names))
}

// What a library lacks of what ABC needs to map onto it, found with Yosys 0.69 on this machine: an inverter, a
// buffer, a two-input AND or OR gate (AND, NAND, OR, NOR, with or without an inverted input), and three distinct
// functions. Only combinational cells with one output and a function count.
pub fn lacks(library: &Group) -> Result<Vec<String>> {
    let mut functions = BTreeSet::new();
    for cell in library.all("cell") {
        if cell.all("ff").chain(cell.all("latch")).next().is_some() {
            continue;
        }
        let pins: Vec<&Group> = cell.all("pin").collect();
        let inputs: Vec<&str> = pins.iter().filter(|pin| pin.simple("direction") == Some("input")).filter_map(|pin| pin.name()).collect();
        let outputs: Vec<&Group> = pins.iter().copied().filter(|pin| pin.simple("direction") == Some("output")).collect();
        let [output] = outputs.as_slice() else { continue };
        let Some(text) = output.simple("function") else { continue };
        if output.simple("three_state").is_some() {
            continue;
        }

        // truth table, first input as the lowest bit
        let expression = function::parse(text).with_context(|| format!("in {}", output.place()))?;
        let mut table = Vec::new();
        for row in 0..1usize << inputs.len() {
            let levels: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(bit, name)| (name.to_string(), row >> bit & 1 == 1)).collect();
            table.push(expression.eval(&levels).with_context(|| format!("in {}", output.place()))?);
        }
        functions.insert(table);
    }

    // what is missing
    let has = |wanted: &dyn Fn(&Vec<bool>) -> bool| functions.iter().any(wanted);
    let mut missing = Vec::new();
    if !has(&|table| *table == [true, false]) {
        missing.push("an inverter".to_string());
    }
    if !has(&|table| *table == [false, true]) {
        missing.push("a buffer".to_string());
    }
    if !has(&|table| table.len() == 4 && [1, 3].contains(&table.iter().filter(|level| **level).count())) {
        missing.push("a two-input AND or OR gate".to_string());
    }
    if functions.len() < 3 {
        missing.push(format!("a third function (it holds {})", functions.len()));
    }
    Ok(missing)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAPPED: &str = "/* Generated by Yosys 0.69 */

module sample_map(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire [1:0] _0_;
  lib_nand2 _1_ (
    .A(a),
    .B(b),
    .Y(_0_[0])
  );
  lib_inv _2_ (
    .A(_0_[0]),
    .Y(y)
  );
  assign _0_[1] = 1'h0;
endmodule
";

    fn cells() -> BTreeSet<String> {
        ["lib_inv", "lib_nand2", "lib_buf"].map(str::to_string).into()
    }

    #[test]
    fn a_mapped_netlist_gives_its_cells() {
        let found = instances(MAPPED).unwrap();
        let names: Vec<(&str, &str, usize)> = found.iter().map(|instance| (instance.cell.as_str(), instance.name.as_str(), instance.line)).collect();
        assert_eq!(names, [("lib_nand2", "_1_", 11), ("lib_inv", "_2_", 16)]);
        let counts = check(&found, &cells()).unwrap();
        assert_eq!(counts, BTreeMap::from([("lib_inv".to_string(), 1), ("lib_nand2".to_string(), 1)]));
    }

    #[test]
    fn a_cell_outside_the_library_fails() {
        let text = MAPPED.replace("lib_inv _2_", "lib_clkinv _2_");
        let error = check(&instances(&text).unwrap(), &cells()).unwrap_err().to_string();
        assert!(error.contains("lib_clkinv (_2_ at line 16)") && error.contains("library does not"), "{error}");
    }

    #[test]
    fn an_internal_cell_fails() {
        let text = MAPPED.replace("lib_nand2 _1_ (", "\\$_AND_  _1_ (");
        let error = check(&instances(&text).unwrap(), &cells()).unwrap_err().to_string();
        assert!(error.contains("$_AND_ (_1_ at line 11)") && error.contains("internal"), "{error}");
    }

    #[test]
    fn an_internal_cell_with_parameters_fails() {
        let text = MAPPED.replace("lib_nand2 _1_ (", "\\$lut #(\n    .LUT(4'h8),\n    .WIDTH(32'd2)\n  ) _1_ (");
        let found = instances(&text).unwrap();
        assert_eq!((found[0].cell.as_str(), found[0].name.as_str()), ("$lut", "_1_"));
        assert!(check(&found, &cells()).is_err());
    }

    #[test]
    fn a_netlist_without_cells_fails() {
        let text = "module empty(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n";
        let found = instances(text).unwrap();
        assert!(found.is_empty());
        assert!(check(&found, &cells()).unwrap_err().to_string().contains("no cell"));
    }

    #[test]
    fn a_garbled_netlist_fails() {
        let garbled = [
            (MAPPED.replace("    .B(b),", "    B b"), "line 13"),
            (MAPPED.replace("lib_inv _2_ (", "lib_inv _2_"), "line 16"),
            (MAPPED.replace("  wire b;", "  always @(posedge a) y <= b;"), "line 7"),
            (MAPPED.replace("module sample_map", "modle sample_map"), "line 3"),
        ];
        for (text, place) in garbled {
            let error = instances(&text).unwrap_err().to_string();
            assert!(error.contains(place), "{error}");
        }
    }

    #[test]
    fn a_truncated_or_empty_netlist_fails() {
        let cut = &MAPPED[..MAPPED.find("  lib_inv").unwrap()];
        assert!(instances(cut).unwrap_err().to_string().contains("inside a module"));
        assert!(instances("").unwrap_err().to_string().contains("no module"));
        assert!(instances("/* Generated by Yosys\n").is_err());
    }

    #[test]
    fn logic_left_in_an_assignment_fails() {
        for logic in ["a & b", "~a", "a ? b : 1'h0", "a ^ b"] {
            let text = MAPPED.replace("assign _0_[1] = 1'h0;", &format!("assign _0_[1] = {logic};"));
            assert!(instances(&text).unwrap_err().to_string().contains("not mapped"), "{logic}");
        }
        for plain in ["a", "1'h1", "{ a, b }", "_0_[0]"] {
            let text = MAPPED.replace("assign _0_[1] = 1'h0;", &format!("assign _0_[1] = {plain};"));
            assert!(instances(&text).is_ok(), "{plain}");
        }
    }

    #[test]
    fn error_lines_are_yosys_and_abc_errors() {
        let log = "ABC: Warning: The network is combinational.\nLibrary with only 2 cell classes cannot be used.\nABC: Error: Current library is not available.\nERROR: ABC script did not complete successfully\nWarning: ABC: Merged scl conversion failed\n";
        assert_eq!(
            error_lines(log),
            ["Library with only 2 cell classes cannot be used.", "ABC: Error: Current library is not available.", "ERROR: ABC script did not complete successfully"]
        );
        assert!(error_lines("ABC: + &nf\nABC RESULTS: lib_inv cells: 5\n").is_empty());
    }

    // a library of the named one-output cells
    fn library(cells: &[(&str, &[&str], &str)]) -> Group {
        let mut text = String::from("library (\"test\") {\n");
        for (name, inputs, function) in cells {
            text += &format!("  cell (\"{name}\") {{\n");
            for input in *inputs {
                text += &format!("    pin (\"{input}\") {{\n      direction : \"input\";\n    }}\n");
            }
            text += &format!("    pin (\"Y\") {{\n      direction : \"output\";\n      function : \"{function}\";\n    }}\n  }}\n");
        }
        liberty::parse::parse(&(text + "}\n")).unwrap()
    }

    const INVERTER: (&str, &[&str], &str) = ("inv", &["A"], "!A");
    const BUFFER: (&str, &[&str], &str) = ("buf", &["A"], "A");
    const NAND: (&str, &[&str], &str) = ("nand2", &["A", "B"], "!(A&B)");
    const NOR: (&str, &[&str], &str) = ("nor2", &["A", "B"], "!(A|B)");
    const XOR: (&str, &[&str], &str) = ("xor2", &["A", "B"], "A^B");
    const A2BB2OI: (&str, &[&str], &str) = ("a2bb2oi", &["A1_N", "A2_N", "B1", "B2"], "!((!A1_N&!A2_N)|(B1&B2))");

    #[test]
    fn a_library_of_inverter_buffer_and_nand_lacks_nothing() {
        assert!(lacks(&library(&[INVERTER, BUFFER, NAND])).unwrap().is_empty());
        assert!(lacks(&library(&[NOR, A2BB2OI, BUFFER, INVERTER])).unwrap().is_empty());
    }

    #[test]
    fn a_library_without_a_buffer_lacks_it() {
        assert_eq!(lacks(&library(&[INVERTER, NAND, NOR])).unwrap(), ["a buffer"]);
        assert_eq!(lacks(&library(&[INVERTER, NAND])).unwrap(), ["a buffer", "a third function (it holds 2)"]);
    }

    #[test]
    fn a_library_without_a_two_input_gate_lacks_it() {
        assert_eq!(lacks(&library(&[INVERTER, BUFFER])).unwrap(), ["a two-input AND or OR gate", "a third function (it holds 2)"]);
        assert_eq!(lacks(&library(&[INVERTER, BUFFER, A2BB2OI])).unwrap(), ["a two-input AND or OR gate"]);
        assert_eq!(lacks(&library(&[INVERTER, BUFFER, XOR])).unwrap(), ["a two-input AND or OR gate"]);
        assert_eq!(lacks(&library(&[BUFFER, NAND, NOR])).unwrap(), ["an inverter"]);
    }

    #[test]
    fn cells_of_one_function_count_once() {
        let second_nand = ("nand2_2", &["A", "B"][..], "!(B&A)");
        assert_eq!(lacks(&library(&[INVERTER, NAND, second_nand])).unwrap(), ["a buffer", "a third function (it holds 2)"]);
    }

    #[test]
    fn a_garbled_function_fails() {
        assert!(lacks(&library(&[INVERTER, BUFFER, ("bad", &["A", "B"], "A&&|B")])).is_err());
        assert!(lacks(&library(&[INVERTER, BUFFER, ("stray", &["A"], "A&C")])).is_err());
    }

    const FLOP: &str = "sky130_fd_sc_hd__sdfrtp_4";

    // A root of its own with the register template and both sample designs, and a plan of the wide sample whose one
    // corner takes its direct library from tests/cases/liberty (None leaves it without one)
    fn register_root(source: Option<&str>) -> (tempfile::TempDir, Plan) {
        let project = Path::new(env!("CARGO_MANIFEST_DIR"));
        let scratch = tempfile::tempdir().unwrap();
        let root = scratch.path();
        for file in [TEMPLATE, REGISTER_TEMPLATE, "designs/sample_map.v", "designs/sample_register.v"] {
            std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
            std::fs::copy(project.join(file), root.join(file)).unwrap();
        }
        let profile: crate::profile::Profile = toml::from_str(include_str!("../../profiles/sample-wide.toml")).unwrap();
        let plan = Plan {
            profile,
            header: liberty::Header::default(),
            corners: vec![crate::profile::Corner::new("tt", 1.8, 25.0)],
            checked: vec![],
            cells: vec![],
            axes: vec![],
        };
        if let Some(source) = source {
            let target = library::path(&plan.folder(root), "tt_025C_1v80");
            std::fs::create_dir_all(target.parent().unwrap()).unwrap();
            std::fs::copy(project.join("tests/cases/liberty").join(format!("{source}.lib")), target).unwrap();
        }
        (scratch, plan)
    }

    // map the sample register design onto the one corner's library
    fn map_sample_register(root: &Path, plan: &Plan) -> Result<Option<BTreeMap<String, usize>>> {
        let register = Register::read(root, Path::new("designs/sample_register.v")).unwrap();
        let template = crate::files::read(&root.join(REGISTER_TEMPLATE)).unwrap();
        map_register(root, &plan.folder(root), &template, &register, "tt_025C_1v80")
    }

    #[test]
    fn a_library_with_a_flip_flop_maps_the_register_design() {
        println!("running the paths stage on inverter_buffer_and_scan_flop.lib");
        let (scratch, plan) = register_root(Some("inverter_buffer_and_scan_flop"));
        run(scratch.path(), &plan).unwrap();
        let counts = map_sample_register(scratch.path(), &plan).unwrap().unwrap();
        assert_eq!(counts.get(FLOP), Some(&1));
        assert!(counts.keys().all(|cell| [FLOP, "small_inv", "small_buf", "small_and2"].contains(&cell.as_str())), "{counts:?}");
        assert!(counts.len() > 1, "{counts:?}");

        // check the kept files
        let out = folder(&plan.folder(scratch.path()), "tt_025C_1v80");
        let script = crate::files::read(&out.join("register.ys")).unwrap();
        assert!(script.contains("read_liberty -lib build/sample-wide/lib/direct/tt_025C_1v80/valley_direct__tt_025C_1v80.lib"), "{script}");
        assert!(script.find("dfflibmap -liberty").unwrap() < script.find("abc -liberty").unwrap(), "{script}");
        let netlist = instances(&crate::files::read(&out.join("sample_register.v")).unwrap()).unwrap();
        assert!(netlist.iter().any(|instance| instance.cell == FLOP && instance.name == "state"), "{netlist:?}");
        assert!(out.join("register.log").is_file());
    }

    #[test]
    fn a_library_without_a_flip_flop_is_named_and_not_failed() {
        println!("running the paths stage on inverter_buffer_nand.lib, which holds no flip-flop");
        let (scratch, plan) = register_root(Some("inverter_buffer_nand"));
        run(scratch.path(), &plan).unwrap();
        let out = folder(&plan.folder(scratch.path()), "tt_025C_1v80");
        assert!(out.join("sample_map.v").is_file());
        assert!(!out.join("register.log").exists() && !out.join("sample_register.v").exists());
        assert_eq!(map_sample_register(scratch.path(), &plan).unwrap(), None);

        // the sample's own direct library, as the reader takes it
        let sample = liberty::parse::parse(include_str!("../../libs/valley_direct__tt_025C_1v80.lib")).unwrap();
        assert!(flip_flops(&sample).unwrap().is_empty());
    }

    #[test]
    fn a_profile_without_the_register_key_maps_no_register_design() {
        println!("running the paths stage without a register design");
        let (scratch, mut plan) = register_root(Some("inverter_buffer_and_scan_flop"));
        plan.profile.designs.register = None;
        std::fs::remove_file(scratch.path().join(REGISTER_TEMPLATE)).unwrap();
        run(scratch.path(), &plan).unwrap();
        assert!(!folder(&plan.folder(scratch.path()), "tt_025C_1v80").join("register.log").exists());
    }

    #[test]
    fn a_missing_register_design_fails() {
        println!("running the paths stage without its register design file");
        let (scratch, plan) = register_root(Some("inverter_buffer_and_scan_flop"));
        std::fs::remove_file(scratch.path().join("designs/sample_register.v")).unwrap();
        let error = format!("{:#}", run(scratch.path(), &plan).unwrap_err());
        assert!(error.contains("designs/sample_register.v") && error.contains("missing"), "{error}");
    }

    #[test]
    fn a_library_that_cannot_be_read_fails() {
        println!("mapping sample_register onto a library cut short, and onto one whose flip-flop lacks a supply pin");
        let (scratch, plan) = register_root(Some("inverter_buffer_and_scan_flop"));
        let path = library::path(&plan.folder(scratch.path()), "tt_025C_1v80");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        let error = format!("{:#}", map_sample_register(scratch.path(), &plan).unwrap_err());
        assert!(error.contains("valley_direct__tt_025C_1v80") && error.contains("cannot be read"), "{error}");

        // a cell that the reader refuses
        let flop = text.find(&format!("cell (\"{FLOP}\")")).unwrap();
        let broken = text[..flop].to_string() + &text[flop..].replacen("            related_power_pin : \"VPWR\";\n", "", 1);
        std::fs::write(&path, broken).unwrap();
        let error = format!("{:#}", map_sample_register(scratch.path(), &plan).unwrap_err());
        assert!(error.contains("cannot be read") && error.contains("related_power_pin"), "{error}");
    }

    #[test]
    fn a_register_library_that_abc_refuses_fails() {
        println!("mapping sample_register onto an inverter, an AND and the flip-flop, without a buffer");
        let (scratch, plan) = register_root(Some("inverter_buffer_and_scan_flop"));
        let path = library::path(&plan.folder(scratch.path()), "tt_025C_1v80");
        let text = std::fs::read_to_string(&path).unwrap();
        let (start, end) = (text.find("    cell (\"small_buf\")").unwrap(), text.find("    cell (\"small_and2\")").unwrap());
        std::fs::write(&path, text[..start].to_string() + &text[end..]).unwrap();
        let error = format!("{:#}", run(scratch.path(), &plan).unwrap_err());
        println!("{error}");
        assert!(error.contains("Yosys does not map sample_register onto 1 of 1 direct libraries"), "{error}");
        assert!(error.contains("Yosys ended with") && error.contains("lacks a buffer"), "{error}");
        assert!(!folder(&plan.folder(scratch.path()), "tt_025C_1v80").join("sample_register.v").exists());
    }

    const REGISTERED: &str = "module sample_register(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__sdfrtp_4 state (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(1'h1),
    .SCD(1'h0),
    .SCE(1'h0)
  );
endmodule
";

    #[test]
    fn a_netlist_without_the_flip_flop_fails() {
        let expected = [Instance { cell: FLOP.to_string(), name: "state".to_string(), line: 20 }];
        check_flops(&instances(REGISTERED).unwrap(), &expected).unwrap();

        let renamed = REGISTERED.replace(" state (", " _1_ (");
        let error = check_flops(&instances(&renamed).unwrap(), &expected).unwrap_err().to_string();
        assert!(error.contains("lacks 1 of the 1 flip-flops") && error.contains("sky130_fd_sc_hd__sdfrtp_4 (state)"), "{error}");

        let other = REGISTERED.replace("sky130_fd_sc_hd__sdfrtp_4 state", "small_buf state");
        let error = check_flops(&instances(&other).unwrap(), &expected).unwrap_err().to_string();
        assert!(error.contains("which is a small_buf at line 5"), "{error}");
    }

    fn flop_library() -> (BTreeSet<String>, BTreeSet<String>) {
        (["small_inv", "small_and2", FLOP].map(str::to_string).into(), [FLOP.to_string()].into())
    }

    #[test]
    fn the_register_design_places_its_flip_flop() {
        let text = include_str!("../../designs/sample_register.v");
        let (placed, _) = placed(text).unwrap();
        assert_eq!(placed, [Instance { cell: FLOP.to_string(), name: "state".to_string(), line: 20 }]);
        let register = Register::read(Path::new(env!("CARGO_MANIFEST_DIR")), Path::new("designs/sample_register.v")).unwrap();
        let (cells, flops) = flop_library();
        assert_eq!(register.top, "sample_register");
        assert_eq!(register.flops(&cells, &flops).unwrap(), placed);
    }

    #[test]
    fn placements_are_read_past_comments_parameters_and_ranges() {
        let text = "// lib_cell hidden (a);
module top (input a, output [1:0] y);
  /* lib_cell
  other (a); */
  wire w;
  lib_cell #(.N(2)) first (.A(a), .Y(w)), \\second[1] (.A(w), .Y(y[1]));
  lib_cell row [1:0] (.A(a));
  inner down (.a(a));
  and gate (w, a, a);
  assign y[0] = w;
endmodule
module inner (input a);
endmodule
";
        let (found, strays) = placed(text).unwrap();
        let read: Vec<(&str, &str, usize)> = found.iter().map(|instance| (instance.cell.as_str(), instance.name.as_str(), instance.line)).collect();
        assert_eq!(read, [("lib_cell", "first", 6), ("lib_cell", "second[1]", 6), ("lib_cell", "row", 7)]);
        assert!(!strays.contains_key("lib_cell") && strays.get("w") == Some(&5), "{strays:?}");
    }

    #[test]
    fn a_register_design_without_the_library_flip_flop_fails() {
        let (cells, flops) = flop_library();
        let register = |text: &str| {
            let (placed, strays) = placed(text).unwrap();
            Register { design: PathBuf::from("designs/test.v"), top: "test".to_string(), placed, strays }
        };
        let flop = format!("module test (input c, d, output q);\n  {FLOP} state (.CLK(c), .D(d), .Q(q));\nendmodule\n");

        // a cell that the library lacks
        let stranger = register(&flop.replace(FLOP, "sky130_fd_sc_hd__dfrtp_1"));
        let error = stranger.flops(&cells, &flops).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__dfrtp_1 (state at line 2)") && error.contains("does not hold"), "{error}");

        // no flip-flop at all
        let plain = register("module test (input a, output y);\n  small_inv one (.A(a), .Y(y));\nendmodule\n");
        let error = plain.flops(&cells, &flops).unwrap_err().to_string();
        assert!(error.contains("places none of the library's flip-flops"), "{error}");

        // a flip-flop named where it is not placed
        let stray = register(&(flop.clone() + &format!("module {FLOP} (input CLK);\nendmodule\n")));
        let error = stray.flops(&cells, &flops).unwrap_err().to_string();
        assert!(error.contains("names sky130_fd_sc_hd__sdfrtp_4 2 times where it does not place it"), "{error}");
    }

    #[test]
    fn a_garbled_register_design_fails() {
        for (text, words) in [
            ("module test (input a);\n  /* open\nendmodule\n", "inside the comment that begins at line 2"),
            ("module test (input a);\n  cell one (.A(a);\nendmodule\n", "never closed"),
            ("module test (input a);\n  $display(\"open);\nendmodule\n", "line 2 does not end"),
        ] {
            let error = placed(text).unwrap_err().to_string();
            assert!(error.contains(words), "{error}");
        }
    }
}
