// Kit gap of the netlist variants

use crate::characterise::access;
use crate::characterise::bench::{self, CellBench, Mode, Point};
use crate::characterise::kit_median::{self, KitComparison, OwnTable};
use crate::characterise::planned::{Arc, CellPlan, Levels, Plan};
use crate::liberty::{self, KitTable};
use crate::profile::Corner;
use crate::spice::card::{Bin, model_scale, scales_set, spice_number};
use crate::spice::{ModelFile, Tree};
use crate::table::{Form, Table};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

// the kit corner whose shipped tables the variants are compared with
pub const KIT_CORNER: &str = "tt_025C_1v80";
// the plain netlist's widths, added up by model and length, must equal the layout's within this share
pub const WIDTH_SHARE: f64 = 1e-3;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Variant {
    Plain,
    C,
    R,
    Rc,
}

impl Variant {
    pub const ALL: [Variant; 4] = [Variant::Plain, Variant::C, Variant::R, Variant::Rc];

    pub fn name(self) -> &'static str {
        match self {
            Variant::Plain => "plain",
            Variant::C => "c",
            Variant::R => "r",
            Variant::Rc => "rc",
        }
    }

    fn netlist(self) -> &'static str {
        match self {
            Variant::Plain => "the kit's own subcircuit from its SPICE library, as it is",
            Variant::C => "Magic with capacitance only (`templates/magic/extract_c.tcl`)",
            Variant::R => "the extracted netlist with every capacitor removed",
            Variant::Rc => "the extracted netlist that the flow characterises",
        }
    }

    fn access(self) -> &'static str {
        match self {
            Variant::Plain | Variant::C => "the card's default nrd and nrs",
            Variant::R | Variant::Rc => "nrd=0 nrs=0, the layout's resistors",
        }
    }
}

// the variants that each model tree is measured on; the ngspice tree takes the plain and rc netlists only
pub fn tree_variants(tree: Tree) -> &'static [Variant] {
    match tree {
        Tree::Combined => &Variant::ALL,
        Tree::Ngspice => &[Variant::Plain, Variant::Rc],
    }
}

// where a variant's netlist of a cell is written, relative to the root
pub fn netlist_path(variant: Variant, full_name: &str) -> PathBuf {
    Path::new("build/kit-gap").join(variant.name()).join(format!("{full_name}.spice"))
}

// the kit's own subcircuit of one cell, from the library's netlist, as it is
pub fn kit_subcircuit(library: &str, full_name: &str) -> Result<String> {
    let opens = |line: &str, name: Option<&str>| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.first().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && name.is_none_or(|name| words.get(1).is_some_and(|word| *word == name))
    };
    let mut lines = library.lines().skip_while(|line| !opens(line, Some(full_name)));
    let first = lines.next().with_context(|| format!("the kit's netlist has no subcircuit of {full_name}"))?;
    let mut text = vec![first];
    for line in lines {
        if opens(line, None) {
            break;
        }
        text.push(line);
        if line.trim().to_lowercase().starts_with(".ends") {
            return Ok(text.join("\n") + "\n");
        }
    }
    bail!("the kit's subcircuit of {full_name} has no .ends")
}

// A variant netlist holds the extracted netlist's ports, at least one FET, no resistor and no instance but the
// card's FETs, and leaves nrd and nrs to the card.
fn check_variant(text: &str, full_name: &str, ports: &[String], variant: Variant) -> Result<()> {
    let found = crate::characterise::extract::ports(text, full_name).with_context(|| format!("the {} netlist has no subcircuit {full_name}", variant.name()))?;
    if found != ports {
        bail!("the {} netlist of {full_name} has ports {found:?}, and the extracted netlist {ports:?}", variant.name());
    }
    let mut fets = 0;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match line.chars().next().map(|first| first.to_ascii_uppercase()) {
            Some('X') if crate::characterise::extract::is_fet(&words) => fets += 1,
            Some('X') => bail!("the {} netlist of {full_name} instantiates a subcircuit that is no FET of the card: {line:?}", variant.name()),
            Some('R') => bail!("the {} netlist of {full_name} holds a resistor: {line:?}", variant.name()),
            _ => {}
        }
        if line.starts_with(['X', 'x']) && words.iter().any(|word| ["nrd=", "nrs="].iter().any(|key| word.to_lowercase().starts_with(key))) {
            bail!("the {} netlist of {full_name} sets the access resistance that the card should give: {line:?}", variant.name());
        }
    }
    if fets == 0 {
        bail!("the {} netlist of {full_name} holds no transistor", variant.name());
    }
    if !text.lines().any(|line| line.trim().eq_ignore_ascii_case(".ends")) {
        bail!("the {} netlist of {full_name} has no .ends", variant.name());
    }
    Ok(())
}

// The extracted netlist without its capacitors: the layout's resistors alone. A capacitor written over more than one
// line, or a netlist without a resistor, fails.
pub fn resistors_only(rc: &str, full_name: &str) -> Result<String> {
    let mut kept = Vec::new();
    let mut dropped = 0;
    let mut after_capacitor = false;
    for line in rc.lines() {
        if line.starts_with('+') && after_capacitor {
            bail!("the rc netlist of {full_name} continues a capacitor on another line: {line:?}");
        }
        after_capacitor = line.starts_with(['C', 'c']);
        if after_capacitor {
            dropped += 1;
        } else {
            kept.push(line);
        }
    }
    if !kept.iter().any(|line| line.starts_with(['R', 'r'])) {
        bail!("the rc netlist of {full_name} holds no resistor, so it has no r variant");
    }
    Ok(format!("* {full_name}: the extracted netlist without its {dropped} capacitors, written by valley-temp kit-gap\n{}\n", kept.join("\n")))
}

// the C extraction with its checks, each run of capacitor lines in one order
pub fn finish_c(text: &str, full_name: &str, ports: &[String]) -> Result<String> {
    check_variant(text, full_name, ports, Variant::C)?;
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    Ok(crate::characterise::extract::in_order(&lines).join("\n") + "\n")
}


// one FET instance, its length and width in metres
#[derive(Clone, Debug, PartialEq)]
pub struct Fet {
    pub name: String,
    pub model: String,
    pub length: f64,
    pub width: f64,
    pub fingers: f64,
    // whether it gives its diffusion areas and perimeters
    pub areas: bool,
}

// the FETs of a netlist, with their dimensions taken at the model library's scale
pub fn fets(netlist: &str, scale: f64) -> Result<Vec<Fet>> {
    let mut found = Vec::new();
    for line in netlist.lines().filter(|line| line.starts_with(['X', 'x'])) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !crate::characterise::extract::is_fet(&words) {
            continue;
        }
        let at = access::model_at(&words).context("a FET line has no model")?;
        let mut parameters = BTreeMap::new();
        for word in &words[at + 1..] {
            let (key, value) = word.split_once('=').with_context(|| format!("cannot read {word:?} of {line:?}"))?;
            parameters.insert(key.to_lowercase(), spice_number(value).with_context(|| format!("in {line:?}"))?);
        }
        let size = |key: &str| parameters.get(key).copied().with_context(|| format!("{line:?} gives no {key}"));
        found.push(Fet {
            name: words[0].to_string(),
            model: words[at].to_lowercase(),
            length: size("l")? * scale,
            width: size("w")? * scale,
            fingers: parameters.get("nf").copied().unwrap_or(1.0),
            areas: ["ad", "as", "pd", "ps"].iter().all(|key| parameters.contains_key(*key)),
        });
    }
    Ok(found)
}


// what the units check of the plain netlists found under one model tree
#[derive(Clone, Debug, PartialEq)]
pub struct Units {
    pub tree: Tree,
    pub files: usize,
    pub scale: f64,
    // the model files that set it
    pub scale_files: Vec<PathBuf>,
    pub fets: usize,
    pub without_areas: usize,
    pub narrowest: f64,
    pub widest: f64,
    pub shortest: f64,
    pub longest: f64,
    // whether the card's default ad, as, pd and ps are zero for every model of the plain netlists
    pub area_defaults_zero: bool,
    // the card's default nrd and nrs of each model, as written
    pub access: BTreeMap<String, (access::Written, access::Written)>,
}

