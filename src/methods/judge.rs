// The judge: every method at the temperatures its fit never saw

use crate::admission::{ADMISSION_SHARE, Admission, Method, Verdict, admission_path};
use crate::characterise::planned::Plan;
use crate::characterise::tables::{Centre, Status};
use crate::methods::{self, CellFit, Fit};
use crate::pending::{self, Row};
use crate::profile::supplies_for_a;
use crate::table::{Form, Table};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// histogram bins of 1%, with everything past 100% in the end bins
const HISTOGRAM_REACH: i64 = 100;

// one judged point: prediction minus the direct ngspice value, against the bound
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub form: Form,
    pub centre: bool,
    pub slew: f64,
    pub load: f64,
    pub direct: f64,
    pub predicted: f64,
}

impl Judged {
    pub fn error(&self) -> f64 {
        self.predicted - self.direct
    }

    pub fn share(&self) -> f64 {
        self.error().abs() / methods::bound(self.direct)
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} at slew {:.4} ns, load {:.4} fF: {:.2} ps against {:.2} ps ({:+.2}%)",
            self.form.liberty_name(), if self.centre { "centre" } else { "grid point" }, self.slew * 1e9, self.load * 1e15,
            self.predicted * 1e12, self.direct * 1e12, 100.0 * self.error() / self.direct.abs()
        )
    }
}

// the worst point of a list, the first of equals
pub fn worst(points: &[Judged]) -> Option<&Judged> {
    points.iter().fold(None, |found: Option<&Judged>, point| match found {
        Some(known) if known.share() >= point.share() => Some(known),
        _ => Some(point),
    })
}

pub fn verdict(method: Method, corner: &str, vdd: f64, names: (&str, &str), arc: &str, points: &[Judged]) -> Verdict {
    let found = worst(points);
    Verdict {
        method,
        corner: corner.to_string(),
        vdd,
        cell: names.0.to_string(),
        full_name: names.1.to_string(),
        arc: arc.to_string(),
        points: points.len(),
        within: points.iter().filter(|point| point.share() <= 1.0).count(),
        counts: points.iter().fold(BTreeMap::new(), |mut counts, point| {
            let count = counts.entry(point.form).or_insert((0, 0));
            count.0 += 1;
            count.1 += usize::from(point.share() <= 1.0);
            counts
        }),
        worst_share: found.map(Judged::share),
        worst_percent: found.map(|point| 100.0 * point.error() / point.direct.abs()),
        worst: found.map_or("no point was judged".to_string(), Judged::describe),
    }
}

// Where the list and the verdicts disagree: an arc past the bound that a library would write, an arc outside the
// admission share without a row, a row of an admitted arc, a row without its figure and a row of no judged arc.
pub fn disagreements(verdicts: &[Verdict], rows: &[Row]) -> Vec<String> {
    let mut faults = Vec::new();
    for verdict in verdicts {
        let key = verdict.key();
        let row = rows.iter().find(|row| row.key == key);
        match (verdict.admitted(), row) {
            (true, Some(_)) => faults.push(format!("{key} is admitted at {}, so its row must go", verdict.figure())),
            (false, None) => match verdict.worst_share {
                Some(share) if share > 1.0 => faults.push(format!(
                    "{key} misses the 5% or 2 ps bound ({}: {}) and is not listed, so a library would write it", verdict.figure(), verdict.worst
                )),
                Some(_) => faults.push(format!("{key} lies at {}, past the {ADMISSION_SHARE} that admits an arc, and is not listed ({})", verdict.figure(), verdict.worst)),
                None => faults.push(format!("{key} has no prediction ({}) and is not listed", verdict.worst)),
            },
            (false, Some(row)) if !pending::states(&row.reason, &verdict.figure()) => {
                faults.push(format!("the row {key} does not state the measured {} ({})", verdict.figure(), verdict.worst))
            }
            (false, Some(_)) | (true, None) => {}
        }
    }
    for method in Method::ALL {
        let prefix = format!("valley:{}:", method.name());
        for row in rows.iter().filter(|row| row.key.starts_with(&prefix)) {
            if !verdicts.iter().any(|verdict| verdict.key() == row.key) {
                faults.push(format!("the row {} names no judged arc", row.key));
            }
        }
    }
    faults
}

