// Disable definition study

use super::bench::{self, CellBench, Kind, Point};
use super::planned::{Arc, Plan};
use super::tables;
use crate::profile::Corner;
use crate::spice::{self, cache::Cache, cache::Figures};
use crate::table::Table;
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// the pulls of the pull candidates, in ohms, each connected from the operating point on and at the edge
pub const PULLS: [(f64, bool); 6] = [(10e3, false), (50e3, false), (210e3, false), (10e3, true), (50e3, true), (210e3, true)];
// the definition that templates/spice/disable.sp measures
pub const USED: Candidate = Candidate::Rail { per_mille: 100 };
// a candidate whose load move stays under this share does not depend on the load
const LOAD_FREE_SHARE: f64 = 0.01;
// the window after the input ramp of a held point
const HELD_WINDOW: f64 = 3e-9;
// a result within this of another counts as the same crossing
const SAME_CROSSING: f64 = 0.1e-12;

// one candidate definition of the disable delay
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Candidate {
    Held { per_mille: u32, last: bool },
    Rail { per_mille: u32 },
    Pull { ohms: u32, at_edge: bool },
}

impl Candidate {
    pub const ALL: [Candidate; 12] = [
        Candidate::Held { per_mille: 100, last: false },
        Candidate::Held { per_mille: 100, last: true },
        Candidate::Held { per_mille: 500, last: false },
        Candidate::Held { per_mille: 50, last: false },
        Candidate::Rail { per_mille: 100 },
        Candidate::Rail { per_mille: 500 },
        Candidate::Pull { ohms: 10_000, at_edge: false },
        Candidate::Pull { ohms: 50_000, at_edge: false },
        Candidate::Pull { ohms: 210_000, at_edge: false },
        Candidate::Pull { ohms: 10_000, at_edge: true },
        Candidate::Pull { ohms: 50_000, at_edge: true },
        Candidate::Pull { ohms: 210_000, at_edge: true },
    ];

    // the result name that the held deck prints
    fn result(self) -> Option<String> {
        match self {
            Candidate::Held { per_mille, last } => Some(format!("held_{per_mille}{}", if last { "_last" } else { "" })),
            Candidate::Rail { per_mille } => Some(format!("rail_{per_mille}")),
            Candidate::Pull { .. } => None,
        }
    }

    pub fn describe(self) -> String {
        let share = |per_mille: u32| format!("{}", f64::from(per_mille) / 1000.0);
        match self {
            Candidate::Held { per_mille, last: false } => format!("held current at {} of its value, first crossing", share(per_mille)),
            Candidate::Held { per_mille, last: true } => format!("held current at {} of its value, last crossing", share(per_mille)),
            Candidate::Rail { per_mille } => format!("rail devices' current at {} of its value", share(per_mille)),
            Candidate::Pull { ohms, at_edge: false } => format!("Z moved by 10% of the swing against {} kohm from the operating point", ohms / 1000),
            Candidate::Pull { ohms, at_edge: true } => format!("Z moved by 10% of the swing against {} kohm connected at the edge", ohms / 1000),
        }
    }
}

// one simulated point of one edge: the grid point (i, j) or the centre right of and above it
#[derive(Clone, Debug)]
struct Site {
    corner: usize,
    rising: bool,
    i: usize,
    j: usize,
    centre: bool,
    slew: f64,
    load: f64,
}

