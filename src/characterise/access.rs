// Access resistance of the card and of the layout

use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};
use crate::spice::card::{Scope, assignments, statements, subcircuit};
use std::collections::{BTreeMap, BTreeSet, VecDeque};

// The card and the extracted network may differ by this factor at most and still be the same access counted twice.
pub const MOST_RATIO: f64 = 2.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Access {
    pub instance: String,
    pub model: String,
    pub width: f64,
    pub terminal: String,
    pub rail: String,
    pub card_ohms: f64,
    pub layout_ohms: f64,
}

impl Access {
    // the larger over the smaller
    pub fn ratio(&self) -> f64 {
        ratio(self.card_ohms, self.layout_ohms)
    }

    pub fn agrees(&self) -> bool {
        agrees(self.card_ohms, self.layout_ohms)
    }
}

pub fn ratio(card: f64, layout: f64) -> f64 {
    if !(card > 0.0 && layout > 0.0) {
        return f64::INFINITY;
    }
    card.max(layout) / card.min(layout)
}

pub fn agrees(card: f64, layout: f64) -> bool {
    ratio(card, layout) <= MOST_RATIO
}

// The card's access resistance on one side of a FET instance of the given width (um) and fingers: the sheet
// resistance rsh of the device's model bins times the default squares nrs of its subcircuit.
pub fn card_ohms(models: &str, device: &str, width: f64, fingers: Option<f64>) -> Result<f64> {
    let lines = statements(models);
    let (mut texts, model) = subcircuit(&lines, device)?;

    // the sheet resistance, which must be one expression in every bin of the model
    let mut sheets = BTreeSet::new();
    let prefix = format!(".model {model}.");
    for line in lines.iter().filter(|line| line.to_lowercase().starts_with(&prefix)) {
        let lower = line.to_lowercase();
        let body = lower.split_whitespace().skip(3).collect::<Vec<_>>().join(" ");
        for (key, value) in assignments(&body).with_context(|| format!("in a bin of {model}"))? {
            if key == "rsh" {
                sheets.insert(value);
            }
        }
    }
    let sheet = match sheets.len() {
        0 => bail!("no bin of {model} gives rsh"),
        1 => sheets.into_iter().next().context("no rsh")?,
        _ => bail!("the bins of {model} give different rsh: {sheets:?}"),
    };

    // evaluate at the instance's width, and its fingers where it gives them, else the card's default
    texts.insert("w".into(), format!("{width}"));
    if let Some(fingers) = fingers {
        texts.insert("nf".into(), format!("{fingers}"));
    }
    texts.insert("valley_rsh".into(), sheet);
    let mut scope = Scope::new(&texts);
    let squares = scope.value("nrs")?;
    let ohms = scope.value("valley_rsh")?;
    if !(squares > 0.0 && ohms > 0.0) {
        bail!("{device} at w={width}: the card gives {squares} default squares at {ohms} ohm a square");
    }
    Ok(squares * ohms)
}


// the value that one of the card's FET subcircuits gives a parameter when the instance leaves it out
pub fn card_default(models: &str, device: &str, key: &str) -> Result<f64> {
    let (texts, _) = subcircuit(&statements(models), device)?;
    let mut scope = Scope::new(&texts);
    scope.value(&key.to_lowercase()).with_context(|| format!("the default {key} of {device}"))
}

// where one of the card's FET subcircuits gives a parameter its default, as written
#[derive(Clone, Debug, PartialEq)]
pub struct Written {
    pub path: std::path::PathBuf,
    // from 1
    pub line: usize,
    pub value: String,
}

