// The card check: method C's reading of the model card against ngspice, before C is fitted

use super::{Network, REFERENCE_KELVIN, ZERO_CELSIUS};
use crate::characterise::devices::{NFET, PFET, output_sizes};
use crate::characterise::planned::Plan;
use crate::profile::Profile;
use crate::spice::card::{Card, Temperature};
use crate::spice::{self, cache::Cache, cache::Figures};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

// the card's threshold must equal ngspice's vth within this, at every fit and held-out temperature
pub const GATE_VOLTS: f64 = 1e-3;
// a sweep that moves the threshold this much further than the card, or the mobility this share, is a finding
pub const SHIFT_VOLTS: f64 = 10e-3;
pub const MOBILITY_SHARE: f64 = 0.05;
// the sweeps: |Vds| in the linear region, the gate step, and the constant current a square (100 nA times W/L)
pub const LINEAR_VOLTS: f64 = 0.05;
pub const SWEEP_STEP: f64 = 0.005;
pub const CURRENT_A_SQUARE: f64 = 100e-9;

// the card's model of each network: the hvt pfet pulls up (rising outputs), the nfet pulls down (falling ones)
pub fn model_of(network: Network) -> &'static str {
    match network {
        Network::PullUp => PFET,
        Network::PullDown => NFET,
    }
}

// one FET size, in the netlist's units (um)
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub model: String,
    pub w: f64,
    pub l: f64,
}

impl Device {
    pub fn name(&self) -> String {
        format!("{} w={} l={}", self.model.trim_start_matches("sky130_fd_pr__"), self.w, self.l)
    }
}

// ngspice's figures of one size at one temperature
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub celsius: f64,
    // vth in the operating point with |Vgs| = |Vds| = Vdd and Vbs = 0, as a magnitude, by supply
    pub thresholds: Vec<(f64, f64)>,
    // from the sweep at |Vds| = 50 mV: |Vgs| where Id is 100 nA times W/L, and the largest dId/dVgs
    pub constant_current: f64,
    pub transconductance: f64,
}

// one size: the card's terms, ngspice's figures at TNOM and at each temperature, and the gate's worst
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Checked {
    pub device: Device,
    pub card: Temperature,
    // the bin's own kt1 and ute, without their binning terms
    pub base_kt1: f64,
    pub base_ute: f64,
    pub at_tnom: Measured,
    pub measured: Vec<Measured>,
    // the largest |card - ngspice| over every supply and fit or held-out temperature, volts, and where
    pub worst_gate: f64,
    pub worst_at: String,
}

