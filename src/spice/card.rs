// Reading the kit's SPICE model cards: parameters, expressions, FET subcircuits, bins and their temperature terms

use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0};
use nom::combinator::{all_consuming, map, map_res};
use nom::multi::{many0, separated_list1};
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, pair, preceded};
use nom::{IResult, Parser};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// 0 C in kelvin, as ngspice takes it
pub const ZERO_CELSIUS: f64 = 273.15;

// arithmetic of the card's parameter expressions
#[derive(Clone, Debug, PartialEq)]
enum Expr {
    Number(f64),
    Name(String),
    Negate(Box<Expr>),
    Binary(char, Box<Expr>, Box<Expr>),
    Call(String, Vec<Expr>),
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)
}

fn factor(input: &str) -> IResult<&str, Expr> {
    delimited(
        multispace0,
        alt((
            // a plain number, so that a name such as inf_w is never read as infinity
            map_res(recognize_float, |text: &str| text.parse::<f64>().map(Expr::Number)),
            map(preceded(char('-'), factor), |inner| Expr::Negate(Box::new(inner))),
            preceded(char('+'), factor),
            delimited(char('('), sum, preceded(multispace0, char(')'))),
            delimited(char('{'), sum, preceded(multispace0, char('}'))),
            delimited(char('\''), sum, preceded(multispace0, char('\''))),
            map(pair(name, delimited(preceded(multispace0, char('(')), separated_list1(char(','), sum), preceded(multispace0, char(')')))), |(text, arguments)| {
                Expr::Call(text.to_lowercase(), arguments)
            }),
            map(name, |text: &str| Expr::Name(text.to_lowercase())),
        )),
        multispace0,
    )
    .parse(input)
}

fn product(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = factor(input)?;
    let (rest, others) = many0(pair(alt((char('*'), char('/'))), factor)).parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |left, (op, right)| Expr::Binary(op, Box::new(left), Box::new(right)))))
}

fn sum(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = product(input)?;
    let (rest, others) = many0(pair(alt((char('+'), char('-'))), product)).parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |left, (op, right)| Expr::Binary(op, Box::new(left), Box::new(right)))))
}

// an expression as the card writes it: a number, {expression}, 'expression', or a sum of such
fn parse_expression(text: &str) -> Result<Expr> {
    all_consuming(sum).parse(text.trim()).map(|(_, expr)| expr).map_err(|_| anyhow!("cannot read the expression {text:?}"))
}

// parameters by name, each evaluated when first asked for
pub struct Scope<'a> {
    pub texts: &'a BTreeMap<String, String>,
    pub values: BTreeMap<String, f64>,
    pub open: BTreeSet<String>,
}

impl<'a> Scope<'a> {
    pub fn new(texts: &'a BTreeMap<String, String>) -> Scope<'a> {
        Scope { texts, values: BTreeMap::new(), open: BTreeSet::new() }
    }

    pub fn value(&mut self, key: &str) -> Result<f64> {
        if let Some(value) = self.values.get(key) {
            return Ok(*value);
        }
        let text = self.texts.get(key).with_context(|| format!("the card defines no parameter {key}"))?;
        if !self.open.insert(key.to_string()) {
            bail!("the parameter {key} is defined through itself");
        }
        let expr = parse_expression(text).with_context(|| format!("parameter {key}"))?;
        let value = self.eval(&expr)?;
        self.open.remove(key);
        self.values.insert(key.to_string(), value);
        Ok(value)
    }

    fn eval(&mut self, expr: &Expr) -> Result<f64> {
        let value = match expr {
            Expr::Number(value) => *value,
            Expr::Name(key) => self.value(key)?,
            Expr::Negate(inner) => -self.eval(inner)?,
            Expr::Binary(op, left, right) => {
                let (a, b) = (self.eval(left)?, self.eval(right)?);
                match op {
                    '+' => a + b,
                    '-' => a - b,
                    '*' => a * b,
                    _ => a / b,
                }
            }
            Expr::Call(function, arguments) => {
                let values: Vec<f64> = arguments.iter().map(|argument| self.eval(argument)).collect::<Result<_>>()?;
                call(function, &values)?
            }
        };
        if !value.is_finite() {
            bail!("an expression of the card gives {value}");
        }
        Ok(value)
    }
}

// name = value pairs of parameter lines, where a value is a number, {expression} or 'expression'
pub fn assignments(text: &str) -> Result<Vec<(String, String)>> {
    let mut found = Vec::new();
    let mut rest = text.trim_start();
    while !rest.is_empty() {
        let (after, key) = name(rest).map_err(|_| anyhow!("cannot read a parameter at {:?}", &rest[..rest.len().min(40)]))?;
        let after = after.trim_start();
        let Some(after) = after.strip_prefix('=') else { bail!("the parameter {key} has no '='") };
        let after = after.trim_start();
        let length = match after.chars().next() {
            Some('{') => after.find('}').map(|at| at + 1),
            Some('\'') => after[1..].find('\'').map(|at| at + 2),
            Some(_) => Some(after.find(char::is_whitespace).unwrap_or(after.len())),
            None => None,
        }
        .with_context(|| format!("the parameter {key} has no value, or an unclosed one"))?;
        found.push((key.to_lowercase(), after[..length].to_string()));
        rest = after[length..].trim_start();
    }
    Ok(found)
}

// the statements of a SPICE text with continuation lines joined, comments dropped
pub fn statements(text: &str) -> Vec<String> {
    let mut joined: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim_end();
        if line.trim_start().starts_with('*') || line.trim().is_empty() {
            continue;
        }
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => joined.push(line.to_string()),
        }
    }
    joined
}

