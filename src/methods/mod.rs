// Delay-scaling methods: stored parameters and their prediction

pub mod alpha;
pub mod card_check;
pub mod card_fit;
pub mod fit;
pub mod judge;
pub mod library;
pub mod line;

use crate::admission::Method;
use crate::table::Form;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub use crate::spice::card::ZERO_CELSIUS;
pub const REFERENCE_KELVIN: f64 = 298.15;
// k/q in volts a kelvin, and the slope factor n of the smooth overdrive n vT ln(1 + exp((Vdd - Vt) / (n vT)))
pub const THERMAL_VOLTS_A_KELVIN: f64 = 8.617_333_262e-5;
pub const SLOPE_FACTOR: f64 = 1.5;

// method A's parameters of one network of a cell
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub alpha: f64,
    // volts a kelvin
    pub k: f64,
    pub m: f64,
    // volts at 25 C
    pub vt0: f64,
}

// the network that drives an output edge: the pull-up drives rises, the pull-down falls
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Network {
    PullUp,
    PullDown,
}

impl Network {
    pub const ALL: [Network; 2] = [Network::PullUp, Network::PullDown];

    pub fn of(form: Form) -> Network {
        if form.rising() { Network::PullUp } else { Network::PullDown }
    }

    pub fn name(self) -> &'static str {
        match self {
            Network::PullUp => "pull-up",
            Network::PullDown => "pull-down",
        }
    }
}

// one network's fitted device, with the fit's weighted sum of squares over the base index
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct NetworkFit {
    pub network: Network,
    pub device: Device,
    pub cost: f64,
    pub observations: usize,
}