impl Units {
    fn new(tree: Tree) -> Units {
        Units {
            tree,
            files: 0,
            scale: 1.0,
            scale_files: Vec::new(),
            fets: 0,
            without_areas: 0,
            narrowest: f64::INFINITY,
            widest: 0.0,
            shortest: f64::INFINITY,
            longest: 0.0,
            area_defaults_zero: true,
            access: BTreeMap::new(),
        }
    }
}

// the model files that one set of cards loads, and what the units check reads from them
struct Loaded {
    files: Vec<ModelFile>,
    text: String,
    scale: f64,
    scale_files: Vec<PathBuf>,
    models: BTreeMap<String, Model>,
}

// the bins and defaults of one FET model
struct Model {
    bins: Vec<Bin>,
    areas_zero: bool,
    access: (access::Written, access::Written),
}

impl Loaded {
    fn read(cards: &[String]) -> Result<Loaded> {
        let files = crate::spice::model_files(cards)?;
        let mut texts: Vec<&str> = cards.iter().map(String::as_str).collect();
        texts.extend(files.iter().map(|file| file.text.as_str()));
        let scale = model_scale(&texts)?;
        let mut scale_files = Vec::new();
        for file in &files {
            if !scales_set(&file.text)?.is_empty() {
                scale_files.push(file.path.clone());
            }
        }
        let text = texts.join("\n");
        Ok(Loaded { files, text, scale, scale_files, models: BTreeMap::new() })
    }

    fn model(&mut self, name: &str) -> Result<&Model> {
        if !self.models.contains_key(name) {
            let mut areas_zero = true;
            for key in ["ad", "as", "pd", "ps"] {
                areas_zero &= access::card_default(&self.text, name, key)? == 0.0;
            }
            let model = Model {
                bins: crate::spice::card::bins(&self.text, name)?,
                areas_zero,
                access: (access::default_written(&self.files, name, "nrd")?, access::default_written(&self.files, name, "nrs")?),
            };
            self.models.insert(name.to_string(), model);
        }
        self.models.get(name).context("a model went missing")
    }
}

// Every FET of the plain netlist must fall in a bin of its model at the library's scale, and its widths, added up
// by model and length, must equal those of the extracted netlist.
pub fn check_units(cell: &str, plain: &[Fet], layout: &[Fet], bins: &BTreeMap<String, Vec<Bin>>) -> Result<()> {
    if plain.is_empty() {
        bail!("{cell}: the plain netlist holds no FET");
    }
    for fet in plain {
        let found = bins.get(&fet.model).with_context(|| format!("{cell}: the model library has no bins of {}", fet.model))?;
        if !found.iter().any(|bin| bin.holds(fet.length, fet.width / fet.fingers)) {
            bail!(
                "{cell}: the plain {} ({}) at L {:e} m and W {:e} m falls in no bin of its model; the netlist's units do not fit the model library",
                fet.name, fet.model, fet.length, fet.width
            );
        }
    }
    let totals = |fets: &[Fet]| -> BTreeMap<(String, i64), f64> {
        let mut sums = BTreeMap::new();
        for fet in fets {
            *sums.entry((fet.model.clone(), (fet.length * 1e12).round() as i64)).or_insert(0.0) += fet.width;
        }
        sums
    };
    let (ours, theirs) = (totals(plain), totals(layout));
    if ours.keys().ne(theirs.keys()) {
        bail!("{cell}: the plain netlist has FETs of {:?} by model and length in pm, and the extracted netlist {:?}", ours.keys().collect::<Vec<_>>(), theirs.keys().collect::<Vec<_>>());
    }
    for ((model, length), width) in &ours {
        let other = theirs[&(model.clone(), *length)];
        if (width - other).abs() > WIDTH_SHARE * other.abs() {
            bail!("{cell}: the plain {model} at L {length} pm add up to W {width:e} m, and the extracted ones to {other:e} m");
        }
    }
    Ok(())
}

// the kit's tables of a cell's arcs must lie on the index that the variants are simulated at
// each arc as (related pin, output, slews, loads)
type ArcIndex<'a> = (&'a str, &'a str, &'a [f64], &'a [f64]);

fn check_index(cell: &str, kit: &[KitTable], arcs: &[ArcIndex]) -> Result<()> {
    let same = |a: &[f64], b: &[f64]| crate::characterise::plan::same_index(a, b);
    for table in kit {
        let (_, _, slews, loads) = arcs
            .iter()
            .find(|(related, pin, _, _)| *related == table.related_pin && *pin == table.pin)
            .with_context(|| format!("{cell}: the plan has no arc of {} to {}", table.related_pin, table.pin))?;
        if !same(&table.table.slews, slews) || !same(&table.table.loads, loads) {
            bail!(
                "{cell}: the kit's {} table of {} to {} lies on {} slews and {} loads, not on the plan's index of the kit",
                table.form.liberty_name(), table.related_pin, table.pin, table.table.slews.len(), table.table.loads.len()
            );
        }
    }
    Ok(())
}

// medians over one set of entries, in percent
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub entries: usize,
    pub percent: f64,
}

impl Figure {
    pub fn of(values: &[f64]) -> Result<Figure> {
        Ok(Figure { entries: values.len(), percent: 100.0 * kit_median::median(values)? })
    }
}

// the timing types of the plan's arcs, in the order the report gives them
pub const TIMING_TYPES: [&str; 4] = ["combinational", "rising_edge", "three_state_enable", "three_state_disable"];

// the figures of one timing type's tables
#[derive(Clone, Debug, PartialEq)]
pub struct TypeGroup {
    pub timing_type: &'static str,
    pub absolute: Figure,
    pub signed: Figure,
    pub by_form: Vec<(Form, Figure)>,
}

// one set of own tables against the kit
#[derive(Clone, Debug)]
pub struct Gap {
    pub absolute: Figure,
    pub signed: Figure,
    pub groups: Vec<TypeGroup>,
    pub comparison: KitComparison,
}

// Own tables against the kit's, as the tables stage matches them: the absolute median and the signed median over
// every entry, then the same for each timing type with the signed median of each form. An own table that the kit
// has no table for fails.
pub fn compare(cell: &str, own: &[OwnTable], kit: &[KitTable]) -> Result<Gap> {
    let comparison = kit_median::kit_errors(own, kit).with_context(|| format!("{cell} at {KIT_CORNER}"))?;
    if !comparison.not_compared.is_empty() {
        bail!("{cell}: the kit has no table at {KIT_CORNER} of {}", comparison.not_compared.join(", "));
    }
    let absolute = Figure::of(&comparison.errors).with_context(|| format!("{cell}: no entry lies inside the kit's tables"))?;
    let signed_all: Vec<f64> = comparison.entries.iter().map(kit_median::KitEntry::signed).collect();
    let signed = Figure::of(&signed_all)?;
    let groups = by_timing_type(cell, own, &comparison)?;
    Ok(Gap { absolute, signed, groups, comparison })
}

// The entries grouped by the timing type of their table and then by form, in the order of TIMING_TYPES and
// Form::ALL. A table whose timing type is not one of those fails, so that no entry drops out of the groups.
pub fn by_timing_type(cell: &str, own: &[OwnTable], comparison: &KitComparison) -> Result<Vec<TypeGroup>> {
    for table in own {
        if !TIMING_TYPES.contains(&table.timing_type.as_str()) {
            bail!("{cell}: the {} table of {} has the timing type {:?}, which is none of {}", table.form.liberty_name(), table.arc, table.timing_type, TIMING_TYPES.join(", "));
        }
    }
    let mut groups = Vec::new();
    for timing_type in TIMING_TYPES {
        let entries: Vec<&kit_median::KitEntry> = comparison
            .entries
            .iter()
            .filter(|entry| own.get(entry.table).is_some_and(|table| table.timing_type == timing_type))
            .collect();
        if entries.is_empty() {
            continue;
        }
        let absolute: Vec<f64> = entries.iter().map(|entry| entry.signed().abs()).collect();
        let signed: Vec<f64> = entries.iter().map(|entry| entry.signed()).collect();
        let mut by_form = Vec::new();
        for form in Form::ALL {
            let values: Vec<f64> = entries.iter().filter(|entry| own[entry.table].form == form).map(|entry| entry.signed()).collect();
            if !values.is_empty() {
                by_form.push((form, Figure::of(&values)?));
            }
        }
        groups.push(TypeGroup { timing_type, absolute: Figure::of(&absolute)?, signed: Figure::of(&signed)?, by_form });
    }

    // check that every entry found its group
    let grouped: usize = groups.iter().map(|group| group.signed.entries).sum();
    if grouped != comparison.entries.len() {
        bail!("{cell}: {grouped} of {} entries fall in a timing type's group", comparison.entries.len());
    }
    Ok(groups)
}