// a cell's output devices by network, or why method C cannot take the cell
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellDevices {
    pub cell: String,
    pub devices: Vec<(Network, Device)>,
    pub refused: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CardCheck {
    pub profile: String,
    pub run: String,
    pub checked: Vec<Checked>,
    pub cells: Vec<CellDevices>,
    pub findings: Vec<String>,
}

impl CardCheck {
    pub fn path(out: &Path) -> PathBuf {
        out.join("card").join("card.json")
    }

    // the check of this run, which passed its gate
    pub fn read(out: &Path, run: &str) -> Result<CardCheck> {
        let path = CardCheck::path(out);
        let check: CardCheck = crate::files::read_json(&path).with_context(|| format!("run the card stage first ({} is missing or garbled)", path.display()))?;
        if check.run != run {
            bail!("{} was written for run {}, and the tables are of run {run}; run the card stage again", path.display(), check.run);
        }
        if let Some(failed) = check.checked.iter().find(|checked| !(checked.worst_gate <= GATE_VOLTS)) {
            bail!("{}: the card's threshold of {} is {:.2} mV from ngspice's vth {}", path.display(), failed.device.name(), failed.worst_gate * 1e3, failed.worst_at);
        }
        Ok(check)
    }

    pub fn checked(&self, device: &Device) -> Option<&Checked> {
        self.checked.iter().find(|checked| checked.device == *device)
    }

    pub fn cell(&self, name: &str) -> Option<&CellDevices> {
        self.cells.iter().find(|cell| cell.cell == name)
    }
}

// ngspice's vth at TNOM at one supply
pub fn at_tnom(checked: &Checked, vdd: f64) -> Option<f64> {
    checked.at_tnom.thresholds.iter().find(|(supply, _)| *supply == vdd).map(|(_, value)| *value)
}

// The output devices of one cell by network: the most common size of each model on each output, which must be one
// size a model over the cell's outputs, because method C takes one device a network.
pub fn cell_devices(cell: &str, netlist: &str, outputs: &[&str]) -> CellDevices {
    let mut devices: Vec<(Network, Device)> = Vec::new();
    for output in outputs {
        let sizes = match output_sizes(netlist, output, &[NFET, PFET]) {
            Ok(sizes) => sizes,
            Err(error) => return CellDevices { cell: cell.to_string(), devices: Vec::new(), refused: Some(format!("output {output}: {error:#}")) },
        };
        for size in sizes {
            let network = if size.model == PFET { Network::PullUp } else { Network::PullDown };
            let device = Device { model: size.model.clone(), w: size.w, l: size.l };
            match devices.iter().find(|(known, _)| *known == network) {
                Some((_, known)) if *known != device => {
                    let reason = format!("its outputs are driven by {} and {}, and method C takes one device a network", known.name(), device.name());
                    return CellDevices { cell: cell.to_string(), devices: Vec::new(), refused: Some(reason) };
                }
                Some(_) => {}
                None => devices.push((network, device)),
            }
        }
    }
    devices.sort_by_key(|(network, _)| *network);
    CellDevices { cell: cell.to_string(), devices, refused: None }
}

// The largest gap between the card's threshold, anchored at ngspice's vth at TNOM, and ngspice's vth, over the
// given temperatures and every supply; an anchor or a value that is missing fails.
pub fn gate(card: &Temperature, at_tnom: &Measured, measured: &[Measured], temperatures: &[f64]) -> Result<(f64, String)> {
    let mut worst: Option<(f64, String)> = None;
    for celsius in temperatures {
        let found = measured.iter().find(|known| known.celsius == *celsius).with_context(|| format!("no operating point at {celsius} C"))?;
        for (vdd, anchor) in &at_tnom.thresholds {
            let (_, value) = found.thresholds.iter().find(|(supply, _)| supply == vdd).with_context(|| format!("no threshold at {vdd:.2} V and {celsius} C"))?;
            let gap = (card.threshold(*anchor, celsius + ZERO_CELSIUS) - value).abs();
            if !gap.is_finite() {
                bail!("the threshold at {vdd:.2} V and {celsius} C is not finite");
            }
            if worst.as_ref().is_none_or(|(known, _)| gap > *known) {
                worst = Some((gap, format!("at {vdd:.2} V and {celsius} C ({:.4} V against {value:.4} V)", card.threshold(*anchor, celsius + ZERO_CELSIUS))));
            }
        }
    }
    worst.context("the gate has no temperature or supply to compare")
}

// one temperature of a size's sweeps against the card, both taken from 25 C
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub celsius: f64,
    pub shift: f64,
    pub card_shift: f64,
    pub ratio: f64,
    pub card_ratio: f64,
}

impl Sweep {
    pub fn shift_finding(&self) -> bool {
        (self.shift - self.card_shift).abs() > SHIFT_VOLTS
    }

    pub fn mobility_finding(&self) -> bool {
        (self.ratio / self.card_ratio - 1.0).abs() > MOBILITY_SHARE
    }
}

// each temperature's threshold shift and mobility ratio from 25 C, from the sweeps and from the card
pub fn sweeps(checked: &Checked) -> Result<Vec<Sweep>> {
    let reference = REFERENCE_KELVIN - ZERO_CELSIUS;
    let base = checked.measured.iter().find(|known| known.celsius == reference).with_context(|| format!("{}: no sweep at {reference} C", checked.device.name()))?;
    let card = &checked.card;
    let mut found = Vec::new();
    for measured in &checked.measured {
        let kelvin = measured.celsius + ZERO_CELSIUS;
        let sweep = Sweep {
            celsius: measured.celsius,
            shift: measured.constant_current - base.constant_current,
            card_shift: card.threshold(0.0, kelvin) - card.threshold(0.0, REFERENCE_KELVIN),
            ratio: measured.transconductance / base.transconductance,
            card_ratio: card.low_field(kelvin) / card.low_field(REFERENCE_KELVIN),
        };
        if ![sweep.shift, sweep.card_shift, sweep.ratio, sweep.card_ratio].iter().all(|value| value.is_finite()) {
            bail!("{}: a figure of the sweep at {} C is not finite", checked.device.name(), measured.celsius);
        }
        found.push(sweep);
    }
    Ok(found)
}