// Every grid point and checked centre of one arc at one corner, and why the arc has no whole prediction where it has
// none: a missing direct table, a failed centre, or a prediction that is not finite, which fails this arc alone.
pub fn judge_arc(
    fit: &CellFit,
    arc: &str,
    forms: &[Form],
    direct: Option<&BTreeMap<Form, Table>>,
    centres: &BTreeMap<(String, Form), Vec<Centre>>,
    (vdd, celsius): (f64, f64),
) -> (Vec<Judged>, Option<String>) {
    let mut points = Vec::new();
    let mut missing = None;
    for form in forms {
        let Some(table) = direct.and_then(|forms| forms.get(form)) else {
            missing = Some(format!("no direct {} table", form.liberty_name()));
            continue;
        };
        let predicted = match methods::predicted_table(fit, arc, *form, vdd, celsius, table) {
            Ok(predicted) => predicted,
            Err(error) => {
                missing = Some(format!("{error:#}"));
                continue;
            }
        };
        for (i, slew) in table.slews.iter().enumerate() {
            for (j, load) in table.loads.iter().enumerate() {
                points.push(Judged { form: *form, centre: false, slew: *slew, load: *load, direct: table.values[i][j], predicted: predicted.values[i][j] });
            }
        }
        for (slew, load, value) in centres.get(&(arc.to_string(), *form)).into_iter().flatten() {
            match value {
                Some(value) => points.push(Judged { form: *form, centre: true, slew: *slew, load: *load, direct: *value, predicted: predicted.lookup(*slew, *load) }),
                None => missing = Some(format!("the {} centre at slew {slew:e}, load {load:e} failed", form.liberty_name())),
            }
        }
    }
    (points, missing)
}

// counts of relative error in 1% bins, by the bin's lower edge, the ends holding everything beyond
pub fn histogram(percents: &[f64]) -> BTreeMap<i64, usize> {
    let mut bins = BTreeMap::new();
    for percent in percents {
        let bin = (percent.floor() as i64).clamp(-HISTOGRAM_REACH, HISTOGRAM_REACH - 1);
        *bins.entry(bin).or_insert(0) += 1;
    }
    bins
}