// one table point's fitted parameters at one supply; slew and load in seconds and farads
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointFit {
    pub arc: String,
    pub form: Form,
    pub slew: f64,
    pub load: f64,
    pub vdd: f64,
    pub coefficients: Coefficients,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Coefficients {
    // method A's K, from the fit temperatures of the point's own supply
    Scale(f64),
    // method B's a (seconds) and b (seconds a kelvin)
    Line { a: f64, b: f64 },
}

// Method C's law of one network: alpha fitted, the threshold and mobility the card's, with ngspice's vth at the
// card's TNOM at each supply
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CardNetwork {
    pub network: Network,
    pub alpha: f64,
    pub card: crate::spice::card::Temperature,
    pub at_tnom: Vec<(f64, f64)>,
    pub cost: f64,
    pub observations: usize,
}

impl CardNetwork {
    pub fn at_tnom(&self, vdd: f64) -> Option<f64> {
        self.at_tnom.iter().find(|(supply, _)| *supply == vdd).map(|(_, value)| *value)
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellFit {
    pub cell: String,
    // method A's devices, one a network at most
    pub networks: Vec<NetworkFit>,
    // method C's laws, one a network at most
    #[serde(default)]
    pub cards: Vec<CardNetwork>,
    // arcs that the method cannot model, with the reason
    pub unfitted: Vec<(String, String)>,
    pub points: Vec<PointFit>,
}

// what the fit stage writes: parameters only
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Fit {
    pub method: Method,
    pub profile: String,
    pub run: String,
    pub temperatures: Vec<f64>,
    pub cells: Vec<CellFit>,
}

impl Fit {
    pub fn read(out: &Path, method: Method, run: &str) -> Result<Fit> {
        let path = method.path(out);
        let fit: Fit = crate::files::read_json(&path).with_context(|| format!("run the fit stage first ({} is missing or garbled)", path.display()))?;
        if fit.method != method {
            bail!("{} holds the parameters of {}", path.display(), fit.method.name());
        }
        if fit.run != run {
            bail!("{} was fitted on run {}, and the tables are of run {run}; run the fit stage again", path.display(), fit.run);
        }
        for cell in &fit.cells {
            let finite = cell.networks.iter().all(|found| {
                let device = found.device;
                [device.alpha, device.k, device.m, device.vt0, found.cost].iter().all(|value| value.is_finite())
            }) && cell.cards.iter().all(|found| {
                let card = &found.card;
                [found.alpha, found.cost, card.tnom, card.kt1, card.kt1l, card.ute, card.ua, card.ua1, card.ub, card.ub1, card.toxe].iter().all(|value| value.is_finite())
                    && found.at_tnom.iter().all(|(vdd, value)| vdd.is_finite() && value.is_finite())
            });
            let points = cell.points.iter().all(|point| match point.coefficients {
                Coefficients::Scale(k) => k.is_finite(),
                Coefficients::Line { a, b } => a.is_finite() && b.is_finite(),
            });
            if !finite || !points {
                bail!("{}: the parameters of {} hold a value that is not finite", path.display(), cell.cell);
            }
        }
        Ok(fit)
    }

    pub fn cell(&self, name: &str) -> Option<&CellFit> {
        self.cells.iter().find(|cell| cell.cell == name)
    }
}

impl CellFit {
    pub fn device(&self, network: Network) -> Option<&Device> {
        self.networks.iter().find(|found| found.network == network).map(|found| &found.device)
    }

    pub fn card(&self, network: Network) -> Option<&CardNetwork> {
        self.cards.iter().find(|found| found.network == network)
    }

    // the stored parameters of one table point at one supply
    pub fn stored(&self, arc: &str, form: Form, vdd: f64, slew: f64, load: f64) -> Option<Stored<'_>> {
        let point = self.points.iter().find(|point| point.arc == arc && point.form == form && point.slew == slew && point.load == load && point.vdd == vdd)?;
        let network = Network::of(form);
        match point.coefficients {
            Coefficients::Scale(k) => match (self.device(network), self.card(network)) {
                (Some(device), _) => Some(Stored::Alpha(device, k)),
                (None, Some(card)) => Some(Stored::Card(card, k)),
                (None, None) => None,
            },
            Coefficients::Line { a, b } => Some(Stored::Line(a, b)),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Stored<'a> {
    Alpha(&'a Device, f64),
    Card(&'a CardNetwork, f64),
    Line(f64, f64),
}

// The one prediction of every method, from stored parameters, at a temperature in Celsius.
pub fn predict(stored: Stored, celsius: f64, vdd: f64) -> f64 {
    let kelvin = celsius + ZERO_CELSIUS;
    match stored {
        Stored::Line(a, b) => a + b * celsius,
        Stored::Alpha(device, scale) => {
            let mobility = (kelvin / REFERENCE_KELVIN).powf(-device.m);
            let threshold = device.vt0 - device.k * (kelvin - REFERENCE_KELVIN);
            scale * vdd / (mobility * overdrive(vdd - threshold, kelvin).powf(device.alpha))
        }
        Stored::Card(law, scale) => {
            let Some(anchor) = law.at_tnom(vdd) else { return f64::NAN };
            let threshold = law.card.threshold(anchor, kelvin);
            let over = overdrive(vdd - threshold, kelvin);
            scale * vdd / (law.card.mobility(kelvin, over, threshold) * over.powf(law.alpha))
        }
    }
}

// n vT ln(1 + exp(x / (n vT))), which is x well above threshold and stays positive below it
pub fn overdrive(excess: f64, kelvin: f64) -> f64 {
    let thermal = SLOPE_FACTOR * THERMAL_VOLTS_A_KELVIN * kelvin;
    let ratio = excess / thermal;
    if ratio > 30.0 { excess + thermal * (-ratio).exp().ln_1p() } else { thermal * ratio.exp().ln_1p() }
}

// a method's table on the index of a direct table, at one supply and temperature
pub fn predicted_table(fit: &CellFit, arc: &str, form: Form, vdd: f64, celsius: f64, index: &crate::table::Table) -> Result<crate::table::Table> {
    let mut values = index.values.clone();
    for (i, slew) in index.slews.iter().enumerate() {
        for (j, load) in index.loads.iter().enumerate() {
            let stored = fit
                .stored(arc, form, vdd, *slew, *load)
                .with_context(|| format!("{} {arc} {}: no parameters at {vdd:.2} V, slew {slew:e}, load {load:e}", fit.cell, form.liberty_name()))?;
            let value = predict(stored, celsius, vdd);
            if !value.is_finite() {
                bail!("{} {arc} {}: the prediction at {vdd:.2} V, {celsius} C, slew {slew:e}, load {load:e} is not finite", fit.cell, form.liberty_name());
            }
            values[i][j] = value;
        }
    }
    crate::table::Table::new(index.slews.clone(), index.loads.clone(), values)
}

// the accuracy bound at a point: the larger of 5% of the direct value and 2 ps
pub fn bound(direct: f64) -> f64 {
    (crate::characterise::tables::BOUND_SHARE * direct.abs()).max(crate::characterise::tables::BOUND_FLOOR)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DEVICE: Device = Device { alpha: 1.3, k: 0.8e-3, m: 1.5, vt0: 0.45 };

    #[test]
    fn a_prediction_of_method_a_matches_the_model_by_hand() {
        // 45 C, 1.20 V, K 2e-11: T 318.15 K, mu (318.15/298.15)^-1.5, Vt 0.45 - 0.8e-3 * 20 = 0.434 V
        let by_hand = {
            let mu = (318.15f64 / 298.15).powf(-1.5);
            let excess: f64 = 1.2 - 0.434;
            let thermal = 1.5 * 8.617333262e-5 * 318.15;
            let over = thermal * (excess / thermal).exp().ln_1p();
            assert!((over - excess).abs() < 1e-9);
            2e-11 * 1.2 / (mu * over.powf(1.3))
        };
        let found = predict(Stored::Alpha(&DEVICE, 2e-11), 45.0, 1.2);
        assert!((found - by_hand).abs() < 1e-24, "{found:e} against {by_hand:e}");
        assert!((found - 2e-11 * 1.2 * 1.1023 / 0.766f64.powf(1.3)).abs() / found < 1e-3, "{found:e}");
    }

    #[test]
    fn a_prediction_of_method_b_is_the_line_in_celsius() {
        assert_eq!(predict(Stored::Line(100e-12, 0.2e-12), 45.0, 1.8), 109e-12);
        assert_eq!(predict(Stored::Line(100e-12, -0.2e-12), -40.0, 1.2), 108e-12);
    }

    #[test]
    fn the_overdrive_is_the_excess_above_threshold_and_positive_below() {
        assert!((overdrive(0.5, 300.0) - 0.5).abs() < 1e-6);
        assert!(overdrive(-0.2, 233.15) > 0.0);
        assert!(overdrive(-0.2, 233.15) < 1e-3);
        let thermal = 1.5 * 8.617333262e-5 * 300.0;
        assert!((overdrive(0.0, 300.0) - thermal * 2f64.ln()).abs() < 1e-12);
        // both sides of the switch to the large-ratio form agree with the plain formula
        for ratio in [29.999, 30.001] {
            let plain = thermal * f64::ln_1p(f64::exp(ratio));
            assert!((overdrive(ratio * thermal, 300.0) - plain).abs() < 1e-12, "{ratio}");
        }
    }

    fn fit_file() -> Fit {
        let point = PointFit { arc: "A_Y_neg".into(), form: Form::CellRise, slew: 1e-10, load: 1e-15, vdd: 1.8, coefficients: Coefficients::Line { a: 1e-10, b: 1e-13 } };
        let cell = CellFit { cell: "nand2_1".into(), networks: vec![], cards: vec![], unfitted: vec![], points: vec![point] };
        Fit { method: Method::B, profile: "sample".into(), run: "sample-1".into(), temperatures: vec![-40.0, 25.0, 125.0], cells: vec![cell] }
    }

    #[test]
    fn a_missing_garbled_or_stale_fit_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        assert!(Fit::read(root, Method::B, "sample-1").unwrap_err().to_string().contains("run the fit stage first"));
        crate::files::write_json(&Method::B.path(root), &fit_file()).unwrap();
        let read = Fit::read(root, Method::B, "sample-1").unwrap();
        assert_eq!(read, fit_file());
        assert!(read.cell("nand2_1").unwrap().stored("A_Y_neg", Form::CellRise, 1.8, 1e-10, 1e-15).is_some());
        assert!(read.cell("nand2_1").unwrap().stored("A_Y_neg", Form::CellFall, 1.8, 1e-10, 1e-15).is_none());
        assert!(Fit::read(root, Method::B, "sample-2").unwrap_err().to_string().contains("run the fit stage again"));
        assert!(Fit::read(root, Method::A, "sample-1").is_err());
        let text = std::fs::read_to_string(Method::B.path(root)).unwrap();
        std::fs::write(Method::B.path(root), text.replace("\"Line\"", "\"Lime\"")).unwrap();
        assert!(Fit::read(root, Method::B, "sample-1").is_err());
        std::fs::write(Method::B.path(root), &text[..text.len() / 2]).unwrap();
        assert!(Fit::read(root, Method::B, "sample-1").is_err());
    }

    #[test]
    fn the_bound_is_five_percent_or_two_picoseconds() {
        assert!((bound(100e-12) - 5e-12).abs() < 1e-24);
        assert!((bound(-100e-12) - 5e-12).abs() < 1e-24);
        assert_eq!(bound(30e-12), 2e-12);
        assert!((bound(40.1e-12) - 2.005e-12).abs() < 1e-24);
    }
}