// the findings of one size: each temperature where the sweep departs from the card past its limit
pub fn findings(checked: &Checked) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for sweep in sweeps(checked)? {
        if sweep.shift_finding() {
            found.push(format!(
                "{}: the threshold moves {:+.1} mV from 25 C to {} C in the sweep and {:+.1} mV by the card, {:.1} mV apart",
                checked.device.name(), sweep.shift * 1e3, sweep.celsius, sweep.card_shift * 1e3, (sweep.shift - sweep.card_shift).abs() * 1e3
            ));
        }
        if sweep.mobility_finding() {
            found.push(format!(
                "{}: the low-field mobility at {} C is {:.4} of its 25 C value in the sweep and {:.4} by the card, {:+.1}% apart",
                checked.device.name(), sweep.celsius, sweep.ratio, sweep.card_ratio, 100.0 * (sweep.ratio / sweep.card_ratio - 1.0)
            ));
        }
    }
    Ok(found)
}

// every simulated temperature: the profile's and the card's TNOM
fn temperatures(profile: &Profile, tnom: f64) -> Vec<f64> {
    let mut all = profile.temperatures();
    if !all.contains(&tnom) {
        all.push(tnom);
    }
    all.sort_by(f64::total_cmp);
    all
}

// the jobs of one model's session: an operating point a supply and a sweep, at each temperature
#[derive(Clone, Debug, PartialEq)]
enum Job {
    Op { celsius: f64, vdd: f64 },
    Sweep { celsius: f64 },
}

// One session a model: every size of it at every temperature, through the cache.
pub fn simulate(root: &Path, profile: &Profile, model: &str, devices: &[&Device], all: &[f64]) -> Result<BTreeMap<(usize, u64), Measured>> {
    let pfet = model == PFET;
    let stop = profile.supplies.iter().copied().fold(f64::NAN, f64::max);
    let mut lines = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        let bias = if pfet { "0 0 supply supply" } else { "supply supply 0 0" };
        lines.push(format!("xv{index} {bias} {model} w={} l={} nrd=0 nrs=0", device.w, device.l));
        lines.push(format!("xs{index} drain{index} gate 0 0 {model} w={} l={} nrd=0 nrs=0", device.w, device.l));
        lines.push(format!("vd{index} drain{index} 0 {}", if pfet { -LINEAR_VOLTS } else { LINEAR_VOLTS }));
    }
    let text = lines.join("\n");
    let cards = spice::model_cards(&profile.model_library()?, &profile.process, &text)?;
    let head_values: BTreeMap<&str, String> = [
        ("session", "{session}".to_string()),
        ("model", model.to_string()),
        ("process", profile.process.clone()),
        ("models", cards.join("\n")),
        ("vdd", profile.supplies[0].to_string()),
        ("devices", text.clone()),
        ("options", spice::SETTINGS.options()),
        ("points", "{points}".to_string()),
    ]
    .into();
    let head = spice::render(&spice::template(root, "device_iv.sp")?, &head_values)?;
    let (op, sweep) = (spice::template(root, "device_iv_op.sp")?, spice::template(root, "device_iv_sweep.sp")?);

    let mut jobs = Vec::new();
    let mut blocks = Vec::new();
    for celsius in all {
        for vdd in &profile.supplies {
            let lets: Vec<String> = (0..devices.len()).map(|index| format!("let vth{index} = @m.xv{index}.m{model}[vth]")).collect();
            let values: Vec<String> = (0..devices.len()).map(|index| format!("vth{index}=$&vth{index}")).collect();
            let block: BTreeMap<&str, String> =
                [("job", "{job}".to_string()), ("vdd", vdd.to_string()), ("celsius", celsius.to_string()), ("lets", lets.join("\n")), ("values", values.join(" "))].into();
            blocks.push(spice::render(&op, &block)?);
            jobs.push(Job::Op { celsius: *celsius, vdd: *vdd });
        }
        let mut lets = Vec::new();
        let mut values = Vec::new();
        for (index, device) in devices.iter().enumerate() {
            let target = CURRENT_A_SQUARE * device.w / device.l;
            lets.push(format!("let id{index} = abs(i(vd{index}))"));
            lets.push(format!("let gm{index} = abs(deriv(id{index}))"));
            lets.push(format!("meas dc vcc{index} find vga when id{index}={target:e}"));
            lets.push(format!("meas dc top{index} max gm{index}"));
            values.push(format!("vcc{index}=$&vcc{index} gm{index}=$&top{index}"));
        }
        let signed_stop = if pfet { -stop } else { stop };
        let signed_step = if pfet { -SWEEP_STEP } else { SWEEP_STEP };
        let block: BTreeMap<&str, String> = [
            ("job", "{job}".to_string()),
            ("celsius", celsius.to_string()),
            ("stop", signed_stop.to_string()),
            ("step", signed_step.to_string()),
            ("drain", LINEAR_VOLTS.to_string()),
            ("lets", lets.join("\n")),
            ("values", values.join(" ")),
        ]
        .into();
        blocks.push(spice::render(&sweep, &block)?);
        jobs.push(Job::Sweep { celsius: *celsius });
    }

    let cache = Cache::new(&root.join("build/cache"))?;
    let models = spice::models_digest(&cards)?;
    let keys: Vec<String> = blocks.iter().map(|block| spice::point_key(&head, block, &text, &models)).collect::<Result<_>>()?;
    let mut raws: Vec<Option<Figures>> = keys.iter().map(|key| cache.get(key)).collect::<Result<_>>()?;
    if raws.iter().any(Option::is_none) {
        let session = format!("card-{}", model.trim_start_matches("sky130_fd_pr__"));
        let deck = spice::session_deck(&head, &session, &blocks);
        let outcome = spice::session::run(&crate::files::build(root, &profile.name).join("runs").join(&session), &deck, blocks.len(), &|| {})?;
        for line in &outcome.lines {
            let figures: Figures = line.values.iter().cloned().collect();
            cache.put(&keys[line.job], &figures)?;
            raws[line.job] = Some(figures);
        }
    }
    gather(devices, &jobs, &raws)
}