// the parameters of one of the card's FET subcircuits and the model that its device calls
pub fn subcircuit(lines: &[String], device: &str) -> Result<(BTreeMap<String, String>, String)> {
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(device)
        })
        .with_context(|| format!("the FET models define no subcircuit {device}"))?;
    let mut texts = BTreeMap::new();
    let mut model = None;
    for line in &lines[start + 1..] {
        let lower = line.trim_start().to_lowercase();
        if lower.starts_with(".ends") {
            break;
        }
        if let Some(rest) = lower.strip_prefix(".param") {
            texts.extend(assignments(rest).with_context(|| format!("in the parameters of {device}"))?);
        } else if lower.starts_with('m') && model.is_none() {
            model = lower.split_whitespace().nth(5).map(str::to_string);
        }
    }
    let model = model.with_context(|| format!("the subcircuit {device} holds no device line"))?;
    Ok((texts, model))
}

// the length and width range of one model bin, in metres
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bin {
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

impl Bin {
    // whether a device of this length and width (a finger's, in metres) falls in the bin, ends included
    pub fn holds(&self, length: f64, width: f64) -> bool {
        let within = |value: f64, low: f64, high: f64| low * (1.0 - 1e-9) <= value && value <= high * (1.0 + 1e-9);
        within(length, self.lmin, self.lmax) && within(width, self.wmin, self.wmax)
    }
}

// the bins of the model that one of the card's FET subcircuits calls
pub fn bins(models: &str, device: &str) -> Result<Vec<Bin>> {
    let lines = statements(models);
    let (_, model) = subcircuit(&lines, device)?;
    let prefix = format!(".model {model}.");
    let mut found = Vec::new();
    for line in lines.iter().filter(|line| line.to_lowercase().starts_with(&prefix)) {
        let body = line.to_lowercase().split_whitespace().skip(3).collect::<Vec<_>>().join(" ");
        let values: BTreeMap<String, String> = assignments(&body).with_context(|| format!("in a bin of {model}"))?.into_iter().collect();
        let value = |key: &str| -> Result<f64> {
            let text = values.get(key).with_context(|| format!("a bin of {model} gives no {key}"))?;
            text.parse::<f64>().with_context(|| format!("cannot read {key} = {text} in a bin of {model}"))
        };
        found.push(Bin { lmin: value("lmin")?, lmax: value("lmax")?, wmin: value("wmin")?, wmax: value("wmax")? });
    }
    if found.is_empty() {
        bail!("the card defines no bin of {model}, the model of {device}");
    }
    Ok(found)
}

// The functions that the card's expressions call. A Monte Carlo draw (agauss, gauss, aunif, unif) reads as its mean,
// since the project runs no Monte Carlo and the card multiplies every draw by a switch that the section sets to 0.
fn call(function: &str, values: &[f64]) -> Result<f64> {
    let one = |name: &str| -> Result<f64> {
        match values {
            [value] => Ok(*value),
            _ => bail!("{name} takes one argument, and the card gives it {}", values.len()),
        }
    };
    Ok(match function {
        "agauss" | "gauss" | "aunif" | "unif" => *values.first().with_context(|| format!("{function} has no mean"))?,
        "exp" => one("exp")?.exp(),
        "sqrt" => one("sqrt")?.sqrt(),
        "abs" => one("abs")?.abs(),
        "ln" | "log" => one(function)?.ln(),
        "min" | "max" | "pow" | "pwr" => {
            let [a, b] = values else { bail!("{function} takes two arguments, and the card gives it {}", values.len()) };
            match function {
                "min" => a.min(*b),
                "max" => a.max(*b),
                _ => a.powf(*b),
            }
        }
        _ => bail!("the card calls {function}, which this reader does not know"),
    })
}

// SPICE scale suffixes
const SUFFIXES: [(&str, f64); 11] =
    [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)];