// The median step from one variant to the next at each entry, over the kit's value, so that the steps from the
// plain netlist add up to the rc netlist's signed error entry by entry.
pub fn step(from: &KitComparison, to: &KitComparison) -> Result<Figure> {
    if from.entries.len() != to.entries.len() {
        bail!("the variants compare {} and {} entries", from.entries.len(), to.entries.len());
    }
    let mut values = Vec::new();
    for (a, b) in from.entries.iter().zip(&to.entries) {
        if a.table != b.table || a.slew != b.slew || a.load != b.load || a.kit != b.kit {
            bail!("the variants' entries are not the same points: {a:?} and {b:?}");
        }
        values.push((b.own - a.own) / a.kit.abs().max(1e-15));
    }
    Figure::of(&values)
}

// the side states as text, for the report
pub fn state_text(state: &Levels) -> String {
    if state.is_empty() {
        return "none".to_string();
    }
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

// measured values of one tree, variant, cell, arc and side state, by form and grid place
type Key = (Tree, Variant, usize, usize, Levels);
type Values = BTreeMap<Key, BTreeMap<Form, BTreeMap<(usize, usize), (Point, Option<f64>)>>>;

// the table of one form from one side state; a point without a value fails with the point named
fn table_of(values: &Values, key: &Key, form: Form, cell: &str, slews: &[f64], loads: &[f64]) -> Result<Table> {
    let found = values
        .get(key)
        .and_then(|forms| forms.get(&form))
        .with_context(|| format!("{cell}: no {} point of {} under the {} tree was simulated", key.1.name(), state_text(&key.4), key.0.name()))?;
    let mut rows = Vec::new();
    for i in 0..slews.len() {
        let mut row = Vec::new();
        for j in 0..loads.len() {
            let (point, value) = found.get(&(i, j)).with_context(|| format!("{cell}: a {} point is missing", key.1.name()))?;
            let value = value.with_context(|| {
                format!(
                    "the {} netlist under the {} tree gave no {} after {} window doublings at {}",
                    key.1.name(), key.0.name(), form.liberty_name(), bench::DOUBLINGS, crate::characterise::plan::describe(cell, point)
                )
            })?;
            row.push(value);
        }
        rows.push(row);
    }
    Table::new(slews.to_vec(), loads.to_vec(), rows)
}

// an own table of one arc, for the kit comparison
fn own_table(arc: &Arc, form: Form, table: Table) -> OwnTable {
    OwnTable { arc: arc.id.clone(), related: arc.related.clone(), pin: arc.pin.clone(), timing_type: arc.timing_type.clone(), form, table: Some(table) }
}

// the state whose values a table of the plan takes for one form
fn table_state(arc: &Arc, form: Form) -> &Levels {
    if form.rising() { &arc.rise_state } else { &arc.fall_state }
}

// the arcs that keep one table for several free side states
fn kept(arc: &Arc) -> bool {
    arc.states.len() > 1 && !arc.probe.split && !arc.three_state()
}

// one row of the side-state table
#[derive(Clone, Debug)]
pub struct StateRow {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub state: Levels,
    pub edges: String,
    pub cell_median: Figure,
    pub arc_median: Figure,
    pub arc_signed: Figure,
    pub against_table: Figure,
}

// one row of the variant table
#[derive(Clone, Debug)]
pub struct VariantRow {
    pub cell: String,
    pub tree: Tree,
    pub variant: Variant,
    pub gap: Gap,
}

// the steps between variants of one cell
#[derive(Clone, Debug)]
pub struct StepRow {
    pub cell: String,
    pub plain: Figure,
    pub capacitance: Figure,
    pub resistance: Figure,
    // the r netlist against the plain one
    pub resistance_alone: Figure,
    pub rc: Figure,
}

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    let corner: Corner = plan.corners.iter().find(|corner| corner.name == KIT_CORNER).cloned().with_context(|| format!("the plan has no corner {KIT_CORNER}, the kit corner of the kit gap"))?;

    // read the kit's tables and index
    println!("kit-gap: reading the kit's tables at {KIT_CORNER}");
    let shipped = plan.profile.shipped_liberty(KIT_CORNER)?;
    let library = liberty::parse::parse_file(&shipped)?;
    let header = liberty::read::header(&library)?;
    let mut kits = Vec::new();
    let mut indexes = Vec::new();
    for cell in &plan.cells {
        let kit = liberty::read::kit_tables(&library, &header, &cell.full_name).with_context(|| format!("{}: the kit's tables at {KIT_CORNER}", cell.name))?;
        let kit: Vec<KitTable> = kit.into_iter().filter(|table| cell.arcs.iter().any(|arc| arc.related == table.related_pin && arc.pin == table.pin)).collect();
        // each arc's index is the kit's, one load index an output; each supply's added slews live apart from it
        let arcs: Vec<ArcIndex> = cell.arcs.iter().map(|arc| (arc.related.as_str(), arc.pin.as_str(), arc.slews.as_slice(), arc.loads.as_slice())).collect();
        check_index(&cell.name, &kit, &arcs)?;
        indexes.extend(cell.arcs.iter().map(|arc| (arc.slews.clone(), arc.loads.clone())));
        kits.push(kit);
    }

    // write, check and simulate the variants
    println!("kit-gap: writing the plain, c, r and rc netlists of {} cells under build/kit-gap", plan.cells.len());
    let units = write_netlists(root, plan)?;
    let values = simulate(root, plan, &corner)?;

    // compare every variant with the kit
    let mut variant_rows = Vec::new();
    let mut step_rows = Vec::new();
    let mut state_rows = Vec::new();
    for (cell_index, cell) in plan.cells.iter().enumerate() {
        let kit = &kits[cell_index];
        let mut gaps = BTreeMap::new();
        for tree in Tree::ALL {
            for variant in tree_variants(tree) {
                let variant = *variant;
                let mut own = Vec::new();
                for (arc_index, arc) in cell.arcs.iter().enumerate() {
                    for form in arc.forms() {
                        let form = *form;
                        let key = (tree, variant, cell_index, arc_index, table_state(arc, form).clone());
                        own.push(own_table(arc, form, table_of(&values, &key, form, &cell.name, &arc.slews, &arc.loads)?));
                    }
                }
                let gap = compare(&cell.name, &own, kit)?;
                println!(
                    "  {} {} under {}: kit median {:.2}% over {} entries, signed {:+.2}%",
                    cell.name, variant.name(), tree.name(), gap.absolute.percent, gap.absolute.entries, gap.signed.percent
                );
                gaps.insert((tree, variant), (own, gap));
            }
        }
        let combined = |variant: Variant| &gaps[&(Tree::Combined, variant)];
        step_rows.push(StepRow {
            cell: cell.name.clone(),
            plain: combined(Variant::Plain).1.signed.clone(),
            capacitance: step(&combined(Variant::Plain).1.comparison, &combined(Variant::C).1.comparison)?,
            resistance: step(&combined(Variant::C).1.comparison, &combined(Variant::Rc).1.comparison)?,
            resistance_alone: step(&combined(Variant::Plain).1.comparison, &combined(Variant::R).1.comparison)?,
            rc: combined(Variant::Rc).1.signed.clone(),
        });
        state_rows.extend(side_states(cell_index, cell, &values, &combined(Variant::Rc).0, kit)?);
        for (key, (_, gap)) in gaps {
            variant_rows.push(VariantRow { cell: cell.name.clone(), tree: key.0, variant: key.1, gap });
        }
    }

    // write the figures and the report
    let csv = figures_csv(&variant_rows, &step_rows, &state_rows);
    crate::files::write(&plan.folder(root).join("kit-gap/gap.csv"), &csv)?;
    let plan_text = crate::files::read(&plan.folder(root).join("plan.json"))?;
    let run = format!("kit-gap-{}", crate::files::digest(&[&plan_text, &csv]));
    let report = report(&run, plan, &indexes, &units, &variant_rows, &step_rows, &state_rows)?;
    let written = format!("reports/kit-gap-{}.md", plan.profile.name);
    crate::files::write(&root.join(&written), &report)?;
    println!("kit-gap: wrote {written} and {}, run {run}", plan.folder(Path::new("")).join("kit-gap/gap.csv").display());
    Ok(())
}