pub fn run(root: &Path, plan: &Plan) -> Result<()> {
    plan.profile.must_be_studied("judge")?;
    Status::read_complete(root, plan)?;
    let profile = &plan.profile;
    let run = crate::files::run_name(root, &plan.profile.name)?;
    let rows = pending::read(root)?;
    let mut fits = Vec::new();
    for method in Method::ALL {
        if matches!(method, Method::A | Method::C) && supplies_for_a(profile).is_err() {
            continue;
        }
        fits.push(Fit::read(&plan.folder(root), method, &run)?);
    }

    let held_out: Vec<usize> = (0..plan.corners.len()).filter(|index| profile.temperatures.held_out.contains(&plan.corners[*index].temp)).collect();
    let mut centres_judged = 0;

    // every grid point and centre of every arc
    let mut verdicts = Vec::new();
    let mut errors = String::from("method,corner,cell,arc,form,place,slew_s,load_f,direct_s,predicted_s,error_s,bound_s,share_of_bound\n");
    let mut percents: BTreeMap<Method, Vec<f64>> = BTreeMap::new();
    for fit in &fits {
        for corner_index in &held_out {
            let corner = &plan.corners[*corner_index];
            for cell in &plan.cells {
                let direct = crate::characterise::tables::read(&plan.folder(root), &corner.name, &cell.name)?;
                let centres = crate::characterise::tables::read_centres(&plan.folder(root), &corner.name, &cell.name)?;
                let cell_fit = fit.cell(&cell.name).with_context(|| format!("{} holds no fit of {}", fit.method.name(), cell.name))?;
                for arc in &cell.arcs {
                    let names = (cell.name.as_str(), cell.full_name.as_str());
                    if let Some((_, reason)) = cell_fit.unfitted.iter().find(|(id, _)| *id == arc.id) {
                        let mut found = verdict(fit.method, &corner.name, corner.vdd, names, &arc.id, &[]);
                        found.worst = format!("not fitted: {reason}");
                        verdicts.push(found);
                        continue;
                    }
                    let (points, missing) = judge_arc(cell_fit, &arc.id, arc.forms(), direct.get(&arc.id), &centres, (corner.vdd, corner.temp));
                    for point in &points {
                        let _ = writeln!(
                            errors,
                            "{},{},{},{},{},{},{:e},{:e},{:e},{:e},{:e},{:e},{:.4}",
                            fit.method.name(), corner.name, cell.name, arc.id, point.form.liberty_name(), if point.centre { "centre" } else { "grid" },
                            point.slew, point.load, point.direct, point.predicted, point.error(), methods::bound(point.direct), point.share()
                        );
                        percents.entry(fit.method).or_default().push(100.0 * point.error() / point.direct.abs());
                        centres_judged += usize::from(point.centre);
                    }
                    let mut found = verdict(fit.method, &corner.name, corner.vdd, names, &arc.id, &points);
                    if let Some(reason) = missing {
                        found.worst_share = None;
                        found.worst = reason;
                    }
                    verdicts.push(found);
                }
            }
        }
    }

    // files
    let folder = plan.folder(root).join("judge");
    crate::files::write(&folder.join("errors.csv"), &errors)?;
    for (method, found) in &percents {
        let bins = histogram(found);
        let mut text = format!("# generated by valley-temp judge, run {run}; relative error of {} in 1% bins, the end bins holding everything beyond\nlow_percent,high_percent,count\n", method.name());
        for (low, count) in &bins {
            let _ = writeln!(text, "{low},{},{count}", low + 1);
        }
        crate::files::write(&folder.join(format!("histogram_{}.csv", method.name())), &text)?;
        let bars: Vec<(f64, usize)> = bins.iter().map(|(low, count)| (*low as f64, *count)).collect();
        let title = format!("method {}: prediction minus ngspice, {} points at the held-out corners (run {run})", method.title(), found.len());
        crate::files::write(&folder.join(format!("histogram_{}.svg", method.name())), &crate::plot::bars(&title, "relative error (%)", &bars, &[-5.0, 5.0]))?;
    }
    crate::files::write_json(&admission_path(&plan.folder(root)), &Admission { run: run.clone(), verdicts: verdicts.clone() })?;

    // summary
    for fit in &fits {
        for corner_index in &held_out {
            let corner = &plan.corners[*corner_index];
            let mine: Vec<&Verdict> = verdicts.iter().filter(|verdict| verdict.method == fit.method && verdict.corner == corner.name).collect();
            let admitted = mine.iter().filter(|verdict| verdict.admitted()).count();
            println!("judge {} at {}: {admitted} of {} arcs admitted", fit.method.name(), corner.name, mine.len());
            for verdict in mine {
                println!("  {} {} {}: {}", if verdict.admitted() { "admitted" } else { "listed" }, verdict.cell, verdict.arc, if verdict.worst_share.is_some() {
                    format!("{}, {}", verdict.figure(), verdict.worst)
                } else {
                    verdict.worst.clone()
                });
            }
        }
    }
    let total: usize = verdicts.iter().map(|verdict| verdict.points).sum();
    println!("judge: {total} points, {centres_judged} of them centres");

    let faults = disagreements(&verdicts, &rows);
    if !faults.is_empty() {
        bail!("the judge fails:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn judged(direct: f64, predicted: f64) -> Judged {
        Judged { form: Form::CellRise, centre: false, slew: 1e-10, load: 1e-15, direct, predicted }
    }

    fn arc(share_points: &[(f64, f64)]) -> Verdict {
        let points: Vec<Judged> = share_points.iter().map(|(direct, predicted)| judged(*direct, *predicted)).collect();
        verdict(Method::B, "tt_045C_1v80", 1.8, ("nand2_1", "sky130_fd_sc_hd__nand2_1"), "A_Y_neg", &points)
    }

    fn row(key: &str, reason: &str) -> Row {
        Row { key: key.to_string(), reason: reason.to_string() }
    }

    #[test]
    fn an_error_just_past_and_just_inside_the_bound() {
        // 100 ps: the bound is 5 ps, so 5.05 ps is past it and 4.95 ps inside
        assert!(judged(100e-12, 105.05e-12).share() > 1.0);
        assert!(judged(100e-12, 104.95e-12).share() < 1.0);
        assert!(judged(100e-12, 94.95e-12).share() > 1.0);
        // 20 ps: the 2 ps floor holds
        assert!(judged(20e-12, 22.02e-12).share() > 1.0);
        assert!(judged(20e-12, 21.98e-12).share() < 1.0);
    }

    #[test]
    fn admission_is_just_inside_eighty_percent_of_the_bound() {
        assert!(arc(&[(100e-12, 103.99e-12)]).admitted());
        assert!(!arc(&[(100e-12, 104.01e-12)]).admitted());
        assert!(!arc(&[]).admitted());
    }

    #[test]
    fn the_worst_point_is_found_first_and_last() {
        let big = judged(100e-12, 106e-12);
        let small = judged(100e-12, 101e-12);
        assert_eq!(worst(&[big.clone(), small.clone(), small.clone()]), Some(&big));
        assert_eq!(worst(&[small.clone(), small.clone(), big.clone()]), Some(&big));
        assert_eq!(worst(&[]), None);
        let found = arc(&[(100e-12, 101e-12), (200e-12, 188e-12)]);
        assert!((found.worst_share.unwrap() - 1.2).abs() < 1e-9 && (found.worst_percent.unwrap() + 6.0).abs() < 1e-9, "{found:?}");
        assert!(found.worst.contains("-6.00%"), "{}", found.worst);
    }

    #[test]
    fn the_list_must_hold_exactly_the_arcs_that_miss() {
        let admitted = arc(&[(100e-12, 103e-12)]);
        let missed = arc(&[(100e-12, 107e-12)]);
        let between = arc(&[(100e-12, 104.5e-12)]);
        let key = admitted.key();
        assert_eq!(key, "valley:method_b:sky130_fd_sc_hd__nand2_1/A_Y_neg/tt_045C_1v80");

        // a written arc past the bound names the bound
        let faults = disagreements(std::slice::from_ref(&missed), &[]);
        assert!(faults.len() == 1 && faults[0].contains("misses the 5% or 2 ps bound"), "{faults:?}");
        assert!(disagreements(std::slice::from_ref(&between), &[])[0].contains("past the 0.8"));

        // a stale row fails, a listed miss with its figure passes, a row without it fails
        assert!(disagreements(std::slice::from_ref(&admitted), &[row(&key, "worst error was 1.40 of the bound")])[0].contains("must go"));
        assert!(disagreements(std::slice::from_ref(&missed), &[row(&key, "worst error 1.40 of the bound at cell_rise")]).is_empty());
        assert!(disagreements(std::slice::from_ref(&missed), &[row(&key, "worst error past the bound somewhere")])[0].contains("does not state"));
        assert!(disagreements(std::slice::from_ref(&missed), &[row(&key, "worst error 11.40 of the bound at cell_rise")])[0].contains("does not state"));

        // a row that names no judged arc fails
        let stray = row("valley:method_a:sky130_fd_sc_hd__nand2_1/B_Y_neg/tt_045C_1v80", "1.40 of the bound at cell_rise");
        assert!(disagreements(std::slice::from_ref(&admitted), &[stray])[0].contains("names no judged arc"));
    }

    // one cell_rise point of method A at 1.80 V, slew 0.1 ns and load 1 fF, on a given pull-up device
    fn alpha_fit(vt0: f64) -> CellFit {
        let device = methods::Device { alpha: 1.3, k: 0.8e-3, m: 1.5, vt0 };
        let point = methods::PointFit { arc: "A_Y_neg".into(), form: Form::CellRise, slew: 1e-10, load: 1e-15, vdd: 1.8, coefficients: methods::Coefficients::Scale(5e-11) };
        CellFit {
            cell: "nand2_1".into(),
            networks: vec![methods::NetworkFit { network: methods::Network::PullUp, device, cost: 0.0, observations: 3 }],
            cards: vec![],
            unfitted: vec![],
            points: vec![point],
        }
    }

    #[test]
    fn a_prediction_that_is_not_finite_fails_its_arc_with_the_point() {
        let direct: BTreeMap<Form, Table> = [(Form::CellRise, Table::new(vec![1e-10], vec![1e-15], vec![vec![80e-12]]).unwrap())].into();
        let centres = BTreeMap::new();
        let (points, missing) = judge_arc(&alpha_fit(0.45), "A_Y_neg", &[Form::CellRise], Some(&direct), &centres, (1.8, 45.0));
        assert_eq!((points.len(), missing), (1, None));

        // a threshold of 100 V leaves no overdrive, so the prediction divides by zero
        let (points, missing) = judge_arc(&alpha_fit(100.0), "A_Y_neg", &[Form::CellRise], Some(&direct), &centres, (1.8, 45.0));
        let reason = missing.unwrap();
        assert!(points.is_empty() && reason.contains("not finite") && reason.contains("slew 1e-10"), "{reason}");
        let (_, missing) = judge_arc(&alpha_fit(0.45), "A_Y_neg", &[Form::CellRise], None, &centres, (1.8, 45.0));
        assert!(missing.unwrap().contains("no direct cell_rise table"));
    }

    #[test]
    fn the_points_within_the_bound_are_counted() {
        let found = arc(&[(100e-12, 104.9e-12), (100e-12, 105.1e-12), (20e-12, 21.9e-12), (20e-12, 17.9e-12)]);
        assert_eq!((found.points, found.within), (4, 2));
        assert_eq!(found.counts, [(Form::CellRise, (4, 2))].into());
        assert_eq!(found.figure(), "1.05 of the bound");
        assert_eq!(arc(&[]).figure(), "no prediction");
    }

    #[test]
    fn histogram_bins_are_one_percent_with_the_ends_holding_the_rest() {
        let bins = histogram(&[0.2, 0.9, -0.1, 4.99, 5.0, 250.0, -300.0]);
        assert_eq!(bins.get(&0), Some(&2));
        assert_eq!(bins.get(&-1), Some(&1));
        assert_eq!(bins.get(&4), Some(&1));
        assert_eq!(bins.get(&5), Some(&1));
        assert_eq!(bins.get(&99), Some(&1));
        assert_eq!(bins.get(&-100), Some(&1));
    }
}
