// Device thresholds at the cells' output sizes

use crate::characterise::devices::{NFET, PFET, Size, instances, output_sizes};
use crate::characterise::planned::Plan;
use crate::profile::Profile;
use crate::spice::{self, cache::Cache, cache::Figures};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

pub const CELSIUS: f64 = 25.0;

// The threshold (volts, as a magnitude) that ngspice's operating point gives each size at each supply, at 25 C.
pub fn thresholds(root: &Path, profile: &Profile, sizes: &[Size]) -> Result<BTreeMap<(String, u64, u64, u64), f64>> {
    if sizes.is_empty() {
        return Ok(BTreeMap::new());
    }
    let lines = instances(sizes);
    let devices = lines.join("\n");
    let cards = spice::model_cards(&profile.model_library()?, &profile.process, &devices)?;
    let head_values: BTreeMap<&str, String> = [
        ("session", "{session}".to_string()),
        ("process", profile.process.clone()),
        ("models", cards.join("\n")),
        ("devices", devices.clone()),
        ("vdd", profile.supplies[0].to_string()),
        ("celsius", CELSIUS.to_string()),
        ("options", spice::SETTINGS.options()),
        ("points", "{points}".to_string()),
    ]
    .into();
    let head = spice::render(&spice::template(root, "threshold.sp")?, &head_values)?;
    let point = spice::template(root, "threshold_point.sp")?;
    let mut blocks = Vec::new();
    for vdd in &profile.supplies {
        let lets: Vec<String> = sizes.iter().enumerate().map(|(index, size)| format!("let vth{index} = @m.xd{index}.m{}[vth]", size.model)).collect();
        let values: Vec<String> = (0..sizes.len()).map(|index| format!("vth{index}=$&vth{index}")).collect();
        let block_values: BTreeMap<&str, String> =
            [("job", "{job}".to_string()), ("vdd", vdd.to_string()), ("lets", lets.join("\n")), ("values", values.join(" "))].into();
        blocks.push(spice::render(&point, &block_values)?);
    }

    // one session for every size and supply, through the cache
    let cache = Cache::new(&root.join("build/cache"))?;
    let models = spice::models_digest(&cards)?;
    let keys: Vec<String> = blocks.iter().map(|block| spice::point_key(&head, block, &devices, &models)).collect::<Result<_>>()?;
    let mut raws: Vec<Option<Figures>> = keys.iter().map(|key| cache.get(key)).collect::<Result<_>>()?;
    if raws.iter().any(Option::is_none) {
        let deck = spice::session_deck(&head, "thresholds", &blocks);
        let outcome = spice::session::run(&crate::files::build(root, &profile.name).join("runs/thresholds"), &deck, blocks.len(), &|| {})?;
        for line in &outcome.lines {
            let figures: Figures = line.values.iter().cloned().collect();
            cache.put(&keys[line.job], &figures)?;
            raws[line.job] = Some(figures);
        }
    }
    let mut found = BTreeMap::new();
    for (vdd, raw) in profile.supplies.iter().zip(raws) {
        let raw = raw.context("a threshold result went missing")?;
        for (index, size) in sizes.iter().enumerate() {
            let name = format!("vth{index}");
            let value = raw.get(&name).copied().flatten().with_context(|| format!("ngspice gave no threshold of {} w={} l={} at {vdd:.2} V", size.model, size.w, size.l))?;
            found.insert((size.model.clone(), size.w.to_bits(), size.l.to_bits(), vdd.to_bits()), value.abs());
        }
    }
    Ok(found)
}

// one cell's output devices and their thresholds by supply
#[derive(Clone, Debug)]
pub struct CellDevices {
    pub cell: String,
    pub sizes: Vec<Size>,
    // by model, then supply
    pub thresholds: BTreeMap<(String, u64), f64>,
}

// the output devices of every cell of the plan, each distinct size simulated once
pub fn of_cells(root: &Path, plan: &Plan) -> Result<Vec<CellDevices>> {
    let mut outputs_of = Vec::new();
    let mut all: Vec<Size> = Vec::new();
    for cell in &plan.cells {
        let text = crate::files::read(&root.join(&cell.netlist))?;
        let outputs: Vec<&str> = cell.structure.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.as_str()).collect();
        let [output] = outputs.as_slice() else { bail!("{} has {} outputs, and the threshold report takes one", cell.name, outputs.len()) };
        let sizes = output_sizes(&text, output, &[NFET, PFET]).with_context(|| format!("{}: the output devices", cell.name))?;
        for size in &sizes {
            if !all.iter().any(|known| known.model == size.model && known.w == size.w && known.l == size.l) {
                all.push(size.clone());
            }
        }
        outputs_of.push((cell.name.clone(), sizes));
    }
    let found = thresholds(root, &plan.profile, &all)?;
    let mut cells = Vec::new();
    for (cell, sizes) in outputs_of {
        let mut by_supply = BTreeMap::new();
        for size in &sizes {
            for vdd in &plan.profile.supplies {
                let value = found[&(size.model.clone(), size.w.to_bits(), size.l.to_bits(), vdd.to_bits())];
                by_supply.insert((size.model.clone(), vdd.to_bits()), value);
            }
        }
        cells.push(CellDevices { cell, sizes, thresholds: by_supply });
    }
    Ok(cells)
}
