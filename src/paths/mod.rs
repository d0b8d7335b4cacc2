// The paths stage: mapping

use crate::characterise::library;
use crate::characterise::planned::Plan;
use crate::liberty::{self, Group, function};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

// The Yosys script that maps the design onto one library
pub const TEMPLATE: &str = "templates/yosys/map.ys";

// words with which ABC refuses a library or stops on a failed assertion, printed on lines of their own
const ABC_COMPLAINTS: [&str; 2] = ["cannot be used", "Assertion"];

pub fn folder(out: &Path, corner: &str) -> PathBuf {
    out.join("paths").join(corner)
}

// one cell instance of a mapped netlist
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub line: usize,
}

// Map the profile's design onto the direct library of every corner of the plan. Every library is tried, and the
// stage fails at the end with each library that did not map.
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
    let top = design
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .with_context(|| format!("the design {} names no file", design.display()))?;
    let template = crate::files::read(&root.join(TEMPLATE))?;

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
    for corner in &plan.corners {
        match map(root, &plan.folder(root), &template, design, &top, &corner.name) {
            Ok(counts) => {
                let total: usize = counts.values().sum();
                let each: Vec<String> = counts.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
                println!("paths: {} maps {top} onto {total} cells ({})", library::library_name(&corner.name), each.join(", "));
            }
            Err(error) => {
                println!("paths: {} does not map {top}", library::library_name(&corner.name));
                failures.push(format!("{error:#}"));
            }
        }
    }
    if !failures.is_empty() {
        bail!("Yosys does not map {top} onto {} of {} direct libraries:\n  {}", failures.len(), plan.corners.len(), failures.join("\n  "));
    }
    Ok(())
}

// Map the design onto one corner's library, keep the script, log and netlist under the profile's paths/CORNER, and count
// the cells of the netlist.
pub fn map(root: &Path, out_folder: &Path, template: &str, design: &Path, top: &str, corner: &str) -> Result<BTreeMap<String, usize>> {
    // clear the last run's files
    let out = folder(out_folder, corner);
    let netlist = out.join(format!("{top}.v"));
    let log = out.join("yosys.log");
    let script = out.join("map.ys");
    for stale in [&netlist, &log, &script] {
        if stale.exists() {
            std::fs::remove_file(stale).with_context(|| format!("cannot remove {}", stale.display()))?;
        }
    }

    // read the library
    let liberty_path = library::path(out_folder, corner);
    let name = format!("{} ({})", library::library_name(corner), relative(root, &liberty_path));
    let library = liberty::parse::parse_file(&liberty_path).with_context(|| format!("{name} cannot be read"))?;
    let cells: BTreeSet<String> = liberty::read::cell_names(&library).into_iter().collect();

    // write the script
    let partial = hidden(&netlist)?;
    let values: BTreeMap<&str, String> = [
        ("design", design.display().to_string()),
        ("top", top.to_string()),
        ("liberty", relative(root, &liberty_path)),
        ("netlist", relative(root, &partial)),
    ]
    .into();
    crate::files::write(&script, &crate::spice::render(template, &values)?)?;

    // run Yosys
    let status = yosys(root, &script, &log)?;
    let text = crate::files::read(&log)?;
    let errors = error_lines(&text);
    if !status.success() || !errors.is_empty() {
        if partial.exists() {
            std::fs::remove_file(&partial).with_context(|| format!("cannot remove {}", partial.display()))?;
        }
        let mut cause = format!("{name}: Yosys ended with {status}");
        if !errors.is_empty() {
            cause += &format!(" ({})", errors.join("; "));
        }
        let lacking = lacks(&library).with_context(|| format!("{name}: the functions of its cells cannot be read"))?;
        if !lacking.is_empty() {
            cause += &format!(". The library lacks {}, and ABC maps only onto a library with an inverter, a buffer and a two-input AND or OR gate among three functions or more", lacking.join(" and "));
        }
        bail!("{cause}. See {}", relative(root, &log));
    }

    // read the netlist
    if !partial.is_file() {
        bail!("{name}: Yosys wrote no netlist. See {}", relative(root, &log));
    }
    std::fs::rename(&partial, &netlist).with_context(|| format!("cannot rename {} to {}", partial.display(), netlist.display()))?;
    let text = crate::files::read(&netlist)?;
    let found = instances(&text).with_context(|| format!("{name}: the mapped netlist {} cannot be read", relative(root, &netlist)))?;
    check(&found, &cells).with_context(|| format!("{name}: the mapped netlist {}", relative(root, &netlist)))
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
}