// The four netlists of every cell under build/kit-gap, each checked, and the units of the plain ones checked
// against the model files of each tree.
fn write_netlists(root: &Path, plan: &Plan) -> Result<Vec<Units>> {
    let profile = &plan.profile;
    let kit_library = crate::files::read(&crate::characterise::extract::kit_netlist_path(profile)?)?;
    let mut units: Vec<Units> = Tree::ALL.iter().map(|tree| Units::new(*tree)).collect();

    // check each tree's own start-up lines
    for tree in Tree::ALL {
        let library = profile.tree_library(tree)?;
        crate::spice::check_spinit(&library.parent().context("the model library has no folder")?.join("spinit"))?;
    }
    let mut loaded: BTreeMap<(Tree, Vec<String>), Loaded> = BTreeMap::new();
    for cell in &plan.cells {
        let text = format!(
            "* {}: the kit's own subcircuit from {}.spice, as it is, written by valley-temp kit-gap\n{}",
            cell.full_name, profile.library, kit_subcircuit(&kit_library, &cell.full_name)?
        );
        check_variant(&text, &cell.full_name, &cell.ports, Variant::Plain)?;
        crate::files::write(&root.join(netlist_path(Variant::Plain, &cell.full_name)), &text)?;
        let rc = crate::files::read(&root.join(&cell.netlist))?;

        // check the plain netlist's units under each tree
        for found in &mut units {
            let tree = found.tree;
            let cards = crate::spice::tree_cards(tree, &profile.tree_library(tree)?, &profile.process, &text)?;
            let models = match loaded.entry((tree, cards)) {
                std::collections::btree_map::Entry::Occupied(entry) => entry.into_mut(),
                std::collections::btree_map::Entry::Vacant(entry) => {
                    let read = Loaded::read(&entry.key().1).with_context(|| format!("the {} model tree", tree.name()))?;
                    entry.insert(read)
                }
            };
            let plain = fets(&text, models.scale)?;
            let layout = fets(&rc, models.scale)?;
            let mut bins = BTreeMap::new();
            for name in plain.iter().map(|fet| fet.model.clone()).collect::<BTreeSet<_>>() {
                let model = models.model(&name).with_context(|| format!("{}: the {} model tree", cell.name, tree.name()))?;
                found.area_defaults_zero &= model.areas_zero;
                found.access.insert(name.clone(), model.access.clone());
                bins.insert(name, model.bins.clone());
            }
            check_units(&cell.name, &plain, &layout, &bins).with_context(|| format!("under the {} model tree", tree.name()))?;
            found.files = found.files.max(models.files.len());
            found.scale = models.scale;
            found.scale_files = models.scale_files.clone();
            found.fets += plain.len();
            found.without_areas += plain.iter().filter(|fet| !fet.areas).count();
            for fet in &plain {
                found.narrowest = found.narrowest.min(fet.width);
                found.widest = found.widest.max(fet.width);
                found.shortest = found.shortest.min(fet.length);
                found.longest = found.longest.max(fet.length);
            }
        }

        // copy the extracted netlist, and write it again without its capacitors
        crate::files::write(&root.join(netlist_path(Variant::Rc, &cell.full_name)), &rc)?;
        crate::files::write(&root.join(netlist_path(Variant::R, &cell.full_name)), &resistors_only(&rc, &cell.full_name)?)?;
    }

    // extract capacitance only
    plan.cells.par_iter().try_for_each(|cell| -> Result<()> {
        let (text, version) = crate::characterise::extract::magic(root, profile, &cell.name, "extract_c.tcl", &root.join("build/kit-gap/work").join(&cell.full_name))?;
        let finished = finish_c(&text, &cell.full_name, &cell.ports)?;
        let header = format!(
            "* {}: C extracted by valley-temp kit-gap with templates/magic/extract_c.tcl ({version}), no resistor\n\
             * every FET keeps the card's default nrd and nrs\n",
            cell.full_name
        );
        crate::files::write(&root.join(netlist_path(Variant::C, &cell.full_name)), &(header + &finished))
    })?;
    Ok(units)
}

// Every variant of each tree at the kit's own index points of each cell, in the states that the plan's tables take,
// and on the rc netlist under the combined tree also in every free side state of an arc that keeps one table.
fn simulate(root: &Path, plan: &Plan, corner: &Corner) -> Result<Values> {
    let mut values: Values = BTreeMap::new();
    let runs = Tree::ALL.iter().flat_map(|tree| tree_variants(*tree).iter().map(move |variant| (*tree, *variant)));
    for (tree, variant) in runs {
        let mut benches = Vec::new();
        for cell in &plan.cells {
            let netlist = netlist_path(variant, &cell.full_name);
            let netlist_sha256 = crate::files::sha256(&crate::files::read(&root.join(&netlist))?);
            benches.push(CellBench::with_tree(root, plan, &CellPlan { netlist, netlist_sha256, ..cell.clone() }, tree)?);
        }
        let mut requests = Vec::new();
        let mut labels = Vec::new();
        for (cell_index, cell) in plan.cells.iter().enumerate() {
            for (arc_index, arc) in cell.arcs.iter().enumerate() {
                let (slews, loads) = (&arc.slews, &arc.loads);
                let mut states: Vec<Levels> = arc.simulated().into_iter().map(|(state, _, _)| state).collect();
                if tree == Tree::Combined && variant == Variant::Rc && kept(arc) {
                    let free: Vec<Levels> = arc.states.iter().filter(|state| !states.contains(state)).cloned().collect();
                    states.extend(free);
                }
                for state in states {
                    for (i, slew) in slews.iter().enumerate() {
                        for (j, load) in loads.iter().enumerate() {
                            let window = bench::window(arc, &state, corner.vdd, corner.temp, *slew, *load);
                            requests.push((cell_index, Point::of(arc, &state, corner, *slew, *load, window)));
                            labels.push(((tree, variant, cell_index, arc_index, state.clone()), i, j));
                        }
                    }
                }
            }
        }
        println!("kit-gap: {} netlists under the {} tree, {} points at {KIT_CORNER}", variant.name(), tree.name(), requests.len());
        // name the sessions, the combined tree's as before
        let stage = match tree {
            Tree::Combined => format!("kitgap-{}", variant.name()),
            Tree::Ngspice => format!("kitgap-{}-{}", tree.name(), variant.name()),
        };
        let results = bench::measure(root, &benches, &requests, Mode::Simulate, &stage)?;
        for ((key, i, j), ((_, point), measured)) in labels.into_iter().zip(requests.into_iter().zip(results)) {
            let forms = values.entry(key).or_default();
            for form in point.forms() {
                let form = *form;
                forms.entry(form).or_default().insert((i, j), (point.clone(), measured.get(form)));
            }
        }
    }
    Ok(values)
}

// each full side state of the cell's arcs that keep one table, on the rc netlist
fn side_states(
    cell_index: usize,
    cell: &CellPlan,
    values: &Values,
    rc_own: &[OwnTable],
    kit: &[KitTable],
) -> Result<Vec<StateRow>> {
    let mut rows = Vec::new();
    for (arc_index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| kept(arc)) {
        let (slews, loads) = (&arc.slews, &arc.loads);
        for state in &arc.states {
            let key = (Tree::Combined, Variant::Rc, cell_index, arc_index, state.clone());
            let mut arc_own = Vec::new();
            let mut against = Vec::new();
            for form in Form::ALL {
                let table = table_of(values, &key, form, &cell.name, slews, loads)?;
                let used = table_of(values, &(Tree::Combined, Variant::Rc, cell_index, arc_index, table_state(arc, form).clone()), form, &cell.name, slews, loads)?;
                for (row, used_row) in table.values.iter().zip(&used.values) {
                    against.extend(row.iter().zip(used_row).map(|(value, reference)| (value - reference) / reference.abs().max(1e-15)));
                }
                arc_own.push(own_table(arc, form, table));
            }
            let arc_kit: Vec<KitTable> = kit.iter().filter(|table| table.related_pin == arc.related && table.pin == arc.pin).cloned().collect();
            let arc_gap = compare(&cell.name, &arc_own, &arc_kit)?;
            let mut cell_own: Vec<OwnTable> = rc_own.iter().filter(|table| table.arc != arc.id).cloned().collect();
            cell_own.extend(arc_own);
            let cell_gap = compare(&cell.name, &cell_own, kit)?;
            let edges: Vec<&str> = [("rise", &arc.rise_state), ("fall", &arc.fall_state)].iter().filter(|(_, used)| *used == state).map(|(edge, _)| *edge).collect();
            rows.push(StateRow {
                cell: cell.name.clone(),
                arc: arc.id.clone(),
                timing_type: arc.timing_type.clone(),
                state: state.clone(),
                edges: edges.join(" and "),
                cell_median: cell_gap.absolute,
                arc_median: arc_gap.absolute,
                arc_signed: arc_gap.signed,
                against_table: Figure::of(&against)?,
            });
        }
    }
    Ok(rows)
}