// each size's figures at each temperature, from the jobs' results; a missing figure fails
fn gather(devices: &[&Device], jobs: &[Job], raws: &[Option<Figures>]) -> Result<BTreeMap<(usize, u64), Measured>> {
    let mut found: BTreeMap<(usize, u64), Measured> = BTreeMap::new();
    for (job, raw) in jobs.iter().zip(raws) {
        let raw = raw.as_ref().context("a result of the device sweeps went missing")?;
        let figure = |name: &str, index: usize| -> Result<f64> {
            raw.get(name).copied().flatten().filter(|value| value.is_finite()).with_context(|| format!("ngspice gave no {name} of {} in {job:?}", devices[index].name()))
        };
        for index in 0..devices.len() {
            let celsius = match job {
                Job::Op { celsius, .. } | Job::Sweep { celsius } => *celsius,
            };
            let entry = found.entry((index, celsius.to_bits())).or_insert(Measured { celsius, thresholds: Vec::new(), constant_current: f64::NAN, transconductance: f64::NAN });
            match job {
                Job::Op { vdd, .. } => entry.thresholds.push((*vdd, figure(&format!("vth{index}"), index)?.abs())),
                Job::Sweep { .. } => {
                    entry.constant_current = figure(&format!("vcc{index}"), index)?;
                    entry.transconductance = figure(&format!("gm{index}"), index)?;
                }
            }
        }
    }
    Ok(found)
}

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    plan.profile.must_be_studied("card")?;
    let profile = &plan.profile;
    let run = crate::files::run_name(root, &profile.name)?;

    // each cell's output devices
    let mut cells = Vec::new();
    for cell in &plan.cells {
        let text = crate::files::read(&root.join(&cell.netlist))?;
        let outputs: Vec<&str> = cell.structure.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.as_str()).collect();
        cells.push(cell_devices(&cell.name, &text, &outputs));
    }
    let mut devices: Vec<Device> = Vec::new();
    for (_, device) in cells.iter().flat_map(|cell| &cell.devices) {
        if !devices.contains(device) {
            devices.push(device.clone());
        }
    }

    // the card's terms of each size, with and without their binning terms
    let card = Card::read(&profile.model_library()?, &profile.process)?;
    let mut terms = Vec::new();
    for device in &devices {
        let binned = card.temperature(&device.model, device.w, device.l, true)?;
        let base = card.temperature(&device.model, device.w, device.l, false)?;
        terms.push((binned, base));
    }
    let tnom = match terms.first() {
        Some((first, _)) if terms.iter().all(|(found, _)| found.tnom == first.tnom) => first.tnom - ZERO_CELSIUS,
        Some(_) => bail!("the bins of the cells' output devices give different TNOM"),
        None => bail!("profile {}: no cell has an output device that the card check reads", profile.name),
    };
    let all = temperatures(profile, tnom);

    // one session a model
    let models: Vec<&str> = [NFET, PFET].into_iter().filter(|model| devices.iter().any(|device| device.model == *model)).collect();
    let results: Vec<(String, BTreeMap<(usize, u64), Measured>)> = models
        .par_iter()
        .map(|model| {
            let mine: Vec<&Device> = devices.iter().filter(|device| device.model == *model).collect();
            simulate(root, profile, model, &mine, &all).map(|found| (model.to_string(), found))
        })
        .collect::<Result<_>>()?;

    // the gate and the sweeps of each size
    let judged: Vec<f64> = profile.temperatures.fit.iter().chain(&profile.temperatures.held_out).copied().collect();
    let mut checked = Vec::new();
    let mut failures = Vec::new();
    let mut found_all = Vec::new();
    for (device, (card, base)) in devices.iter().zip(terms) {
        let (_, results) = results.iter().find(|(model, _)| *model == device.model).context("a model's session went missing")?;
        let index = devices.iter().filter(|known| known.model == device.model).position(|known| known == device).context("a size went missing")?;
        let at = |celsius: f64| results.get(&(index, celsius.to_bits())).cloned().with_context(|| format!("{}: no figures at {celsius} C", device.name()));
        let at_tnom = at(tnom)?;
        let measured: Vec<Measured> = profile.temperatures().into_iter().map(at).collect::<Result<_>>()?;
        let (worst_gate, worst_at) = gate(&card, &at_tnom, &measured, &judged).with_context(|| device.name())?;
        if worst_gate > GATE_VOLTS {
            failures.push(format!("{}: the card's threshold is {:.2} mV from ngspice's vth {worst_at}", device.name(), worst_gate * 1e3));
        }
        let one = Checked { device: device.clone(), base_kt1: base.kt1, base_ute: base.ute, card, at_tnom, measured, worst_gate, worst_at };
        found_all.extend(findings(&one)?);
        checked.push(one);
    }
    let check = CardCheck { profile: profile.name.clone(), run: run.clone(), checked, cells, findings: found_all };
    let folder = plan.folder(root).join("card");
    crate::files::write(&folder.join("card-check.md"), &report(&check, profile, tnom)?)?;
    crate::files::write_json(&CardCheck::path(&plan.folder(root)), &check)?;
    for one in &check.checked {
        println!("card {}: bin {}, threshold within {:.3} mV of ngspice's vth (worst {})", one.device.name(), one.card.bin, one.worst_gate * 1e3, one.worst_at);
    }
    for cell in &check.cells {
        if let Some(reason) = &cell.refused {
            println!("card {}: method C cannot take it: {reason}", cell.cell);
        }
    }
    println!("card: {} findings of the sweeps, in {}", check.findings.len(), folder.join("card-check.md").display());
    if !failures.is_empty() {
        bail!("the card's threshold misses ngspice's vth by more than {:.0} mV:\n  {}", GATE_VOLTS * 1e3, failures.join("\n  "));
    }
    Ok(())
}