// a SPICE number with its scale suffix, such as 420000u, 1e+06u or 0.15
pub fn spice_number(text: &str) -> Result<f64> {
    let parsed: nom::IResult<&str, &str> = recognize_float.parse(text);
    let (rest, digits) = parsed.map_err(|_| anyhow::anyhow!("cannot read the number {text:?}"))?;
    let value: f64 = digits.parse().with_context(|| format!("cannot read the number {text:?}"))?;
    let scale = if rest.is_empty() {
        1.0
    } else {
        SUFFIXES.iter().find(|(suffix, _)| rest.eq_ignore_ascii_case(suffix)).map(|(_, scale)| *scale).with_context(|| format!("cannot read the number {text:?}"))?
    };
    Ok(value * scale)
}

// The scale that the loaded model files set on instance dimensions, which must be one value; 1 where none is set.
// Each text is a card or the text of a file that a card includes.
pub fn model_scale(texts: &[&str]) -> Result<f64> {
    let mut scales = BTreeSet::new();
    for text in texts {
        scales.extend(scales_set(text)?.into_iter().map(f64::to_bits));
    }
    match scales.len() {
        0 => Ok(1.0),
        1 => Ok(f64::from_bits(*scales.first().context("no scale")?)),
        _ => bail!("the model files set {} different scales", scales.len()),
    }
}

// the scales that the .option lines of one text set
pub fn scales_set(text: &str) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for line in text.lines() {
        let lower = line.trim().to_lowercase();
        if !lower.starts_with(".option") {
            continue;
        }
        let joined = lower.replace(" = ", "=").replace("= ", "=").replace(" =", "=");
        for word in joined.split_whitespace().filter_map(|word| word.strip_prefix("scale=")) {
            found.push(spice_number(word).with_context(|| format!("in the model line {line:?}"))?);
        }
    }
    Ok(found)
}

// Name = value pairs where a value may hold spaces, as the kit's global .param lines write them
// ({0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)): the text is cut at each '=' outside
// brackets and quotes, and the last word before each cut is the next name.
pub fn pairs(text: &str) -> Result<Vec<(String, String)>> {
    let mut cuts = Vec::new();
    let (mut depth, mut quoted) = (0i32, false);
    for (at, c) in text.char_indices() {
        match c {
            '\'' => quoted = !quoted,
            '(' | '{' if !quoted => depth += 1,
            ')' | '}' if !quoted => depth -= 1,
            '=' if depth == 0 && !quoted => {
                let before = text[..at].chars().next_back();
                let after = text[at + 1..].chars().next();
                if !matches!(before, Some('=' | '<' | '>' | '!')) && after != Some('=') {
                    cuts.push(at);
                }
            }
            _ => {}
        }
    }
    if depth != 0 || quoted {
        bail!("unbalanced brackets or quotes in {text:?}");
    }
    if cuts.is_empty() {
        if text.trim().is_empty() {
            return Ok(Vec::new());
        }
        bail!("no name = value in {text:?}");
    }
    let is_name = |word: &str| !word.is_empty() && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !word.starts_with(|c: char| c.is_ascii_digit());
    let mut found = Vec::new();
    let mut key = text[..cuts[0]].trim().to_string();
    for (index, cut) in cuts.iter().enumerate() {
        let end = cuts.get(index + 1).copied().unwrap_or(text.len());
        let piece = text[cut + 1..end].trim();
        let (value, next) = if index + 1 < cuts.len() {
            let split = piece.rfind(char::is_whitespace).with_context(|| format!("the parameter {key} has no value in {text:?}"))?;
            (piece[..split].trim(), piece[split..].trim())
        } else {
            (piece, "")
        };
        if !is_name(&key) || value.is_empty() {
            bail!("cannot read the parameter {key:?} = {value:?} in {text:?}");
        }
        found.push((key.to_lowercase(), value.to_string()));
        key = next.to_string();
    }
    Ok(found)
}

// the global parameters of card statements: each .param outside a subcircuit, with its comment cut off
pub fn globals(statements: &[String]) -> Result<BTreeMap<String, String>> {
    let mut found = BTreeMap::new();
    let mut inside = false;
    for line in statements {
        let lower = line.trim_start().to_lowercase();
        if lower.starts_with(".subckt") {
            inside = true;
        } else if lower.starts_with(".ends") {
            inside = false;
        } else if let (Some(rest), false) = (lower.strip_prefix(".param"), inside) {
            let rest = rest.split(';').next().unwrap_or_default();
            let rest = rest.split(" $").next().unwrap_or_default();
            found.extend(pairs(rest).with_context(|| format!("in the card line {line:?}"))?);
        }
    }
    Ok(found)
}