// every figure of the report, one a line; a figure over tables of every timing type gives its type as all
fn figures_csv(variants: &[VariantRow], steps: &[StepRow], states: &[StateRow]) -> String {
    let mut text = String::from("figure,tree,cell,variant,arc,state,timing_type,form,entries,median_percent\n");
    let mut line = |figure: &str, tree: Tree, cell: &str, variant: &str, arc: &str, state: &str, timing_type: &str, form: &str, found: &Figure| {
        text += &format!("{figure},{},{cell},{variant},{arc},{state},{timing_type},{form},{},{:.4}\n", tree.name(), found.entries, found.percent);
    };
    for row in variants {
        line("kit_median", row.tree, &row.cell, row.variant.name(), "", "", "all", "all", &row.gap.absolute);
        line("signed", row.tree, &row.cell, row.variant.name(), "", "", "all", "all", &row.gap.signed);
        for group in &row.gap.groups {
            line("kit_median", row.tree, &row.cell, row.variant.name(), "", "", group.timing_type, "all", &group.absolute);
            line("signed", row.tree, &row.cell, row.variant.name(), "", "", group.timing_type, "all", &group.signed);
            for (form, found) in &group.by_form {
                line("signed", row.tree, &row.cell, row.variant.name(), "", "", group.timing_type, form.liberty_name(), found);
            }
        }
    }
    let combined = Tree::Combined;
    for row in steps {
        line("step_plain_against_kit", combined, &row.cell, "plain", "", "", "all", "all", &row.plain);
        line("step_capacitance", combined, &row.cell, "c", "", "", "all", "all", &row.capacitance);
        line("step_layout_resistance", combined, &row.cell, "rc", "", "", "all", "all", &row.resistance);
        line("step_rc_against_kit", combined, &row.cell, "rc", "", "", "all", "all", &row.rc);
    }
    for row in states {
        let state = state_text(&row.state);
        line("state_cell_kit_median", combined, &row.cell, "rc", &row.arc, &state, "all", "all", &row.cell_median);
        line("state_arc_kit_median", combined, &row.cell, "rc", &row.arc, &state, &row.timing_type, "all", &row.arc_median);
        line("state_arc_signed", combined, &row.cell, "rc", &row.arc, &state, &row.timing_type, "all", &row.arc_signed);
        line("state_against_table_state", combined, &row.cell, "rc", &row.arc, &state, &row.timing_type, "all", &row.against_table);
    }
    text
}

fn percent(found: &Figure) -> String {
    format!("{:.2}", found.percent)
}

fn signed(found: &Figure) -> String {
    format!("{:+.2}", found.percent)
}

// the report, in the user guide's style
fn report(
    run: &str,
    plan: &Plan,
    indexes: &[(Vec<f64>, Vec<f64>)],
    units: &[Units],
    variants: &[VariantRow],
    steps: &[StepRow],
    states: &[StateRow],
) -> Result<String> {
    let mut text = format!(
        "Generated by valley-temp kit-gap, run {run}, from the plan of profile {} with {}.\n\n",
        plan.profile.name,
        crate::spice::version()?
    );
    text += &format!("# Kit gap at {KIT_CORNER}\n\n");
    let sizes: BTreeSet<String> = indexes.iter().map(|(slews, loads)| format!("{} slews by {} loads", slews.len(), loads.len())).collect();
    text += &format!(
        "This report takes every arc of the plan through four netlists of each cell and compares the tables with the kit's \
         shipped tables at {KIT_CORNER}, at the kit's own index points only ({} a table), so the kit's values \
         are read as shipped. The kit median is the median of |own - kit| / kit over those entries. The tables stage gates \
         the same median at 10%, over every entry inside the kit's range with the kit interpolated between its points. A \
         signed median is the median of (own - kit) / kit, so a positive figure is slower than the kit. Each table takes \
         the side state that the plan gives it for its edge. The decks load the combined model tree, section {process} of \
         `libs.tech/{combined}`, which makes every library. The last section measures the plain and rc netlists again under \
         the kit's older ngspice tree, section {process} of `libs.tech/{ngspice}`, which makes no library. The netlists are \
         these:\n\n",
        sizes.into_iter().collect::<Vec<_>>().join(" or "),
        process = plan.profile.process,
        combined = Tree::Combined.library(),
        ngspice = Tree::Ngspice.library(),
    );
    text += "| Variant | Netlist | Access resistance |\n|---|---|---|\n";
    for variant in Variant::ALL {
        text += &format!("| {} | {} | {} |\n", variant.name(), variant.netlist(), variant.access());
    }

    // describe the plain netlist's units
    let kit = plan.profile.kit_root()?;
    text += "\n## Units of the plain netlist\n\n";
    text += "The kit writes its FET sizes as `w=420000u`, which SPICE reads as 0.42. Each tree's model files set a scale on \
             instance dimensions, and at that scale the plain netlists' FETs are these:\n\n";
    text += "| Tree | Files loaded | Scale | Set in | FETs | Widths (um) | Lengths (um) |\n|---|---|---|---|---|---|---|\n";
    let range = |low: f64, high: f64| if low == high { format!("{:.2}", low * 1e6) } else { format!("{:.2} to {:.2}", low * 1e6, high * 1e6) };
    for found in units {
        let set_in: Vec<String> = found.scale_files.iter().map(|path| format!("`{}`", kit_path(path, &kit))).collect();
        text += &format!(
            "| {} | {} | {:e} | {} | {} | {} | {} |\n",
            found.tree.name(), found.files, found.scale, if set_in.is_empty() { "none".to_string() } else { set_in.join(", ") },
            found.fets, range(found.narrowest, found.widest), range(found.shortest, found.longest)
        );
    }
    text += &format!(
        "\nUnder each tree every FET of the plain netlists falls in a bin of its model, and their widths, added up by model \
         and length, equal those of the extracted netlists within {}%.",
        100.0 * WIDTH_SHARE
    );
    let fets = units.first().map_or(0, |found| found.fets);
    let without = units.first().map_or(0, |found| found.without_areas);
    let defaults = if units.iter().all(|found| found.area_defaults_zero) { "zero under both trees" } else { "not zero for every model" };
    text += &match without {
        0 => " Every one of them gives ad, as, pd and ps.\n".to_string(),
        count if count == fets => {
            format!(" None of them gives ad, as, pd or ps, and the card's default for each is {defaults}, so the plain netlists give the card no diffusion area or perimeter to take junction capacitance from.\n")
        }
        count => format!(" {count} of them give no ad, as, pd or ps, and the card's default for each is {defaults}.\n"),
    };
    text += &format!(
        "\nThe files loaded are every file that the section includes, followed through nested includes, and their text is \
         part of each point's cache key. Each tree's own `spinit` sets only lines that the decks' start-up file holds \
         (`{}`), so neither tree needs other start-up lines.\n",
        crate::spice::SPICEINIT.trim_end().replace('\n', "`, `")
    );

    // tabulate the card's access defaults
    text += "\n## Access resistance of the card\n\n";
    text += "The plain and c netlists give no nrd or nrs, so each of their FETs takes the default of its model's subcircuit, \
             read from the line below. The rc netlists set nrd=0 nrs=0 and hold the layout's resistors under both trees.\n\n";
    text += "| Tree | Model | Default nrd | Default nrs | Read at |\n|---|---|---|---|---|\n";
    for found in units {
        for (model, (nrd, nrs)) in &found.access {
            let lines = if nrd.path == nrs.path && nrd.line == nrs.line {
                format!("line {}", nrd.line)
            } else {
                format!("lines {} and {}", nrd.line, nrs.line)
            };
            text += &format!("| {} | {model} | `{}` | `{}` | `{}` {lines} |\n", found.tree.name(), nrd.value, nrs.value, kit_path(&nrd.path, &kit));
        }
    }
    let zero = |written: &access::Written| spice_number(&written.value).is_ok_and(|value| value == 0.0);
    let without: Vec<&str> = units.iter().filter(|found| found.access.values().all(|(nrd, nrs)| zero(nrd) && zero(nrs))).map(|found| found.tree.name()).collect();
    if !without.is_empty() {
        text += &format!(
            "\nUnder the {} tree the plain netlists' FETs therefore have no drain or source access resistance at all.\n",
            without.join(" and ")
        );
    }

    // tabulate the kit median by variant
    text += "\n## Kit median by variant\n\nThese are the figures of the combined tree. The median and the signed medians are in percent of the kit's value. \
             Each row covers the tables of one timing type. A cell whose arcs are of more than one timing type first gives a row over \
             all its tables, whose form columns are left empty.\n\n";
    text += "| Cell | Variant | Timing type | Entries | Kit median | Signed | cell_rise | cell_fall | rise_transition | fall_transition |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for row in variants.iter().filter(|row| row.tree == Tree::Combined) {
        text += &figure_rows(&format!("{} | {}", row.cell, row.variant.name()), &row.gap);
    }

    // tabulate the steps between variants
    text += "\n## Steps between variants\n\nEach step is the median, over the same entries, of the change from one netlist to the next over the kit's value, \
             in percent. Capacitance is the c netlist against the plain one. Layout resistance is the rc netlist against the c one, so it \
             holds the layout's resistors in place of the card's default access. At each entry the plain error and the two steps add up \
             to the rc error, while their medians need not. Resistance alone is the r netlist against the plain one, the layout's \
             resistors without any capacitance.\n\n";
    text += "| Cell | Plain against the kit | Capacitance | Layout resistance | RC against the kit | Resistance alone |\n|---|---|---|---|---|---|\n";
    for row in steps {
        text += &format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            row.cell, signed(&row.plain), signed(&row.capacitance), signed(&row.resistance), signed(&row.rc), signed(&row.resistance_alone)
        );
    }

    // tabulate the side states
    text += "\n## Side states of the arcs that keep one table\n\n";
    if states.is_empty() {
        text += "No arc of the plan keeps one table for several free side states.\n";
    } else {
        text += "Each full side state of such an arc is simulated on the rc netlist in turn. The cell median is the cell's kit median \
                 with that arc's tables taken from the state, the arc median and its signed median cover that arc's four tables alone, \
                 and the last column is the signed median of the state against the state that the plan's table takes for each edge. \
                 All are in percent.\n\n";
        text += "| Cell | Arc | Side state | The table's state for | Cell median | Arc median | Arc signed | Against the table's state |\n|---|---|---|---|---|---|---|---|\n";
        for row in states {
            let edges = if row.edges.is_empty() { "none" } else { row.edges.as_str() };
            let against = format!("{:+.3}", row.against_table.percent);
            text += &format!(
                "| {} | {} | {} | {edges} | {} | {} | {} | {against} |\n",
                row.cell, row.arc, state_text(&row.state), percent(&row.cell_median), percent(&row.arc_median), signed(&row.arc_signed)
            );
        }
    }

    // tabulate both trees
    text += "\n## Both model trees\n\n";
    text += "The plain and rc netlists are simulated under the ngspice tree at the same points and in the same side states as \
             under the combined tree, whose rows repeat the figures above. The ngspice tree is a measurement only, and no library \
             takes its values. All figures are in percent of the kit's value, and the rows are grouped by timing type as above.\n\n";
    text += "| Cell | Tree | Netlist | Timing type | Entries | Kit median | Signed | cell_rise | cell_fall | rise_transition | fall_transition |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    for cell in &plan.cells {
        for variant in [Variant::Plain, Variant::Rc] {
            for tree in Tree::ALL {
                let row = variants
                    .iter()
                    .find(|row| row.cell == cell.name && row.tree == tree && row.variant == variant)
                    .with_context(|| format!("{}: no {} figures under the {} tree", cell.name, variant.name(), tree.name()))?;
                text += &figure_rows(&format!("{} | {} | {}", row.cell, tree.name(), variant.name()), &row.gap);
            }
        }
    }
    Ok(text)
}