// every candidate's delay at one site; None where the measurement failed
type Found = BTreeMap<Candidate, Option<f64>>;

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    let Some((cell_index, arc)) = plan.cells.iter().enumerate().find_map(|(index, cell)| cell.arcs.iter().find(|arc| arc.timing_type == "three_state_disable").map(|arc| (index, arc))) else {
        bail!("the plan has no three-state disable arc to study");
    };
    let cell = &plan.cells[cell_index];
    let corners = study_corners(plan)?;
    let bench = CellBench::new(root, plan, cell)?;
    let templates = [spice::template(root, "disable_study.sp")?, spice::template(root, "disable_study_pull.sp")?, spice::template(root, "disable_study_edge_pull.sp")?];

    // the whole index of each corner's supply, and the centre of every grid cell
    let mut sites = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        let slews = plan.slews(arc, corner.vdd);
        for rising in [true, false] {
            for (i, slew) in slews.iter().enumerate() {
                for (j, load) in arc.loads.iter().enumerate() {
                    sites.push(Site { corner: corner_index, rising, i, j, centre: false, slew: *slew, load: *load });
                    if i + 1 < slews.len() && j + 1 < arc.loads.len() {
                        let (slew, load) = ((slew + slews[i + 1]) / 2.0, (load + arc.loads[j + 1]) / 2.0);
                        sites.push(Site { corner: corner_index, rising, i, j, centre: true, slew, load });
                    }
                }
            }
        }
    }

    // one held deck and a deck a pull at every site
    let mut blocks = Vec::new();
    for site in &sites {
        let point = site_point(arc, &corners[site.corner], site, HELD_WINDOW);
        blocks.push(bench.three_state_block(&point, site.rising, &templates[0], &[])?);
        for (ohms, at_edge) in PULLS {
            let window = 1e-9 + 0.5 * ohms * (site.load + 10e-15);
            let point = site_point(arc, &corners[site.corner], site, window);
            let far = if site.rising { corners[site.corner].vdd } else { 0.0 };
            let moved = if site.rising { 0.1 * point.vdd } else { 0.9 * point.vdd };
            let half = bench::FIRST_EDGE_AT + 0.5 * bench.ramp(point.slew, point.positive);
            let extra = [
                ("pull_ohms", format!("{ohms}")),
                ("far", format!("{far}")),
                ("vdd", format!("{}", point.vdd)),
                ("moved", format!("{moved}")),
                ("half", format!("{half:e}")),
                ("half_after", format!("{:e}", half + 1e-12)),
                ("default_ohms", format!("{}", bench::PULL_OHMS)),
            ];
            let template = if at_edge { &templates[2] } else { &templates[1] };
            blocks.push(bench.three_state_block(&point, site.rising, template, &extra)?);
        }
    }
    println!("disable study: {} sites of {} {} at {} corners, {} transients", sites.len(), cell.name, arc.id, corners.len(), blocks.len());
    let figures = simulate(root, &bench, &blocks)?;

    // each site's candidates
    let per_site = 1 + PULLS.len();
    let found: Vec<Found> = sites.iter().enumerate().map(|(index, _)| candidates(&figures[index * per_site..(index + 1) * per_site])).collect::<Result<_>>()?;

    let run = format!("disable-{}", crate::files::digest(&[&crate::files::read(&plan.folder(root).join("plan.json"))?, &blocks.concat()]));
    let rows = summarise(plan, arc, &corners, &sites, &found)?;
    write_csv(&plan.folder(root), &corners, &sites, &found)?;
    let text = report(&run, &cell.name, &arc.id, &corners, &rows);
    crate::files::write(&root.join("reports/disable-definition.md"), &text)?;
    print!("{text}");
    Ok(())
}

// the highest and lowest supply at the coldest and hottest temperature
fn study_corners(plan: &Plan) -> Result<Vec<Corner>> {
    let supplies = &plan.profile.supplies;
    let temperatures: Vec<f64> = plan.corners.iter().map(|corner| corner.temp).collect();
    let (Some(high), Some(low)) = (supplies.iter().copied().reduce(f64::max), supplies.iter().copied().reduce(f64::min)) else { bail!("the profile has no supply") };
    let (Some(cold), Some(hot)) = (temperatures.iter().copied().reduce(f64::min), temperatures.iter().copied().reduce(f64::max)) else { bail!("the plan has no corner") };
    let mut found = Vec::new();
    for vdd in [high, low] {
        for temp in [cold, hot] {
            let corner = plan.corners.iter().find(|corner| corner.vdd == vdd && corner.temp == temp).with_context(|| format!("the plan has no corner at {vdd} V and {temp} C"))?;
            if !found.contains(corner) {
                found.push(corner.clone());
            }
        }
    }
    Ok(found)
}

fn site_point(arc: &Arc, corner: &Corner, site: &Site, window: f64) -> Point {
    let state = if site.rising { &arc.rise_state } else { &arc.fall_state };
    let point = Point::of(arc, state, corner, site.slew, site.load, window);
    Point { kind: Kind::Disable { rising: site.rising }, ..point }
}