// The line of the first file that defines the subcircuit whose .param lines give the key, and the value as written.
// A subcircuit that gives no default for the key fails.
pub fn default_written(files: &[crate::spice::ModelFile], device: &str, key: &str) -> Result<Written> {
    let key = key.to_lowercase();
    for file in files {
        let lines: Vec<&str> = file.text.lines().collect();
        let opens = |line: &str| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(device)
        };
        let Some(start) = lines.iter().position(|line| opens(line)) else { continue };

        // read each .param line and its continuations up to .ends
        let mut in_param = false;
        for (at, line) in lines.iter().enumerate().skip(start + 1) {
            let lower = line.trim_start().to_lowercase();
            if lower.starts_with(".ends") {
                break;
            }
            let body = if let Some(rest) = lower.strip_prefix(".param") {
                in_param = true;
                rest
            } else if let (Some(rest), true) = (lower.strip_prefix('+'), in_param) {
                rest
            } else {
                in_param = false;
                continue;
            };
            let found = assignments(body).with_context(|| format!("{} line {}", file.path.display(), at + 1))?;
            if let Some((_, value)) = found.into_iter().find(|(name, _)| *name == key) {
                return Ok(Written { path: file.path.clone(), line: at + 1, value });
            }
        }
        bail!("{} defines {device} with no default {key}", file.path.display());
    }
    bail!("no model file defines the subcircuit {device}")
}


// resistors of a netlist, by lower-case node names
fn resistors(netlist: &str) -> Result<Vec<(String, String, f64)>> {
    let mut found = Vec::new();
    for line in netlist.lines().filter(|line| line.starts_with(['R', 'r'])) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 4 {
            bail!("cannot read the resistor {line:?}");
        }
        let ohms: f64 = words[3].parse().with_context(|| format!("cannot read the resistor {line:?}"))?;
        if !(ohms > 0.0 && ohms.is_finite()) {
            bail!("the resistor {line:?} is not above zero");
        }
        found.push((words[1].to_lowercase(), words[2].to_lowercase(), ohms));
    }
    Ok(found)
}

// nodes reached from a node through resistors
fn reached(resistors: &[(String, String, f64)], from: &str) -> BTreeSet<String> {
    let mut seen = BTreeSet::from([from.to_string()]);
    let mut queue = VecDeque::from([from.to_string()]);
    while let Some(node) = queue.pop_front() {
        for (a, b, _) in resistors {
            let other = if *a == node { b } else if *b == node { a } else { continue };
            if seen.insert(other.clone()) {
                queue.push_back(other.clone());
            }
        }
    }
    seen
}

// The resistance between two nodes of the netlist's resistor network, every series and parallel path reduced: one
// ampere is driven into the first node with the second grounded, and the first node's voltage is solved for.
pub fn network_ohms(netlist: &str, from: &str, to: &str) -> Result<f64> {
    let all = resistors(netlist)?;
    let (from, to) = (from.to_lowercase(), to.to_lowercase());
    let nodes: Vec<String> = reached(&all, &to).into_iter().filter(|node| *node != to).collect();
    let Some(row) = nodes.iter().position(|node| *node == from) else {
        bail!("no resistor path joins {from} to {to}");
    };
    let index: BTreeMap<&str, usize> = nodes.iter().enumerate().map(|(at, node)| (node.as_str(), at)).collect();
    let mut conductance = DMatrix::<f64>::zeros(nodes.len(), nodes.len());
    for (a, b, ohms) in &all {
        let g = 1.0 / ohms;
        let (i, j) = (index.get(a.as_str()).copied(), index.get(b.as_str()).copied());
        if let Some(i) = i {
            conductance[(i, i)] += g;
        }
        if let Some(j) = j {
            conductance[(j, j)] += g;
        }
        if let (Some(i), Some(j)) = (i, j) {
            conductance[(i, j)] -= g;
            conductance[(j, i)] -= g;
        }
    }
    let mut current = DVector::<f64>::zeros(nodes.len());
    current[row] = 1.0;
    let volts = conductance.lu().solve(&current).context("the resistor network cannot be solved")?;
    Ok(volts[row])
}

// the place of the model name on an instance line: the word before the first parameter
pub fn model_at(words: &[&str]) -> Option<usize> {
    words.iter().position(|word| word.contains('=')).unwrap_or(words.len()).checked_sub(1)
}