impl Bin {
    // whether ngspice takes this bin for a device of this length and width (a finger's, in metres): the lower ends
    // belong to the bin and the upper ones to the next
    pub fn selects(&self, length: f64, width: f64) -> bool {
        let within = |value: f64, low: f64, high: f64| low * (1.0 - 1e-9) <= value && value < high * (1.0 - 1e-9);
        within(length, self.lmin, self.lmax) && within(width, self.wmin, self.wmax)
    }
}

// the BSIM4 temperature terms that method C and the card check read
pub const TEMPERATURE_TERMS: [&str; 8] = ["kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at"];

// The card's temperature terms of one FET instance, each taken from the bin that holds the instance and evaluated
// with its binning terms (P + LP/Leff + WP/Weff + PP/(Leff Weff)) unless asked for the bin's base values.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Temperature {
    pub device: String,
    pub bin: String,
    // the instance's size in the netlist's units (um), and its effective length and width in metres
    pub w: f64,
    pub l: f64,
    pub leff: f64,
    pub weff: f64,
    pub binned: bool,
    // the card's TNOM, kelvin
    pub tnom: f64,
    // volts, and volts metres for kt1l
    pub kt1: f64,
    pub kt1l: f64,
    pub kt2: f64,
    pub ute: f64,
    // mobility degradation (m/V, m^2/V^2, m/V^2) and their temperature terms
    pub ua: f64,
    pub ua1: f64,
    pub ub: f64,
    pub ub1: f64,
    pub uc: f64,
    pub uc1: f64,
    // saturation velocity (m/s) and its temperature term
    pub vsat: f64,
    pub at: f64,
    // metres
    pub toxe: f64,
}

impl Temperature {
    // the threshold's move a unit of T/TNOM - 1, volts, with no source-body bias
    pub fn threshold_slope(&self) -> f64 {
        self.kt1 + self.kt1l / self.leff
    }

    // BSIM4 (tempmod 0): Vth(T) = Vth(TNOM) + (KT1 + KT1L/Leff + KT2 Vbs)(T/TNOM - 1), at Vbs = 0
    pub fn threshold(&self, at_tnom: f64, kelvin: f64) -> f64 {
        at_tnom + self.threshold_slope() * (kelvin / self.tnom - 1.0)
    }

    // the low-field mobility over its value at TNOM: (T/TNOM)^UTE
    pub fn low_field(&self, kelvin: f64) -> f64 {
        (kelvin / self.tnom).powf(self.ute)
    }

    // BSIM4's effective mobility (mobmod 0) over its low-field value at TNOM, at Vbs = 0 and the given Vgsteff and
    // threshold: (T/TNOM)^UTE / (1 + UA(T) E + UB(T) E^2), E = (Vgsteff + 2 Vth) / TOXE, UA(T) = UA + UA1 (T/TNOM - 1)
    pub fn mobility(&self, kelvin: f64, vgsteff: f64, threshold: f64) -> f64 {
        let ratio = kelvin / self.tnom - 1.0;
        let field = (vgsteff + 2.0 * threshold) / self.toxe;
        let degradation = 1.0 + (self.ua + self.ua1 * ratio) * field + (self.ub + self.ub1 * ratio) * field * field;
        self.low_field(kelvin) / degradation
    }
}

// the FET files of one section of the kit's model library, as statements, with their global parameters and scale
pub struct Card {
    statements: Vec<String>,
    globals: BTreeMap<String, String>,
    scale: f64,
}

impl Card {
    // The section's own .param cards and the FET files that it includes (the parameter files, the global models and
    // the FET models); its other files define no FET of the standard cells.
    pub fn read(library: &Path, section: &str) -> Result<Card> {
        let cards = super::section(library, section)?;
        let mut texts = Vec::new();
        for card in &cards {
            let Some(path) = card.strip_prefix(".include ") else {
                texts.push(card.clone());
                continue;
            };
            let path = path.trim().trim_matches('"');
            if super::FET_FILES.iter().any(|file| path.contains(&format!("/{file}"))) {
                texts.push(crate::files::read(Path::new(path))?);
            }
        }
        let borrowed: Vec<&str> = texts.iter().map(String::as_str).collect();
        Card::of(&borrowed).with_context(|| format!("section {section} of {}", library.display()))
    }

    // the card of some texts, in the order that ngspice reads them
    pub fn of(texts: &[&str]) -> Result<Card> {
        let statements = statements(&texts.join("\n"));
        Ok(Card { globals: globals(&statements)?, scale: model_scale(texts)?, statements })
    }