// every block's figures, from the cache or from new sessions of at most the bench's session size
fn simulate(root: &Path, bench: &CellBench, blocks: &[String]) -> Result<Vec<Figures>> {
    let cache = Cache::new(&root.join("build/cache"))?;
    let keys: Vec<String> = blocks.iter().map(|block| bench.key(block)).collect::<Result<_>>()?;
    let mut missing: Vec<usize> = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        if cache.get(key)?.is_none() && !missing.iter().any(|known| keys[*known] == *key) {
            missing.push(index);
        }
    }
    let sizes = bench::parts(missing.len(), missing.len(), rayon::current_num_threads());
    let mut chunks = Vec::new();
    let mut rest = missing.as_slice();
    for size in sizes {
        let (chunk, after) = rest.split_at(size);
        chunks.push(chunk.to_vec());
        rest = after;
    }
    chunks.par_iter().enumerate().try_for_each(|(part, chunk)| -> Result<()> {
        let name = format!("disable-study-{}-p{part}", bench.name);
        let texts: Vec<String> = chunk.iter().map(|index| blocks[*index].clone()).collect();
        let outcome = spice::session::run(&bench.runs.join(&name), &bench.deck(&name, &texts), chunk.len(), &|| {})?;
        for line in &outcome.lines {
            cache.put(&keys[chunk[line.job]], &line.values.iter().cloned().collect())?;
        }
        Ok(())
    })?;
    keys.iter().map(|key| cache.get(key)?.context("a disable study point was left without a result")).collect()
}

// the candidates of one site from its held deck and its pull decks
fn candidates(figures: &[Figures]) -> Result<Found> {
    let [held, pulls @ ..] = figures else { bail!("a disable study site has no held deck") };
    let mut found = Found::new();
    for candidate in Candidate::ALL {
        let value = match candidate {
            Candidate::Pull { ohms, at_edge } => {
                let at = PULLS.iter().position(|pull| *pull == (f64::from(ohms), at_edge)).context("a pull candidate without its deck")?;
                let deck = pulls.get(at).context("a site lacks a pull deck")?;
                *deck.get("delay").with_context(|| format!("a pull deck's result lacks delay: {deck:?}"))?
            }
            _ => {
                let name = candidate.result().context("a held candidate without its result")?;
                *held.get(name.as_str()).with_context(|| format!("a held deck's result lacks {name}: {held:?}"))?
            }
        };
        found.insert(candidate, value);
    }
    Ok(found)
}

// one candidate's figures over the study
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Row {
    pub failed: usize,
    pub sites: usize,
    // largest move from the smallest to the largest load at one slew, in seconds and as a share
    pub load_move: Option<(f64, f64)>,
    pub centres: usize,
    pub misses: usize,
    // centre misses by corner and edge, in the order of the study's corners, rise first
    pub misses_by_table: Vec<usize>,
    pub worst_miss: Option<f64>,
    // offset from the held current at a tenth where that current falls in one phase
    pub one_phase: usize,
    pub offset: Option<(f64, f64, f64)>,
    // the same by corner and edge, with the count of one-phase points
    pub offsets_by_table: Vec<(usize, Option<(f64, f64, f64)>)>,
}

// the held current falls in one phase where its first and last crossings of a tenth agree
pub fn one_phase(found: &Found) -> bool {
    let first = found.get(&Candidate::Held { per_mille: 100, last: false }).copied().flatten();
    let last = found.get(&Candidate::Held { per_mille: 100, last: true }).copied().flatten();
    first.zip(last).is_some_and(|(first, last)| (first - last).abs() <= SAME_CROSSING)
}