// The first FET instance of a kind (nfet, pfet) with one drain or source terminal joined to the rail through
// resistors, with the card's and the layout's access resistance on that side.
pub fn first_on_rail(netlist: &str, models: &str, kind: &str, rail: &str) -> Result<Access> {
    let all = resistors(netlist)?;
    let on_rail = reached(&all, &rail.to_lowercase());
    for line in netlist.lines().filter(|line| line.starts_with(['X', 'x'])) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(model_at) = model_at(&words) else { continue };
        if model_at < 5 || !words[model_at].to_lowercase().contains(&format!("__{kind}_")) {
            continue;
        }
        let terminals: Vec<&str> = [words[1], words[3]].into_iter().filter(|node| on_rail.contains(&node.to_lowercase())).collect();
        let [terminal] = terminals.as_slice() else { continue };
        let parameter = |key: &str| -> Result<Option<f64>> {
            words[model_at + 1..]
                .iter()
                .filter_map(|word| word.split_once('='))
                .find(|(name, _)| name.eq_ignore_ascii_case(key))
                .map(|(_, value)| value.parse::<f64>().with_context(|| format!("cannot read {key} of {line:?}")))
                .transpose()
        };
        let width = parameter("w")?.with_context(|| format!("{line:?} gives no w"))?;
        let fingers = parameter("nf")?;
        return Ok(Access {
            instance: words[0].to_string(),
            model: words[model_at].to_string(),
            width,
            terminal: terminal.to_string(),
            rail: rail.to_string(),
            card_ohms: card_ohms(models, words[model_at], width, fingers)?,
            layout_ohms: network_ohms(netlist, terminal, rail)?,
        });
    }
    bail!("no {kind} instance has a terminal joined to {rail} through resistors")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::card::tests::CARD;

    fn card_files(text: &str) -> Vec<crate::spice::ModelFile> {
        vec![
            crate::spice::ModelFile { path: "other.spice".into(), text: ".subckt testlib__nfet_01v8 d g s b\n.ends\n".into() },
            crate::spice::ModelFile { path: "fet.spice".into(), text: text.into() },
        ]
    }

    #[test]
    fn the_default_access_is_read_where_it_is_written() {
        let files = card_files(CARD);
        let nrd = default_written(&files, "testlib__pfet_01v8_hvt", "nrd").unwrap();
        assert_eq!((nrd.path.to_str().unwrap(), nrd.line, nrd.value.as_str()), ("fet.spice", 4, "{0.14/w}"));
        let swx = default_written(&files, "testlib__pfet_01v8_hvt", "swx_nrds").unwrap();
        assert_eq!((swx.line, swx.value.as_str()), (5, "{361*nf/w+1489}"));

        // a key given nowhere, a device defined nowhere and a garbled line fail
        assert!(default_written(&files, "testlib__pfet_01v8_hvt", "nrx").unwrap_err().to_string().contains("no default nrx"));
        assert!(default_written(&files, "testlib__pfet_01v8", "nrd").is_err());
        let garbled = card_files(&CARD.replace("nrd = {0.14/w}", "nrd {0.14/w}"));
        assert!(default_written(&garbled, "testlib__pfet_01v8_hvt", "nrd").is_err());
    }

    #[test]
    fn the_card_gives_sheet_times_squares() {
        // (361 / 1 + 1489) ohm a square times 0.14 squares, and at 0.42 um (361 / 0.42 + 1489) times 0.14 / 0.42
        let ohms = card_ohms(CARD, "testlib__pfet_01v8_hvt", 1.0, None).unwrap();
        assert!((ohms - 259.0).abs() < 1e-9, "{ohms}");
        let narrow = card_ohms(CARD, "testlib__pfet_01v8_hvt", 0.42, Some(1.0)).unwrap();
        assert!((narrow - (361.0 / 0.42 + 1489.0) * 0.14 / 0.42).abs() < 1e-9, "{narrow}");
        let two = card_ohms(CARD, "testlib__pfet_01v8_hvt", 1.0, Some(2.0)).unwrap();
        assert!((two - (722.0 + 1489.0) * 0.14).abs() < 1e-9, "{two}");
    }

    #[test]
    fn bins_with_other_sheets_or_a_missing_device_fail() {
        let other = CARD.replacen("rsh = {swx_nrds}", "rsh = {swx_nrds*2}", 1);
        assert!(card_ohms(&other, "testlib__pfet_01v8_hvt", 1.0, None).unwrap_err().to_string().contains("different rsh"));
        assert!(card_ohms(CARD, "testlib__nfet_01v8", 1.0, None).is_err());
        let garbled = CARD.replace("{361*nf/w+1489}", "{361*nf/w+}");
        assert!(card_ohms(&garbled, "testlib__pfet_01v8_hvt", 1.0, None).is_err());
        let unknown = CARD.replace("{361*nf/w+1489}", "{361*nf/width+1489}");
        assert!(card_ohms(&unknown, "testlib__pfet_01v8_hvt", 1.0, None).unwrap_err().to_string().contains("width"));
    }

    #[test]
    fn a_default_comes_from_the_subcircuit_parameters() {
        assert_eq!(card_default(CARD, "testlib__pfet_01v8_hvt", "ad").unwrap(), 0.0);
        assert!((card_default(CARD, "testlib__pfet_01v8_hvt", "NRS").unwrap() - 0.14).abs() < 1e-12);
        assert!(card_default(CARD, "testlib__pfet_01v8_hvt", "pd").unwrap_err().to_string().contains("pd"));
    }

    const NETWORK: &str = "X0 VPWR.t1 A.t1 Y.t1 VPB.t0 testlib__pfet_01v8_hvt ad=0.26 w=1 l=0.15\n\
                           X1 Y.t2 A.t0 mid VNB.t0 testlib__nfet_01v8 w=0.65 l=0.15\n\
                           R8 VPWR.n0 VPWR.t1 200\nR9 VPWR.n0 VPWR.t1 200\nR10 VPWR VPWR.n0 50\nR11 Y Y.t1 10\n";

    #[test]
    fn series_and_parallel_paths_are_reduced() {
        // 200 ohm twice in parallel, then 50 ohm in series
        let ohms = network_ohms(NETWORK, "VPWR.t1", "VPWR").unwrap();
        assert!((ohms - 150.0).abs() < 1e-9, "{ohms}");
        assert!((network_ohms(NETWORK, "vpwr", "VPWR.t1").unwrap() - 150.0).abs() < 1e-9);
        assert!(network_ohms(NETWORK, "VPWR.t1", "Y").unwrap_err().to_string().contains("no resistor path"));
    }

    #[test]
    fn the_rail_terminal_of_the_first_pfet_is_found() {
        let access = first_on_rail(NETWORK, CARD, "pfet", "VPWR").unwrap();
        assert_eq!((access.instance.as_str(), access.terminal.as_str()), ("X0", "VPWR.t1"));
        assert!((access.card_ohms - 259.0).abs() < 1e-9);
        assert!((access.layout_ohms - 150.0).abs() < 1e-9);
        assert!(access.agrees());
        assert!(first_on_rail(NETWORK, CARD, "nfet", "VGND").is_err());
        assert!(first_on_rail("R0 a b 12ohm\n", CARD, "pfet", "VPWR").is_err());
    }

    #[test]
    fn a_ratio_just_past_two_fails_in_either_order() {
        assert!(agrees(100.0, 199.9));
        assert!(agrees(199.9, 100.0));
        assert!(agrees(100.0, 200.0));
        assert!(!agrees(100.0, 200.1));
        assert!(!agrees(200.1, 100.0));
        assert!(!agrees(0.0, 100.0));
    }
}