// The rows of one gap after its leading cells, one for each timing type with the signed median of each form. A
// gap of more than one timing type first gives the figures over all its tables, with the form cells empty.
fn figure_rows(leading: &str, gap: &Gap) -> String {
    let mut text = String::new();
    if gap.groups.len() > 1 {
        text += &format!("| {leading} | all | {} | {} | {} |  |  |  |  |\n", gap.absolute.entries, percent(&gap.absolute), signed(&gap.signed));
    }
    for group in &gap.groups {
        let form = |form: Form| group.by_form.iter().find(|(found, _)| *found == form).map_or("none".to_string(), |(_, figure)| signed(figure));
        text += &format!(
            "| {leading} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
            group.timing_type, group.absolute.entries, percent(&group.absolute), signed(&group.signed),
            form(Form::CellRise), form(Form::CellFall), form(Form::RiseTransition), form(Form::FallTransition)
        );
    }
    text
}

// a model file's path under the kit's root, with each .. taken out
fn kit_path(path: &Path, kit: &Path) -> String {
    let mut tidy = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::ParentDir if tidy.file_name().is_some() => {
                tidy.pop();
            }
            std::path::Component::CurDir => {}
            other => tidy.push(other),
        }
    }
    tidy.strip_prefix(kit).map_or_else(|_| tidy.display().to_string(), |inside| inside.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_table(form: Form, table: Table) -> KitTable {
        KitTable { pin: "Y".into(), related_pin: "A".into(), timing_type: "combinational".into(), form, table }
    }

    fn own(form: Form, table: Table) -> OwnTable {
        OwnTable { arc: "A_Y_neg".into(), related: "A".into(), pin: "Y".into(), timing_type: "combinational".into(), form, table: Some(table) }
    }

    // a table whose entries all differ
    fn base() -> Table {
        let slews = vec![10e-12, 40e-12, 160e-12];
        let loads = vec![1e-15, 3e-15, 9e-15];
        let values = slews.iter().map(|s| loads.iter().map(|l| 20e-12 + 0.5 * s + 8e3 * l).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    fn scaled(table: &Table, factor: f64) -> Table {
        Table::new(table.slews.clone(), table.loads.clone(), table.values.iter().map(|row| row.iter().map(|v| v * factor).collect()).collect()).unwrap()
    }

    #[test]
    fn the_signed_median_keeps_the_sign_of_a_known_offset() {
        let kit: Vec<KitTable> = Form::ALL.iter().map(|form| kit_table(*form, base())).collect();
        for (factor, expected) in [(1.08, 8.0), (0.92, -8.0)] {
            let ours: Vec<OwnTable> = Form::ALL.iter().map(|form| own(*form, scaled(&base(), factor))).collect();
            let gap = compare("nand2_1", &ours, &kit).unwrap();
            assert_eq!(gap.absolute.entries, 36);
            assert!((gap.absolute.percent - 8.0).abs() < 1e-9, "{}", gap.absolute.percent);
            assert!((gap.signed.percent - expected).abs() < 1e-9, "{}", gap.signed.percent);
            assert_eq!(gap.groups.len(), 1);
            assert_eq!(gap.groups[0].by_form.len(), 4);
            assert!(gap.groups[0].by_form.iter().all(|(_, figure)| figure.entries == 9 && (figure.percent - expected).abs() < 1e-9));
        }
    }

    #[test]
    fn each_form_keeps_its_own_sign() {
        let kit: Vec<KitTable> = Form::ALL.iter().map(|form| kit_table(*form, base())).collect();
        let ours = vec![
            own(Form::CellRise, scaled(&base(), 1.2)),
            own(Form::CellFall, scaled(&base(), 0.9)),
            own(Form::RiseTransition, scaled(&base(), 1.05)),
            own(Form::FallTransition, scaled(&base(), 0.97)),
        ];
        let gap = compare("nand2_1", &ours, &kit).unwrap();
        let found: Vec<f64> = gap.groups[0].by_form.iter().map(|(_, figure)| figure.percent).collect();
        for (value, expected) in found.iter().zip([20.0, -10.0, 5.0, -3.0]) {
            assert!((value - expected).abs() < 1e-9, "{found:?}");
        }
    }

    // a table of ebufn_2's shape, of the arc that its timing type gives
    fn typed(timing_type: &str, form: Form, factor: f64) -> (OwnTable, KitTable) {
        let (arc, related) = match timing_type {
            "combinational" => ("A_Z_pos", "A"),
            _ => ("TE_B_Z", "TE_B"),
        };
        let ours = OwnTable { arc: arc.into(), related: related.into(), pin: "Z".into(), timing_type: timing_type.into(), form, table: Some(scaled(&base(), factor)) };
        let theirs = KitTable { pin: "Z".into(), related_pin: related.into(), timing_type: timing_type.into(), form, table: base() };
        (ours, theirs)
    }

    fn close(found: &Figure, entries: usize, percent: f64) -> bool {
        found.entries == entries && (found.percent - percent).abs() < 1e-9
    }

    #[test]
    fn each_timing_type_gives_its_own_group_in_either_order() {
        let tables = [
            typed("combinational", Form::CellRise, 1.2),
            typed("combinational", Form::CellFall, 0.9),
            typed("three_state_enable", Form::CellRise, 1.05),
            typed("three_state_enable", Form::CellFall, 0.97),
        ];
        let mut reversed = tables.clone();
        reversed.reverse();
        for order in [tables, reversed] {
            let (ours, kit): (Vec<OwnTable>, Vec<KitTable>) = order.into_iter().unzip();
            let gap = compare("ebufn_2", &ours, &kit).unwrap();
            assert!(close(&gap.absolute, 36, 7.5) && close(&gap.signed, 36, 1.0), "{:?} {:?}", gap.absolute, gap.signed);
            let types: Vec<&str> = gap.groups.iter().map(|group| group.timing_type).collect();
            assert_eq!(types, ["combinational", "three_state_enable"]);
            let (combinational, enable) = (&gap.groups[0], &gap.groups[1]);
            assert!(close(&combinational.absolute, 18, 15.0) && close(&combinational.signed, 18, 5.0), "{combinational:?}");
            assert!(close(&enable.absolute, 18, 4.0) && close(&enable.signed, 18, 1.0), "{enable:?}");
            let forms = |group: &TypeGroup| group.by_form.iter().map(|(form, found)| (*form, found.entries, (found.percent * 1e6).round() / 1e6)).collect::<Vec<_>>();
            assert_eq!(forms(combinational), [(Form::CellRise, 9, 20.0), (Form::CellFall, 9, -10.0)]);
            assert_eq!(forms(enable), [(Form::CellRise, 9, 5.0), (Form::CellFall, 9, -3.0)]);
        }
    }

    #[test]
    fn a_cell_of_one_timing_type_gives_one_group() {
        let (ours, kit): (Vec<OwnTable>, Vec<KitTable>) = [typed("combinational", Form::CellRise, 1.2), typed("combinational", Form::FallTransition, 0.9)].into_iter().unzip();
        let gap = compare("buf_1", &ours, &kit).unwrap();
        assert_eq!(gap.groups.len(), 1);
        let group = &gap.groups[0];
        assert_eq!(group.timing_type, "combinational");
        assert_eq!((&group.absolute, &group.signed), (&gap.absolute, &gap.signed));
        assert_eq!(group.by_form.iter().map(|(form, _)| *form).collect::<Vec<_>>(), [Form::CellRise, Form::FallTransition]);
        assert_eq!(figure_rows("buf_1 | rc", &gap).lines().count(), 1);
    }

    #[test]
    fn a_table_of_a_missing_or_unknown_timing_type_fails() {
        for timing_type in ["", "combinational_rise"] {
            let (ours, kit): (Vec<OwnTable>, Vec<KitTable>) = [typed("combinational", Form::CellRise, 1.2), typed(timing_type, Form::CellRise, 1.05)].into_iter().unzip();
            let error = compare("ebufn_2", &ours, &kit).unwrap_err().to_string();
            assert!(error.contains("ebufn_2") && error.contains(&format!("timing type {timing_type:?}")), "{error}");
        }

        // an entry of no listed table falls in no group
        let (ours, kit): (Vec<OwnTable>, Vec<KitTable>) = [typed("combinational", Form::CellRise, 1.2)].into_iter().unzip();
        let mut comparison = kit_median::kit_errors(&ours, &kit).unwrap();
        by_timing_type("ebufn_2", &ours, &comparison).unwrap();
        comparison.entries[0].table = 3;
        assert!(by_timing_type("ebufn_2", &ours, &comparison).unwrap_err().to_string().contains("8 of 9 entries"));
    }

    #[test]
    fn a_cell_whose_kit_table_is_missing_fails() {
        let kit = vec![kit_table(Form::CellRise, base())];
        let ours = vec![own(Form::CellRise, base()), own(Form::CellFall, base())];
        let error = compare("nand2_1", &ours, &kit).unwrap_err().to_string();
        assert!(error.contains("nand2_1") && error.contains("A_Y_neg cell_fall"), "{error}");
        let error = compare("nand2_1", &ours, &[]).unwrap_err().to_string();
        assert!(error.contains("the kit has no table"), "{error}");
    }

    #[test]
    fn steps_add_up_to_the_rc_error_at_each_entry() {
        let kit = vec![kit_table(Form::CellRise, base())];
        let plain = compare("nand2_1", &[own(Form::CellRise, scaled(&base(), 0.9))], &kit).unwrap();
        let c = compare("nand2_1", &[own(Form::CellRise, scaled(&base(), 1.0))], &kit).unwrap();
        let rc = compare("nand2_1", &[own(Form::CellRise, scaled(&base(), 1.15))], &kit).unwrap();
        let capacitance = step(&plain.comparison, &c.comparison).unwrap();
        let resistance = step(&c.comparison, &rc.comparison).unwrap();
        assert!((capacitance.percent - 10.0).abs() < 1e-9 && (resistance.percent - 15.0).abs() < 1e-9);
        assert!((plain.signed.percent + capacitance.percent + resistance.percent - rc.signed.percent).abs() < 1e-9);
        assert!((step(&c.comparison, &plain.comparison).unwrap().percent + 10.0).abs() < 1e-9);

        // entries of other points are refused
        let mut moved = rc.comparison.clone();
        moved.entries[0].load *= 2.0;
        assert!(step(&c.comparison, &moved).is_err());
        moved.entries.pop();
        assert!(step(&c.comparison, &moved).is_err());
    }

    const LIBRARY: &str = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n\
                           X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                           X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n\n\
                           .subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n\
                           X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";

    #[test]
    fn the_plain_subcircuit_is_taken_as_it_is() {
        let text = kit_subcircuit(LIBRARY, "sky130_fd_sc_hd__inv_1").unwrap();
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__inv_1 A") && text.ends_with("l=150000u\n.ends\n"), "{text}");
        assert!(!text.contains("nand2"));
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from);
        check_variant(&text, "sky130_fd_sc_hd__inv_1", &ports, Variant::Plain).unwrap();
        assert!(check_variant(&text, "sky130_fd_sc_hd__inv_1", &ports[..5], Variant::Plain).is_err());
    }

    #[test]
    fn a_plain_netlist_without_the_cell_fails_naming_it() {
        let error = kit_subcircuit(LIBRARY, "sky130_fd_sc_hd__a2bb2oi_1").unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__a2bb2oi_1"), "{error}");
        let error = kit_subcircuit(&LIBRARY.replacen(".ends\n", "", 1), "sky130_fd_sc_hd__inv_1").unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_1") && error.contains(".ends"), "{error}");

        // a name that only begins like the cell's is another cell
        assert!(kit_subcircuit(LIBRARY, "sky130_fd_sc_hd__nand2").is_err());
    }

    #[test]
    fn a_variant_with_a_resistor_a_stranger_or_its_own_access_fails() {
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from);
        let text = kit_subcircuit(LIBRARY, "sky130_fd_sc_hd__inv_1").unwrap();
        let check = |text: &str| check_variant(text, "sky130_fd_sc_hd__inv_1", &ports, Variant::C);
        assert!(check(&text.replace(".ends", "R0 Y Y.n0 12.5\n.ends")).unwrap_err().to_string().contains("resistor"));
        assert!(check(&text.replace(".ends", "X9 A Y sky130_fd_sc_hd__buf_1\n.ends")).unwrap_err().to_string().contains("no FET"));
        assert!(check(&text.replace("l=150000u\nX1", "l=150000u nrd=0\nX1")).unwrap_err().to_string().contains("access"));
        assert!(check(&text.replace(".ends\n", "")).unwrap_err().to_string().contains(".ends"));
        let bare: String = text.lines().filter(|line| !line.starts_with('X')).map(|line| format!("{line}\n")).collect();
        assert!(check(&bare).unwrap_err().to_string().contains("no transistor"));
    }

    #[test]
    fn the_scale_and_access_of_a_nested_tree_are_read_from_their_files() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models/nested");
        let cards = crate::spice::section(&folder.join("models.lib.spice"), "tt").unwrap();
        let mut loaded = Loaded::read(&cards).unwrap();
        assert_eq!(loaded.scale, 1e-6);
        assert_eq!(loaded.scale_files, [folder.join("corners/../all.spice")]);
        let model = loaded.model("testlib__nfet_01v8").unwrap();
        assert!(model.areas_zero);
        assert_eq!(model.bins, [Bin { lmin: 0.15e-6, lmax: 0.18e-6, wmin: 0.42e-6, wmax: 1e-6 }]);
        let (nrd, nrs) = &model.access;
        assert_eq!((nrd.line, nrd.value.as_str(), nrs.line, nrs.value.as_str()), (4, "0", 4, "0"));
        assert!(nrd.path.ends_with("fets/nfet.spice"));
        assert_eq!(kit_path(&nrd.path, &folder), "fets/nfet.spice");

        // a device that the tree does not define fails
        assert!(loaded.model("testlib__pfet_01v8_hvt").is_err());
    }


    // bins of 0.15 to 0.18 um long and 0.42 to 1 um wide for both models
    fn bins() -> BTreeMap<String, Vec<Bin>> {
        let bin = Bin { lmin: 0.15e-6, lmax: 0.18e-6, wmin: 0.42e-6, wmax: 1e-6 };
        ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"].map(|model| (model.to_string(), vec![bin])).into()
    }

    const LAYOUT: &str = "X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0\n\
                          X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0\n";

    #[test]
    fn the_plain_units_fit_the_model_library_at_its_scale() {
        let plain = fets(LIBRARY.split("\n\n").next().unwrap(), 1e-6).unwrap();
        assert_eq!(plain.len(), 2);
        assert!((plain[0].width - 0.65e-6).abs() < 1e-18 && (plain[1].length - 0.15e-6).abs() < 1e-18, "{plain:?}");
        assert!(!plain[0].areas);
        let layout = fets(LAYOUT, 1e-6).unwrap();
        assert!(layout[1].areas);
        check_units("inv_1", &plain, &layout, &bins()).unwrap();

        // read without the library's scale, the kit's widths are metres wide and fall in no bin
        let unscaled = fets(LIBRARY.split("\n\n").next().unwrap(), 1.0).unwrap();
        let error = check_units("inv_1", &unscaled, &fets(LAYOUT, 1.0).unwrap(), &bins()).unwrap_err().to_string();
        assert!(error.contains("no bin"), "{error}");
    }

    #[test]
    fn widths_just_past_the_share_or_of_another_model_fail() {
        let plain = fets(LIBRARY.split("\n\n").next().unwrap(), 1e-6).unwrap();
        let inside = fets(&LAYOUT.replace("w=0.65", "w=0.65064"), 1e-6).unwrap();
        check_units("inv_1", &plain, &inside, &bins()).unwrap();
        let past = fets(&LAYOUT.replace("w=0.65", "w=0.65066"), 1e-6).unwrap();
        assert!(check_units("inv_1", &plain, &past, &bins()).unwrap_err().to_string().contains("add up"));
        let fewer = fets(LAYOUT.lines().next().unwrap(), 1e-6).unwrap();
        assert!(check_units("inv_1", &plain, &fewer, &bins()).is_err());
        assert!(check_units("inv_1", &fewer, &plain, &bins()).is_err());
        let mut unknown = bins();
        unknown.remove("sky130_fd_pr__pfet_01v8_hvt");
        assert!(check_units("inv_1", &plain, &fets(LAYOUT, 1e-6).unwrap(), &unknown).unwrap_err().to_string().contains("no bins"));
        assert!(check_units("inv_1", &[], &plain, &bins()).is_err());
    }

    #[test]
    fn the_r_netlist_keeps_every_line_but_the_capacitors() {
        let rc = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0 nrs=0\n\
                  R0 a_1# A 12.5\nC0 Y VGND 0.25f\nc1 A VGND 0.1f\n.ends\n";
        let r = resistors_only(rc, "sky130_fd_sc_hd__inv_1").unwrap();
        assert!(r.starts_with("* sky130_fd_sc_hd__inv_1: the extracted netlist without its 2 capacitors"), "{r}");
        assert!(r.contains("R0 a_1# A 12.5") && r.contains("nrd=0 nrs=0") && r.contains(".ends"), "{r}");
        assert!(!r.lines().any(|line| line.starts_with(['C', 'c'])), "{r}");
        assert!(resistors_only(&rc.replace("R0 a_1# A 12.5\n", ""), "sky130_fd_sc_hd__inv_1").is_err());
        assert!(resistors_only(&rc.replace("C0 Y VGND 0.25f\n", "C0 Y VGND\n+ 0.25f\n"), "sky130_fd_sc_hd__inv_1").is_err());
    }

    #[test]
    fn a_kit_table_off_the_plan_index_fails() {
        let table = base();
        fn arc<'a>(slews: &'a [f64], loads: &'a [f64]) -> Vec<ArcIndex<'a>> {
            vec![("A", "Y", slews, loads)]
        }
        let (slews, loads) = (table.slews.as_slice(), table.loads.as_slice());
        check_index("nand2_1", &[kit_table(Form::CellRise, table.clone())], &arc(slews, loads)).unwrap();
        let mut longer = table.slews.clone();
        longer.push(640e-12);
        assert!(check_index("nand2_1", &[kit_table(Form::CellRise, table.clone())], &arc(&longer, loads)).is_err());
        let mut moved = table.loads.clone();
        moved[1] *= 1.001;
        let error = check_index("nand2_1", &[kit_table(Form::CellFall, table.clone())], &arc(slews, &moved)).unwrap_err().to_string();
        assert!(error.contains("cell_fall table of A to Y"), "{error}");
        let error = check_index("nand2_1", &[kit_table(Form::CellFall, table.clone())], &[("B", "Y", slews, loads)]).unwrap_err().to_string();
        assert!(error.contains("no arc of A to Y"), "{error}");
    }

    #[test]
    fn the_c_netlist_is_the_same_in_any_capacitor_order() {
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from);
        let text = kit_subcircuit(LIBRARY, "sky130_fd_sc_hd__inv_1").unwrap();
        let one = text.replace(".ends", "C0 A Y 0.085f\nC1 VPWR Y 0.21f\nC2 Y VNB 0.1f\n.ends");
        let other = text.replace(".ends", "C0 Y VNB 0.1f\nC1 A Y 0.085f\nC2 VPWR Y 0.21f\n.ends");
        let (one, other) = (finish_c(&one, "sky130_fd_sc_hd__inv_1", &ports).unwrap(), finish_c(&other, "sky130_fd_sc_hd__inv_1", &ports).unwrap());
        assert_eq!(one, other);
        assert!(finish_c(&text.replace(".ends", "R0 Y Y.n0 12.5\n.ends"), "sky130_fd_sc_hd__inv_1", &ports).is_err());
    }

    #[test]
    fn a_garbled_or_missing_size_fails() {
        assert!(fets("X0 a b c d sky130_fd_pr__nfet_01v8 w=650000x l=150000u\n", 1e-6).is_err());
        assert!(fets("X0 a b c d sky130_fd_pr__nfet_01v8 w=650000u\n", 1e-6).unwrap_err().to_string().contains("gives no l"));
    }
}