fn summarise(plan: &Plan, arc: &Arc, corners: &[Corner], sites: &[Site], found: &[Found]) -> Result<BTreeMap<Candidate, Row>> {
    let mut rows = BTreeMap::new();
    for candidate in Candidate::ALL {
        let mut row = Row { sites: sites.len(), ..Row::default() };
        let mut offsets = Vec::new();
        for (site, values) in sites.iter().zip(found) {
            let value = values[&candidate];
            if value.is_none() {
                row.failed += 1;
            }
            if !site.centre && one_phase(values) {
                let reference = values[&Candidate::Held { per_mille: 100, last: false }];
                if let (Some(value), Some(reference)) = (value, reference) {
                    offsets.push(value - reference);
                }
            }
        }
        row.one_phase = offsets.len();
        row.offset = spread(&offsets);

        // each corner and edge as a table with its centres
        for (corner_index, corner) in corners.iter().enumerate() {
            let slews = plan.slews(arc, corner.vdd);
            for rising in [true, false] {
                let of_edge: Vec<(&Site, Option<f64>)> = sites.iter().zip(found).filter(|(site, _)| site.corner == corner_index && site.rising == rising).map(|(site, values)| (site, values[&candidate])).collect();
                let table_offsets: Vec<f64> = sites
                    .iter()
                    .zip(found)
                    .filter(|(site, values)| site.corner == corner_index && site.rising == rising && !site.centre && one_phase(values))
                    .filter_map(|(_, values)| values[&candidate].zip(values[&Candidate::Held { per_mille: 100, last: false }]).map(|(value, reference)| value - reference))
                    .collect();
                row.offsets_by_table.push((table_offsets.len(), spread(&table_offsets)));
                let grid: Option<Vec<Vec<f64>>> = (0..slews.len()).map(|i| (0..arc.loads.len()).map(|j| of_edge.iter().find(|(site, _)| !site.centre && site.i == i && site.j == j).and_then(|(_, value)| *value)).collect()).collect();
                let centres: Vec<(usize, usize, Option<f64>)> = of_edge.iter().filter(|(site, _)| site.centre).map(|(site, value)| (site.i, site.j, *value)).collect();
                row.centres += centres.len();
                let Some(grid) = grid else {
                    row.misses += centres.len();
                    row.misses_by_table.push(centres.len());
                    continue;
                };
                for values in &grid {
                    let (first, last) = (values[0], values[values.len() - 1]);
                    let moved = ((last - first).abs(), (last - first).abs() / first.abs().max(1e-12));
                    row.load_move = Some(row.load_move.map_or(moved, |known: (f64, f64)| if moved.0 > known.0 { moved } else { known }));
                }
                let table = Table::new(slews.clone(), arc.loads.clone(), grid)?;
                let misses = tables::centre_misses(&table, &centres);
                row.misses_by_table.push(misses.len());
                for miss in misses {
                    row.misses += 1;
                    row.worst_miss = Some(row.worst_miss.map_or(miss.error, |known: f64| known.max(miss.error)));
                }
            }
        }
        rows.insert(candidate, row);
    }
    Ok(rows)
}

// the load-free candidate with the fewest centre misses; the first listed wins a tie
pub fn fewest_misses(rows: &BTreeMap<Candidate, Row>) -> Option<Candidate> {
    let load_free = rows.iter().filter(|(_, row)| row.failed == 0 && row.load_move.is_some_and(|(_, share)| share < LOAD_FREE_SHARE));
    load_free.fold(None, |best: Option<(Candidate, usize)>, (candidate, row)| match best {
        Some((_, misses)) if misses <= row.misses => best,
        _ => Some((*candidate, row.misses)),
    })
    .map(|(candidate, _)| candidate)
}

// median, smallest and largest of some values
pub fn spread(values: &[f64]) -> Option<(f64, f64, f64)> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    let median = if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 };
    Some((median, sorted[0], sorted[sorted.len() - 1]))
}