fn report(check: &CardCheck, profile: &Profile, tnom: f64) -> Result<String> {
    let mut text = format!("Generated by valley-temp card, run {}, from the plan of profile {}.\n\n", check.run, check.profile);
    let _ = writeln!(text, "# Model card check of profile {}\n", check.profile);
    let _ = writeln!(
        text,
        "Method C takes each output device's threshold and mobility against temperature from the BSIM4 temperature terms of the kit's model card (section {}), in the bin that holds the device's W and L, each with its binning terms (P + LP/Leff + WP/Weff + PP/(Leff Weff)) at the card's TNOM ({tnom} C). The threshold at TNOM is ngspice's own vth of the same instance in an operating point with |Vgs| = |Vds| = Vdd and Vbs = 0, at each supply; the card moves it by (KT1 + KT1L/Leff)(T/TNOM - 1). KT2 and UC1 act through the source-body bias, which is zero here, and AT moves the saturation velocity, which the alpha-power relation does not hold, so method C reads them and does not use them. The mobility is (T/TNOM)^UTE over BSIM4's degradation 1 + UA(T) E + UB(T) E^2 at the supply.\n",
        profile.process
    );
    let _ = writeln!(text, "## The card's terms\n");
    let _ = writeln!(text, "| Device | Bin | Leff (nm) | Weff (nm) | KT1 (base) | KT1 | KT1L | KT2 | UTE (base) | UTE | UA1 | UB1 | UC1 | AT |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for one in &check.checked {
        let card = &one.card;
        let _ = writeln!(
            text,
            "| {} | {} | {:.2} | {:.2} | {:.4} | {:.4} | {:.3e} | {:.4} | {:.4} | {:.4} | {:.3e} | {:.3e} | {:.3e} | {:.4e} |",
            one.device.name(), card.bin, card.leff * 1e9, card.weff * 1e9, one.base_kt1, card.kt1, card.kt1l, card.kt2, one.base_ute, card.ute, card.ua1, card.ub1, card.uc1, card.at
        );
    }
    let _ = writeln!(text, "\n## Gate: the card's threshold against ngspice's vth\n");
    let _ = writeln!(text, "At each fit and held-out temperature and each supply the card's threshold must equal ngspice's vth within {:.0} mV.\n", GATE_VOLTS * 1e3);
    let mut header = String::from("| Device | Supply (V) | vth at TNOM (V) |");
    let mut rule = String::from("|---|---|---|");
    let judged: Vec<f64> = profile.temperatures.fit.iter().chain(&profile.temperatures.held_out).copied().collect();
    let mut judged_sorted = judged.clone();
    judged_sorted.sort_by(f64::total_cmp);
    for celsius in &judged_sorted {
        let _ = write!(header, " {celsius} C card / ngspice (V) |");
        rule += "---|";
    }
    let _ = writeln!(text, "{header} worst (mV) |\n{rule}---|");
    for one in &check.checked {
        for (vdd, anchor) in &one.at_tnom.thresholds {
            let mut row = format!("| {} | {vdd:.2} | {anchor:.4} |", one.device.name());
            let mut worst: f64 = 0.0;
            for celsius in &judged_sorted {
                let measured = one.measured.iter().find(|known| known.celsius == *celsius).and_then(|known| known.thresholds.iter().find(|(supply, _)| supply == vdd));
                let Some((_, value)) = measured else { bail!("{}: no threshold at {vdd:.2} V and {celsius} C", one.device.name()) };
                let card = one.card.threshold(*anchor, celsius + ZERO_CELSIUS);
                worst = worst.max((card - value).abs());
                let _ = write!(row, " {card:.4} / {value:.4} |");
            }
            let _ = writeln!(text, "{row} {:.3} |", worst * 1e3);
        }
    }
    let passed = check.checked.iter().all(|one| one.worst_gate <= GATE_VOLTS);
    let worst = check.checked.iter().map(|one| one.worst_gate).fold(0.0, f64::max);
    let _ = writeln!(text, "\nThe gate {}: the worst gap is {:.3} mV.\n", if passed { "passes" } else { "fails" }, worst * 1e3);

    let _ = writeln!(text, "## Id against Vgs\n");
    let _ = writeln!(
        text,
        "Each size is swept in Vgs at |Vds| = {:.0} mV and Vbs = 0, in {:.0} mV steps. The threshold is |Vgs| where Id is {:.0} nA times W/L, and the low-field mobility ratio is the largest transconductance over its value at 25 C. The card gives (KT1 + KT1L/Leff)(T - 298.15 K)/TNOM and (T/298.15 K)^UTE. A threshold shift more than {:.0} mV apart, or a mobility ratio more than {:.0}% apart, is a finding.\n",
        LINEAR_VOLTS * 1e3, SWEEP_STEP * 1e3, CURRENT_A_SQUARE * 1e9, SHIFT_VOLTS * 1e3, MOBILITY_SHARE * 100.0
    );
    let _ = writeln!(text, "| Device | Temperature (C) | Vth at 100 nA W/L (V) | shift, sweep (mV) | shift, card (mV) | gm max (uS) | mobility ratio, sweep | mobility ratio, card |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for one in &check.checked {
        for (sweep, measured) in sweeps(one)?.iter().zip(&one.measured) {
            let _ = writeln!(
                text,
                "| {} | {} | {:.4} | {:+.1} | {:+.1} | {:.2} | {:.4} | {:.4} |",
                one.device.name(), sweep.celsius, measured.constant_current, sweep.shift * 1e3, sweep.card_shift * 1e3, measured.transconductance * 1e6, sweep.ratio, sweep.card_ratio
            );
        }
    }
    let _ = writeln!(text, "\n## Findings\n");
    if check.findings.is_empty() {
        let _ = writeln!(text, "None: every sweep lies within {:.0} mV and {:.0}% of the card.", SHIFT_VOLTS * 1e3, MOBILITY_SHARE * 100.0);
    }
    for finding in &check.findings {
        let _ = writeln!(text, "- {finding}");
    }
    let _ = writeln!(text, "\n## Cells\n");
    let _ = writeln!(text, "| Cell | Pull-up | Pull-down | Method C |\n|---|---|---|---|");
    for cell in &check.cells {
        let of = |network: Network| cell.devices.iter().find(|(known, _)| *known == network).map_or("none".to_string(), |(_, device)| device.name());
        let _ = writeln!(text, "| {} | {} | {} | {} |", cell.cell, of(Network::PullUp), of(Network::PullDown), cell.refused.as_deref().unwrap_or("taken"));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn card() -> Temperature {
        crate::spice::card::tests::round_terms(NFET)
    }

    fn measured(celsius: f64, thresholds: &[(f64, f64)], constant_current: f64, transconductance: f64) -> Measured {
        Measured { celsius, thresholds: thresholds.to_vec(), constant_current, transconductance }
    }

    // the card's threshold at a temperature from 0.7 V at 1.80 V and 0.75 V at 1.20 V at TNOM, plus an offset
    fn exact(celsius: f64, offset: f64) -> Measured {
        let card = card();
        let kelvin = celsius + ZERO_CELSIUS;
        measured(celsius, &[(1.8, card.threshold(0.7, kelvin) + offset), (1.2, card.threshold(0.75, kelvin) - offset)], 0.5, 1e-5)
    }

    #[test]
    fn the_gate_holds_one_millivolt_and_fails_just_past_it_at_either_supply() {
        let anchor = measured(30.0, &[(1.8, 0.7), (1.2, 0.75)], 0.5, 1e-5);
        let within = [exact(-40.0, 0.0), exact(125.0, 0.999e-3)];
        let (worst, at) = gate(&card(), &anchor, &within, &[-40.0, 125.0]).unwrap();
        assert!(worst <= GATE_VOLTS && worst > 0.99e-3, "{worst}");
        assert!(at.contains("125 C"), "{at}");
        // past it at 125 C, with the larger gap first or last
        for order in [[exact(125.0, 1.001e-3), exact(-40.0, 0.0)], [exact(-40.0, 0.0), exact(125.0, 1.001e-3)]] {
            let (worst, at) = gate(&card(), &anchor, &order, &[-40.0, 125.0]).unwrap();
            assert!(worst > GATE_VOLTS && at.contains("125 C"), "{worst} {at}");
        }
        // a missing temperature or supply fails
        assert!(gate(&card(), &anchor, &within, &[-40.0, 45.0]).unwrap_err().to_string().contains("45 C"));
        let short = [measured(-40.0, &[(1.8, 0.8)], 0.5, 1e-5)];
        assert!(gate(&card(), &anchor, &short, &[-40.0]).unwrap_err().to_string().contains("1.20 V"));
        assert!(gate(&card(), &anchor, &within, &[]).is_err());
    }

    // the hand calculation: from 25 C to 125 C the card moves the threshold by -0.3 * 100 / 303.15 V and the mobility
    // by (398.15 / 298.15)^-1.5
    #[test]
    fn a_sweep_is_a_finding_just_past_ten_millivolts_or_five_percent() {
        let card_shift = -0.3 * 100.0 / 303.15;
        let card_ratio = (398.15f64 / 298.15).powf(-1.5);
        let one = |shift: f64, ratio: f64| Checked {
            device: Device { model: NFET.into(), w: 0.65, l: 0.15 },
            card: card(),
            base_kt1: -0.3,
            base_ute: -1.5,
            at_tnom: measured(30.0, &[(1.8, 0.7)], 0.5, 1e-5),
            measured: vec![measured(25.0, &[(1.8, 0.7)], 0.5, 1e-5), measured(125.0, &[(1.8, 0.6)], 0.5 + shift, 1e-5 * ratio)],
            worst_gate: 0.0,
            worst_at: String::new(),
        };
        let found = sweeps(&one(card_shift, card_ratio)).unwrap();
        assert!((found[1].card_shift - card_shift).abs() < 1e-12 && (found[1].card_ratio - card_ratio).abs() < 1e-12, "{found:?}");
        assert!(findings(&one(card_shift, card_ratio)).unwrap().is_empty());
        for (shift, ratio, count) in [
            (card_shift + 9.99e-3, card_ratio, 0),
            (card_shift - 10.01e-3, card_ratio, 1),
            (card_shift + 10.01e-3, card_ratio, 1),
            (card_shift, card_ratio * 1.0499, 0),
            (card_shift, card_ratio * 1.0501, 1),
            (card_shift, card_ratio * 0.9499, 1),
        ] {
            let found = findings(&one(shift, ratio)).unwrap();
            assert_eq!(found.len(), count, "{shift} {ratio}: {found:?}");
        }
        // a sweep without 25 C fails
        let mut missing = one(card_shift, card_ratio);
        missing.measured.remove(0);
        assert!(sweeps(&missing).unwrap_err().to_string().contains("25 C"));
    }

    const NETLIST: &str = "\
X0 VPWR.t1 A.t1 Y.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0
X1 Y.t2 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0 nrs=0
X2 VPWR.t2 B.t1 Z.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0
X3 Z.t2 B.t0 VGND.t1 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nrd=0 nrs=0
";

    #[test]
    fn a_cell_whose_outputs_take_other_sizes_is_refused() {
        let one = cell_devices("inv", NETLIST, &["Y"]);
        assert_eq!(one.refused, None);
        assert_eq!(one.devices[0], (Network::PullUp, Device { model: PFET.into(), w: 1.0, l: 0.15 }));
        assert_eq!(one.devices[1], (Network::PullDown, Device { model: NFET.into(), w: 0.65, l: 0.15 }));
        let two = cell_devices("two", NETLIST, &["Y", "Z"]);
        assert!(two.refused.as_deref().unwrap_or_default().contains("nfet_01v8 w=0.65 l=0.15 and nfet_01v8 w=0.42"), "{two:?}");
        let none = cell_devices("none", NETLIST, &["Q"]);
        assert!(none.refused.is_some() && none.devices.is_empty());
    }

    #[test]
    fn a_missing_or_garbled_result_fails() {
        let device = Device { model: NFET.into(), w: 0.65, l: 0.15 };
        let jobs = [Job::Op { celsius: 25.0, vdd: 1.8 }, Job::Sweep { celsius: 25.0 }];
        let good: Vec<Option<Figures>> = vec![
            Some([("vth0".to_string(), Some(-0.7))].into()),
            Some([("vcc0".to_string(), Some(0.5)), ("gm0".to_string(), Some(1e-5))].into()),
        ];
        let found = gather(&[&device], &jobs, &good).unwrap();
        assert_eq!(found[&(0, 25f64.to_bits())], measured(25.0, &[(1.8, 0.7)], 0.5, 1e-5));
        let mut failed = good.clone();
        failed[1] = Some([("vcc0".to_string(), None), ("gm0".to_string(), Some(1e-5))].into());
        assert!(gather(&[&device], &jobs, &failed).unwrap_err().to_string().contains("vcc0"));
        let mut lost = good.clone();
        lost[0] = None;
        assert!(gather(&[&device], &jobs, &lost).is_err());
    }

    #[test]
    fn a_missing_stale_garbled_or_failed_check_is_refused_by_the_fit() {
        let folder = tempfile::tempdir().unwrap();
        let out = folder.path();
        assert!(CardCheck::read(out, "sample-1").unwrap_err().to_string().contains("run the card stage first"));
        let one = Checked {
            device: Device { model: NFET.into(), w: 0.65, l: 0.15 },
            card: card(),
            base_kt1: -0.3,
            base_ute: -1.5,
            at_tnom: measured(30.0, &[(1.8, 0.7)], 0.5, 1e-5),
            measured: vec![],
            worst_gate: 0.5e-3,
            worst_at: "at 1.80 V and 125 C".into(),
        };
        let check = CardCheck { profile: "sample".into(), run: "sample-1".into(), checked: vec![one], cells: vec![], findings: vec![] };
        crate::files::write_json(&CardCheck::path(out), &check).unwrap();
        assert_eq!(CardCheck::read(out, "sample-1").unwrap(), check);
        assert!(CardCheck::read(out, "sample-2").unwrap_err().to_string().contains("run the card stage again"));
        let mut failed = check.clone();
        failed.checked[0].worst_gate = 1.001e-3;
        crate::files::write_json(&CardCheck::path(out), &failed).unwrap();
        assert!(CardCheck::read(out, "sample-1").unwrap_err().to_string().contains("1.00 mV from ngspice's vth at 1.80 V and 125 C"));
        let text = std::fs::read_to_string(CardCheck::path(out)).unwrap();
        std::fs::write(CardCheck::path(out), &text[..text.len() / 2]).unwrap();
        assert!(CardCheck::read(out, "sample-1").is_err());
    }
}