    // The temperature terms of one instance of a FET subcircuit at its width and length in the netlist's units.
    pub fn temperature(&self, device: &str, w: f64, l: f64, binned: bool) -> Result<Temperature> {
        let (local, model) = subcircuit(&self.statements, device)?;
        let mut texts = self.globals.clone();
        texts.extend(local);
        texts.insert("w".into(), format!("{w}"));
        texts.insert("l".into(), format!("{l}"));
        let (length, width) = (l * self.scale, w * self.scale);

        // the bin that ngspice takes, which must be one
        let prefix = format!(".model {model}.");
        let mut chosen = Vec::new();
        for line in self.statements.iter().filter(|line| line.to_lowercase().starts_with(&prefix)) {
            let lower = line.to_lowercase();
            let words: Vec<&str> = lower.split_whitespace().collect();
            let name = words.get(1).context("a .model line names no model")?.to_string();
            let body = words.iter().skip(3).copied().collect::<Vec<_>>().join(" ");
            let mut bin_texts = texts.clone();
            bin_texts.extend(assignments(body.trim_start_matches('(').trim_end_matches(')')).with_context(|| format!("in the bin {name}"))?);
            let mut scope = Scope::new(&bin_texts);
            let range = Bin { lmin: scope.value("lmin")?, lmax: scope.value("lmax")?, wmin: scope.value("wmin")?, wmax: scope.value("wmax")? };
            let fingers = scope.value("nf")?;
            if range.selects(length, width / fingers) {
                chosen.push((name, bin_texts));
            }
        }
        let (bin, bin_texts) = match chosen.len() {
            1 => chosen.remove(0),
            0 => bail!("no bin of {model} ({device}) holds w={w} l={l}"),
            _ => bail!("{} bins of {model} ({device}) hold w={w} l={l}: {:?}", chosen.len(), chosen.iter().map(|(name, _)| name).collect::<Vec<_>>()),
        };
        let mut scope = Scope::new(&bin_texts);
        let mut value = |key: &str| scope.value(key).with_context(|| format!("{device} bin {bin}"));

        // the modes this reading follows
        for (key, wanted) in [("tempmod", 0.0), ("mobmod", 0.0)] {
            let found = value(key)?;
            if found != wanted {
                bail!("{device} bin {bin} sets {key} = {found}, and this reader follows {key} = {wanted} only");
            }
        }

        // effective length and width, as BSIM4 takes them for binning
        let fingers = value("nf")?;
        let l_new = length + value("xl")?;
        let w_new = width / fingers + value("xw")?;
        let dl = value("lint")? + value("ll")? / l_new.powf(value("lln")?) + value("lw")? / w_new.powf(value("lwn")?)
            + value("lwl")? / (l_new.powf(value("lln")?) * w_new.powf(value("lwn")?));
        let dw = value("wint")? + value("wl")? / l_new.powf(value("wln")?) + value("ww")? / w_new.powf(value("wwn")?)
            + value("wwl")? / (l_new.powf(value("wln")?) * w_new.powf(value("wwn")?));
        let (leff, weff) = (l_new - 2.0 * dl, w_new - 2.0 * dw);
        if !(leff > 0.0 && weff > 0.0) {
            bail!("{device} bin {bin}: w={w} l={l} gives Leff {leff:e} m and Weff {weff:e} m");
        }
        let unit = if value("binunit")? == 1.0 { 1e-6 } else { 1.0 };
        let (inv_l, inv_w) = (unit / leff, unit / weff);
        let tnom = value("tnom")? + ZERO_CELSIUS;
        drop(value);

        // a parameter with its binning terms; a binning term that the bin leaves out is zero
        let mut term = |key: &str| -> Result<f64> {
            let base = scope.value(key).with_context(|| format!("{device} bin {bin}"))?;
            if !binned {
                return Ok(base);
            }
            let mut part = |prefix: &str| -> Result<f64> {
                let name = format!("{prefix}{key}");
                if scope.texts.contains_key(&name) { scope.value(&name) } else { Ok(0.0) }
            };
            Ok(base + part("l")? * inv_l + part("w")? * inv_w + part("p")? * inv_l * inv_w)
        };
        let mut terms = BTreeMap::new();
        for key in ["kt1", "kt1l", "kt2", "ute", "ua", "ua1", "ub", "ub1", "uc", "uc1", "vsat", "at"] {
            terms.insert(key, term(key)?);
        }
        let toxe = scope.value("toxe").with_context(|| format!("{device} bin {bin}"))?;
        Ok(Temperature {
            device: device.to_string(),
            bin,
            w,
            l,
            leff,
            weff,
            binned,
            tnom,
            kt1: terms["kt1"],
            kt1l: terms["kt1l"],
            kt2: terms["kt2"],
            ute: terms["ute"],
            ua: terms["ua"],
            ua1: terms["ua1"],
            ub: terms["ub"],
            ub1: terms["ub1"],
            uc: terms["uc"],
            uc1: terms["uc1"],
            vsat: terms["vsat"],
            at: terms["at"],
            toxe,
        })
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    // round terms of one device for the tests of the stages that use them: KT1 -0.3 V, UTE -1.5, no degradation
    pub fn round_terms(device: &str) -> Temperature {
        Temperature {
            device: device.into(),
            bin: "test.1".into(),
            w: 1.0,
            l: 0.15,
            leff: 1.5e-7,
            weff: 1e-6,
            binned: true,
            tnom: 303.15,
            kt1: -0.3,
            kt1l: 0.0,
            kt2: 0.0,
            ute: -1.5,
            ua: 0.0,
            ua1: 0.0,
            ub: 0.0,
            ub1: 0.0,
            uc: 0.0,
            uc1: 0.0,
            vsat: 8e4,
            at: 0.0,
            toxe: 4.1e-9,
        }
    }

    pub const CARD: &str = "* test card\n.subckt  testlib__pfet_01v8_hvt  d g s b  mult=1\n+ \n\
                        .param  l = 1 w = 1 nf = 1 ad = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0\n\
                        + swx_nrds = {361*nf/w+1489}\n\
                        Mtestlib__pfet_01v8_hvt  d g s b ptest_model l = {l} w = {w} nrs = {nrs}\n\
                        .model ptest_model.1 pmos\n+ level = 54 lmin = 1.5E-7\n+ rsh = {swx_nrds} rshg = 0.1\n\
                        .model ptest_model.2 pmos\n+ level = 54 lmin = 1.8E-7\n+ rsh = {swx_nrds} rshg = 0.1\n.ends\n";

    // the test card with a length and width range in each of its two bins
    fn binned() -> String {
        CARD.replace("lmin = 1.5E-7\n", "lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 1E-6\n")
            .replace("lmin = 1.8E-7\n", "lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7 wmax = 1E-6\n")
    }

    #[test]
    fn a_device_just_past_a_bin_end_is_not_in_it() {
        let found = bins(&binned(), "testlib__pfet_01v8_hvt").unwrap();
        assert_eq!(found.len(), 2);
        assert!(found[0].holds(0.15e-6, 0.42e-6) && found[0].holds(0.18e-6, 1e-6));
        assert!(!found[0].holds(0.15e-6, 1.001e-6));
        assert!(!found[0].holds(0.1499e-6, 0.5e-6));
        assert!(!found[1].holds(0.2501e-6, 0.5e-6));
        assert!(!found.iter().any(|bin| bin.holds(0.15, 0.42)));
    }

    #[test]
    fn a_bin_without_a_range_or_with_a_garbled_one_fails() {
        assert!(bins(CARD, "testlib__pfet_01v8_hvt").unwrap_err().to_string().contains("gives no lmax"));
        let garbled = binned().replacen("lmax = 1.8E-7", "lmax = 1.8E-7x", 1);
        assert!(format!("{:#}", bins(&garbled, "testlib__pfet_01v8_hvt").unwrap_err()).contains("lmax"));
        assert!(bins(&binned(), "testlib__nfet_01v8").is_err());
    }

    #[test]
    fn expressions_keep_precedence() {
        let texts: BTreeMap<String, String> =
            [("a", "{2+3*4}"), ("b", "{(2+3)*4}"), ("c", "{-a/2-1}"), ("d", "'1e-6*b'"), ("e", "{e+1}")].map(|(k, v)| (k.to_string(), v.to_string())).into();
        let mut scope = Scope::new(&texts);
        assert_eq!(scope.value("a").unwrap(), 14.0);
        assert_eq!(scope.value("b").unwrap(), 20.0);
        assert_eq!(scope.value("c").unwrap(), -8.0);
        assert!((scope.value("d").unwrap() - 2e-5).abs() < 1e-18);
        assert!(scope.value("e").is_err());
    }

    #[test]
    fn spice_numbers_take_their_suffix() {
        for (text, value) in [("420000u", 0.42), ("1e+06u", 1.0), ("0.15", 0.15), ("1.5meg", 1.5e6), ("2MIL", 50.8e-6), ("10f", 1e-14), ("3", 3.0)] {
            let found = spice_number(text).unwrap();
            assert!((found - value).abs() <= 1e-12 * value.abs(), "{text}: {found}");
        }
        for garbled in ["", "u", "12x", "1.5 u", "0.42um", "w=1"] {
            assert!(spice_number(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn the_scale_is_one_value_of_the_model_files() {
        assert_eq!(model_scale(&[".param a=1", "* scale=5\n.option scale=1.0u\n.options parser scale=1.0u\n"]).unwrap(), 1e-6);
        assert_eq!(model_scale(&[".option scale = 1e-6"]).unwrap(), 1e-6);
        assert_eq!(model_scale(&[".param scale=2"]).unwrap(), 1.0);
        assert!(model_scale(&[".option scale=1.0u", ".option scale=1.0n"]).is_err());
        assert!(model_scale(&[".option scale=1.0q"]).is_err());
    }

    #[test]
    fn braces_followed_by_a_sum_and_function_calls_are_read() {
        let texts: BTreeMap<String, String> = [
            ("switch", "0"),
            ("cd", "{0.0+f*0.0} + 3*switch*AGAUSS(0,1.5e-09,1)"),
            ("f", "1"),
            ("g", "{exp(0)+sqrt(4)+max(1, 2)+agauss(5, 1, 3)}"),
            ("h", "{unknown(1)}"),
            ("k", "{sqrt(1, 2)}"),
        ]
        .map(|(k, v)| (k.to_string(), v.to_string()))
        .into();
        let mut scope = Scope::new(&texts);
        assert_eq!(scope.value("cd").unwrap(), 0.0);
        assert_eq!(scope.value("g").unwrap(), 1.0 + 2.0 + 2.0 + 5.0);
        assert!(format!("{:#}", scope.value("h").unwrap_err()).contains("unknown"));
        assert!(scope.value("k").is_err());
    }

    #[test]
    fn global_pairs_take_values_with_spaces_and_garbled_ones_fail() {
        let found = pairs(" sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)").unwrap();
        assert_eq!(found, [("sw_polycd".to_string(), "{0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)".to_string())]);
        let found = pairs("a = 1 b = {2 + c} c=3").unwrap();
        assert_eq!(found.iter().map(|(k, v)| format!("{k}:{v}")).collect::<Vec<_>>(), ["a:1", "b:{2 + c}", "c:3"]);
        assert!(pairs("").unwrap().is_empty());
        for garbled in ["a 1", "a = {1", "a = 1 = 2", "= 1", "1a = 2"] {
            assert!(pairs(garbled).is_err(), "{garbled}");
        }
        let statements = statements(".param a = 1 ; a comment = 2\n.subckt x d g s b\n.param b = 2\n.ends\n.param c = {a} $ d = 4\n");
        let found = globals(&statements).unwrap();
        assert_eq!(found.keys().collect::<Vec<_>>(), ["a", "c"]);
    }

    #[test]
    fn the_lower_end_of_a_bin_selects_it_and_the_upper_end_the_next() {
        let bin = Bin { lmin: 0.15e-6, lmax: 0.18e-6, wmin: 0.42e-6, wmax: 0.65e-6 };
        assert!(bin.selects(0.15 * 1e-6, 0.42 * 1e-6));
        assert!(!bin.selects(0.15e-6, 0.65e-6));
        assert!(bin.selects(0.15e-6, 0.6499e-6));
        assert!(!bin.selects(0.1499e-6, 0.5e-6));
        assert!(!bin.selects(0.18e-6, 0.5e-6));
    }

    // one FET with two bins, of which the first holds w=1 l=0.15, with binning terms chosen for the test
    const BINNED: &str = ".option scale=1.0u\n.param polycd = 0.0\n\
        .subckt testlib__pfet d g s b mult=1\n.param l = 1 w = 1 nf = 1\n\
        Mtestlib__pfet d g s b ptest l = {l} w = {w}\n\
        .model ptest.1 pmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 5E-6 binunit = 2 tempmod = 0 mobmod = 0\n\
        + tnom = 30 xl = 0 xw = 0 lint = {1e-8-polycd} ll = 0 lln = 1 lw = 0 lwn = 1 lwl = 0 wint = 2e-8 wl = 0 wln = 1 ww = 0 wwn = 1 wwl = 0\n\
        + kt1 = -0.1 lkt1 = -1e-8 wkt1 = 2e-8 pkt1 = -3e-15 kt1l = 0 kt2 = -0.02 ute = -1.5 lute = 1e-8\n\
        + ua = 1e-9 ua1 = 1e-9 ub = 1e-18 ub1 = -1e-18 uc = 0 uc1 = 0 vsat = 8e4 at = 3e4 toxe = 4.1e-9\n\
        .model ptest.2 pmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5E-6 wmax = 1E-5 binunit = 2\n.ends\n";

    #[test]
    fn binning_terms_are_taken_at_the_effective_length_and_width() {
        let card = Card::of(&[BINNED]).unwrap();
        let found = card.temperature("testlib__pfet", 1.0, 0.15, true).unwrap();
        assert_eq!(found.bin, "ptest.1");
        // Leff = 0.15 um - 2 * 10 nm, Weff = 1 um - 2 * 20 nm
        assert!((found.leff - 0.13e-6).abs() < 1e-15 && (found.weff - 0.96e-6).abs() < 1e-15, "{found:?}");
        let by_hand = -0.1 - 1e-8 / 0.13e-6 + 2e-8 / 0.96e-6 - 3e-15 / (0.13e-6 * 0.96e-6);
        assert!((found.kt1 - by_hand).abs() < 1e-9, "{} against {by_hand}", found.kt1);
        assert!((found.ute - (-1.5 + 1e-8 / 0.13e-6)).abs() < 1e-9);
        assert_eq!((found.tnom, found.kt2, found.toxe), (303.15, -0.02, 4.1e-9));
        let base = card.temperature("testlib__pfet", 1.0, 0.15, false).unwrap();
        assert_eq!((base.kt1, base.ute), (-0.1, -1.5));

        // the model's threshold move: 0.1 of T/TNOM - 1 from 303.15 K
        let slope = found.threshold_slope();
        assert!((found.threshold(0.8, 303.15 * 1.1) - (0.8 + 0.1 * slope)).abs() < 1e-12);
        assert!((found.low_field(303.15 * 1.1) - 1.1f64.powf(found.ute)).abs() < 1e-12);
    }

    #[test]
    fn a_size_in_no_bin_or_two_and_an_unknown_mode_fail() {
        let card = Card::of(&[BINNED]).unwrap();
        assert!(card.temperature("testlib__pfet", 1.0, 0.18, true).unwrap_err().to_string().contains("no bin"));
        let overlapping = Card::of(&[&BINNED.replace("wmin = 5E-6 wmax = 1E-5", "wmin = 1E-6 wmax = 1E-5")]).unwrap();
        assert!(overlapping.temperature("testlib__pfet", 1.0, 0.15, true).unwrap_err().to_string().contains("2 bins"));
        let mode = Card::of(&[&BINNED.replace("tempmod = 0", "tempmod = 1")]).unwrap();
        assert!(mode.temperature("testlib__pfet", 1.0, 0.15, true).unwrap_err().to_string().contains("tempmod"));
        let missing = Card::of(&[&BINNED.replace(" kt2 = -0.02", "")]).unwrap();
        assert!(format!("{:#}", missing.temperature("testlib__pfet", 1.0, 0.15, true).unwrap_err()).contains("kt2"));
        assert!(card.temperature("testlib__nfet", 1.0, 0.15, true).is_err());
    }

    // the kit's own card, as the section tt of the combined library loads it
    fn kit_card() -> Card {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
        Card::read(&Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt").unwrap()
    }

    // ngspice's own vth of the same instances, |Vgs| = 1.8 V, |Vds| = 0.05 V, Vbs = 0 (section tt, a scratch deck
    // run here): nfet_01v8 w=0.65 l=0.15 0.8172057 V at -40 C and 0.7629976 V at 30 C, pfet_01v8_hvt w=1 l=0.15
    // 0.9953729 and 0.8496950 V, so the slopes a unit of T/TNOM - 1 are -0.23476 and -0.63089 V. The card's terms
    // must give the cold threshold within the card check's 1 mV.
    #[test]
    fn the_kit_card_read_with_its_binning_terms_gives_ngspices_threshold_slope() {
        let card = kit_card();
        let ratio = 233.15 / 303.15 - 1.0;
        for (device, w, cold, nominal) in [("sky130_fd_pr__nfet_01v8", 0.65, 0.8172057, 0.7629976), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.9953729, 0.8496950)] {
            let found = card.temperature(device, w, 0.15, true).unwrap();
            let simulated = (cold - nominal) / ratio;
            println!("{device}: bin {}, slope {:.5} V against ngspice {simulated:.5} V", found.bin, found.threshold_slope());
            assert!((found.threshold(nominal, 233.15) - cold).abs() < 1e-3, "{device}: {found:?}");
        }
    }

    #[test]
    fn the_hvt_pfet_bin_of_a2bb2oi_1_is_told_apart_with_and_without_its_binning_terms() {
        let card = kit_card();
        let base = card.temperature("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, false).unwrap();
        let binned = card.temperature("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, true).unwrap();
        assert_eq!(base.bin, "phighvt_model.32");
        println!("kt1 base {:.4}, with its terms {:.4}; ute base {:.4}, with its terms {:.4}", base.kt1, binned.kt1, base.ute, binned.ute);
        assert!((base.kt1 + 0.119315).abs() < 1e-5, "{}", base.kt1);
        assert!(binned.kt1 < -0.6 && binned.kt1 > -0.66, "{}", binned.kt1);
    }
}