fn write_csv(out: &Path, corners: &[Corner], sites: &[Site], found: &[Found]) -> Result<()> {
    let mut text = String::from("corner,edge,kind,slew_s,load_f");
    for candidate in Candidate::ALL {
        let name = match candidate {
            Candidate::Pull { ohms, at_edge } => format!("pull_{ohms}{}", if at_edge { "_at_edge" } else { "" }),
            _ => candidate.result().context("a held candidate without its result")?,
        };
        write!(text, ",{name}")?;
    }
    text.push('\n');
    for (site, values) in sites.iter().zip(found) {
        write!(text, "{},{},{},{:e},{:e}", corners[site.corner].name, if site.rising { "cell_rise" } else { "cell_fall" }, if site.centre { "centre" } else { "grid" }, site.slew, site.load)?;
        for candidate in Candidate::ALL {
            write!(text, ",{}", values[&candidate].map_or("failed".to_string(), |value| format!("{value:e}")))?;
        }
        text.push('\n');
    }
    crate::files::write(&out.join("disable-study/points.csv"), &text)
}

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn report(run: &str, cell: &str, arc: &str, corners: &[Corner], rows: &BTreeMap<Candidate, Row>) -> String {
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    let mut text = format!("Generated by valley-temp disable-study, run {run}.\n\n# Disable delay definition\n\n");
    let _ = write!(
        text,
        "Each candidate definition of the disable delay is measured on {cell} {arc}, both edges, at {}, at every grid point of the supply's slew axis and the load index and at the centre of every grid cell. \
         A held candidate holds Z a tenth of the swing inside the rail it leaves through a source for the whole transient and times TE_B at 50% until a current falls to a share of its value before the edge: \
         the current into the holding source, or the channel current of the driver's devices on the rail. \
         A pull candidate connects a pull to the other rail, either from the operating point on, so that Z sits off its driven rail by the pull's drop, or when TE_B crosses 50%, with Z at its driven rail until then, and times TE_B at 50% until Z has moved by a further 10% of the swing. \
         The load move is the largest change from the smallest to the largest load at one slew. \
         A centre misses where the table's bilinear value lies further than the larger of {}% and {} ps from the simulated centre, the tables stage's limit, on the unrefined index. \
         The held current falls in one phase where its first and last crossings of a tenth agree within {} ps, and the offset is the candidate minus the held current at a tenth there.\n\n",
        names.join(", "),
        100.0 * tables::CENTRE_SHARE,
        tables::CENTRE_FLOOR * 1e12,
        SAME_CROSSING * 1e12
    );
    text.push_str("| Candidate | Failed points | Load move, ps (share) | Centre misses | Worst miss (ps) | One-phase points | Offset median, least, largest (ps) |\n|---|---|---|---|---|---|---|\n");
    for (candidate, row) in rows {
        let load = row.load_move.map_or("none judged".to_string(), |(seconds, share)| format!("{} ({:.1}%)", ps(seconds), 100.0 * share));
        let worst = row.worst_miss.map_or("none".to_string(), |worst| if worst.is_finite() { ps(worst) } else { "failed centre".to_string() });
        let offset = row.offset.map_or("none".to_string(), |(median, least, largest)| format!("{}, {}, {}", ps(median), ps(least), ps(largest)));
        let _ = writeln!(text, "| {} | {} of {} | {load} | {} of {} | {worst} | {} | {offset} |", candidate.describe(), row.failed, row.sites, row.misses, row.centres, row.one_phase);
    }

    // misses by table
    text.push_str("\nCentre misses of each corner's cell_rise (0 to Z) and cell_fall (1 to Z) table:\n\n| Candidate |");
    for name in &names {
        let _ = write!(text, " {name} rise | {name} fall |");
    }
    text.push_str("\n|---|");
    text.push_str(&"---|".repeat(2 * names.len()));
    text.push('\n');
    for (candidate, row) in rows {
        let counts: Vec<String> = row.misses_by_table.iter().map(usize::to_string).collect();
        let _ = writeln!(text, "| {} | {} |", candidate.describe(), counts.join(" | "));
    }

    // the used candidate's offset by table
    if let Some(row) = rows.get(&USED) {
        let _ = write!(text, "\nOffset of the {} from the held current at a tenth where that current falls in one phase, median, least and largest (ps):\n\n| Corner | Edge | One-phase points | Offset |\n|---|---|---|---|\n", USED.describe());
        let tables = names.iter().flat_map(|name| [(name, "cell_rise (0 to Z)"), (name, "cell_fall (1 to Z)")]);
        for ((name, edge), (count, offset)) in tables.zip(&row.offsets_by_table) {
            let offset = offset.map_or("none".to_string(), |(median, least, largest)| format!("{}, {}, {}", ps(median), ps(least), ps(largest)));
            let _ = writeln!(text, "| {name} | {edge} | {count} | {offset} |");
        }
        if row.offsets_by_table.iter().all(|(_, offset)| offset.is_some_and(|(_, _, largest)| largest < 0.0)) {
            text.push_str("\nIt comes before the held current at every one-phase point of every table, because the held current also carries the stack's inner node settling onto the held output after the rail devices stop conducting.\n");
        }
    }

    // the choice
    let fewest = fewest_misses(rows);
    let _ = write!(text, "\nThe disable tables use the {} (`templates/spice/disable.sp`). ", USED.describe());
    match fewest {
        Some(candidate) if candidate == USED => text.push_str("Of the candidates whose load move stays under 1%, it has the fewest centre misses.\n"),
        Some(candidate) => {
            let _ = writeln!(text, "Of the candidates whose load move stays under 1%, the {} has the fewest centre misses, not the one used.", candidate.describe());
        }
        None => text.push_str("No candidate's load move stays under 1% at every point.\n"),
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn site_values(first: Option<f64>, last: Option<f64>) -> Found {
        let mut found: Found = Candidate::ALL.iter().map(|candidate| (*candidate, Some(50e-12))).collect();
        found.insert(Candidate::Held { per_mille: 100, last: false }, first);
        found.insert(Candidate::Held { per_mille: 100, last: true }, last);
        found
    }

    #[test]
    fn the_held_current_falls_in_one_phase_where_both_crossings_agree() {
        assert!(one_phase(&site_values(Some(100e-12), Some(100.05e-12))));
        assert!(!one_phase(&site_values(Some(100e-12), Some(100.15e-12))));
        assert!(!one_phase(&site_values(Some(100.15e-12), Some(100e-12))));
        assert!(!one_phase(&site_values(None, Some(100e-12))));
    }

    #[test]
    fn the_fewest_misses_are_taken_among_load_free_candidates_in_either_order() {
        let row = |misses: usize, share: f64| Row { sites: 1, misses, load_move: Some((1e-12, share)), ..Row::default() };
        let rail = Candidate::Rail { per_mille: 100 };
        let held = Candidate::Held { per_mille: 100, last: false };
        let pull = Candidate::Pull { ohms: 10_000, at_edge: false };
        let rows: BTreeMap<Candidate, Row> = [(held, row(9, 0.001)), (rail, row(3, 0.0)), (pull, row(1, 0.5))].into();
        assert_eq!(fewest_misses(&rows), Some(rail));
        let rows: BTreeMap<Candidate, Row> = [(held, row(2, 0.001)), (rail, row(3, 0.0)), (pull, row(1, 0.5))].into();
        assert_eq!(fewest_misses(&rows), Some(held));
        let rows: BTreeMap<Candidate, Row> = [(held, row(2, 0.0101)), (rail, row(3, 0.0099))].into();
        assert_eq!(fewest_misses(&rows), Some(rail));
        let failed = Row { failed: 1, ..row(0, 0.0) };
        let rows: BTreeMap<Candidate, Row> = [(rail, failed)].into();
        assert_eq!(fewest_misses(&rows), None);
    }

    #[test]
    fn the_spread_takes_the_median_and_both_ends_in_any_order() {
        assert_eq!(spread(&[3.0, -1.0, 2.0]), Some((2.0, -1.0, 3.0)));
        assert_eq!(spread(&[2.0, 3.0, -1.0, 10.0]), Some((2.5, -1.0, 10.0)));
        assert_eq!(spread(&[]), None);
    }

    #[test]
    fn a_site_without_a_result_fails_and_a_failed_measure_stays_none() {
        let held: Figures = [("held_100", Some(1e-11)), ("held_100_last", Some(1e-11)), ("held_500", None), ("held_50", Some(2e-11)), ("rail_100", Some(5e-12)), ("rail_500", Some(1e-12))].iter().map(|(name, value)| (name.to_string(), *value)).collect();
        let pull: Figures = [("delay".to_string(), Some(3e-11))].into();
        let other: Figures = [("delay".to_string(), Some(1e-12))].into();
        let decks = [held.clone(), pull.clone(), pull.clone(), pull.clone(), other.clone(), other.clone(), other.clone()];
        let found = candidates(&decks).unwrap();
        assert_eq!(found[&Candidate::Held { per_mille: 500, last: false }], None);
        assert_eq!(found[&Candidate::Rail { per_mille: 100 }], Some(5e-12));
        assert_eq!(found[&Candidate::Pull { ohms: 50_000, at_edge: false }], Some(3e-11));
        assert_eq!(found[&Candidate::Pull { ohms: 50_000, at_edge: true }], Some(1e-12));
        assert!(candidates(&[held.clone(), pull.clone()]).is_err());
        let mut garbled = held;
        garbled.remove("rail_100");
        assert!(candidates(&[garbled, pull.clone(), pull.clone(), pull, other.clone(), other.clone(), other]).is_err());
    }
}
