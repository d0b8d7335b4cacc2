// Method C: the alpha-power relation with the card's threshold and mobility, alpha fitted per cell and network

use super::CardNetwork;
use super::alpha::{Group, Observation, closed_form, smooth_overdrive, weighted_cost};
use anyhow::{Result, bail};

// alpha is searched over this range, first on a grid and then by golden section around the best grid point
pub const LEAST_ALPHA: f64 = 0.5;
pub const MOST_ALPHA: f64 = 4.0;
const ALPHA_STEP: f64 = 0.01;
const ALPHA_TOLERANCE: f64 = 1e-6;

// The fit evaluates the relation in its own terms and never through the prediction function, so that a fault planted
// in the prediction cannot be absorbed by a refit. A supply without ngspice's vth at TNOM gives no value.
fn shape(law: &CardNetwork, alpha: f64, vdd: f64, kelvin: f64) -> f64 {
    let Some(anchor) = law.at_tnom(vdd) else { return f64::NAN };
    let threshold = law.card.threshold(anchor, kelvin);
    let over = smooth_overdrive(vdd - threshold, kelvin);
    vdd / (law.card.mobility(kelvin, over, threshold) * over.powf(alpha))
}

// the weighted cost of one alpha, None where it is not finite
fn cost(law: &CardNetwork, groups: &[Group], alpha: f64) -> Option<f64> {
    weighted_cost(groups, |vdd, kelvin| shape(law, alpha, vdd, kelvin)).filter(|value| value.is_finite())
}

// Alpha of one network over every group of its base index, and its cost; the law's own alpha is not read.
pub fn fit(law: &CardNetwork, groups: &[Group]) -> Result<(f64, f64)> {
    if groups.iter().all(|group| group.is_empty()) {
        bail!("no observation to fit");
    }
    let steps = ((MOST_ALPHA - LEAST_ALPHA) / ALPHA_STEP).round() as usize;
    let mut best: Option<(f64, f64)> = None;
    for step in 0..=steps {
        let alpha = LEAST_ALPHA + step as f64 * ALPHA_STEP;
        if let Some(value) = cost(law, groups, alpha)
            && best.is_none_or(|(_, known)| value < known)
        {
            best = Some((alpha, value));
        }
    }
    let Some((grid, grid_cost)) = best else { bail!("no alpha from {LEAST_ALPHA} to {MOST_ALPHA} gives a finite fit") };

    // golden section between the grid point's neighbours
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = ((grid - ALPHA_STEP).max(LEAST_ALPHA), (grid + ALPHA_STEP).min(MOST_ALPHA));
    while high - low > ALPHA_TOLERANCE {
        let (a, b) = (high - ratio * (high - low), low + ratio * (high - low));
        match (cost(law, groups, a), cost(law, groups, b)) {
            (Some(left), Some(right)) if left <= right => high = b,
            (Some(_), Some(_)) => low = a,
            _ => break,
        }
    }
    let middle = (low + high) / 2.0;
    Ok(match cost(law, groups, middle) {
        Some(value) if value < grid_cost => (middle, value),
        _ => (grid, grid_cost),
    })
}

// method C's K of one group
pub fn scale(law: &CardNetwork, group: &[Observation]) -> f64 {
    closed_form(group, |vdd, kelvin| shape(law, law.alpha, vdd, kelvin))
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::methods::{Network, Stored, ZERO_CELSIUS, predict};
    use crate::spice::card::{Card, Temperature};
    use std::path::Path;

    // The terms of the kit card's nfet_01v8 w=0.65 l=0.15 (bin nshort_model.40, section tt) and pfet_01v8_hvt w=1
    // l=0.15 (bin phighvt_model.32) with their binning terms, as the card reader gave them, with ngspice's vth at TNOM
    // at each supply from the card check of the sample profile (1.00 V from a scratch operating point, which gave the
    // pfet 0.9817 V at -40 C). They are written out here so that a fault in the
    // reading of the card cannot move the synthetic cell's truth with it.
    pub struct Truth {
        pub device: &'static str,
        pub w: f64,
        pub kt1: f64,
        pub ute: f64,
        pub ua: f64,
        pub ua1: f64,
        pub ub: f64,
        pub ub1: f64,
        pub toxe: f64,
        pub at_tnom: &'static [(f64, f64)],
    }

    pub const NFET: Truth = Truth {
        device: "sky130_fd_pr__nfet_01v8",
        w: 0.65,
        kt1: -0.233950566,
        ute: -1.277475756,
        ua: -1.176774310e-9,
        ua1: -2.384733600e-11,
        ub: 2.107965110e-18,
        ub1: 7.077531700e-19,
        toxe: 4.148e-9,
        at_tnom: &[(1.8, 0.761843), (1.2, 0.761936)],
    };

    pub const PFET: Truth = Truth {
        device: "sky130_fd_pr__pfet_01v8_hvt",
        w: 1.0,
        kt1: -0.63112,
        ute: -0.05503,
        ua: -2.649633e-9,
        ua1: 2.93330e-10,
        ub: 2.3528289e-18,
        ub1: 5.4574e-20,
        toxe: 4.23e-9,
        at_tnom: &[(1.8, 0.824987), (1.2, 0.833209), (1.0, 0.8359)],
    };

    const TNOM: f64 = 303.15;
    const ALPHA: f64 = 1.3;

    // the truth's delay, written out here apart from the product's code: Vt = Vt(TNOM) + KT1 (T/TNOM - 1), the smooth
    // overdrive, and the degraded mobility
    fn truth_value(truth: &Truth, k: f64, vdd: f64, celsius: f64) -> f64 {
        let kelvin = celsius + ZERO_CELSIUS;
        let ratio = kelvin / TNOM - 1.0;
        let anchor = truth.at_tnom.iter().find(|(supply, _)| *supply == vdd).map(|(_, value)| *value).unwrap();
        let threshold = anchor + truth.kt1 * ratio;
        let thermal = 1.5 * 8.617333262e-5 * kelvin;
        let over = thermal * ((vdd - threshold) / thermal).exp().ln_1p();
        let field = (over + 2.0 * threshold) / truth.toxe;
        let mobility = (kelvin / TNOM).powf(truth.ute) / (1.0 + (truth.ua + truth.ua1 * ratio) * field + (truth.ub + truth.ub1 * ratio) * field * field);
        k * vdd / (mobility * over.powf(ALPHA))
    }

    // the law that the fit starts from: the card as the reader reads it, and the truth's anchors
    pub fn law(truth: &Truth, network: Network) -> CardNetwork {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
        let card: Temperature = Card::read(&Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt").unwrap().temperature(truth.device, truth.w, 0.15, true).unwrap();
        CardNetwork { network, alpha: f64::NAN, card, at_tnom: truth.at_tnom.to_vec(), cost: f64::NAN, observations: 0 }
    }

    // twelve points of unequal K at each supply and temperature
    fn groups(truth: &Truth, supplies: &[f64], celsius: &[f64]) -> Vec<Group> {
        (0..12)
            .map(|index| {
                let k = 1e-11 * (1.0 + 0.7 * index as f64);
                supplies
                    .iter()
                    .flat_map(|vdd| celsius.iter().map(move |t| Observation { vdd: *vdd, kelvin: t + ZERO_CELSIUS, value: truth_value(truth, k, *vdd, *t) }))
                    .collect()
            })
            .collect()
    }

    // fit on -40, 25 and 125 C and predict 45 C through the prediction function; the worst relative error
    fn held_out_error(truth: &Truth, network: Network, supplies: &[f64]) -> (f64, f64) {
        let mut law = law(truth, network);
        let fitted = groups(truth, supplies, &[-40.0, 25.0, 125.0]);
        let (alpha, _) = fit(&law, &fitted).unwrap();
        law.alpha = alpha;
        let mut worst: f64 = 0.0;
        for (index, group) in fitted.iter().enumerate() {
            let k = scale(&law, group);
            for vdd in supplies {
                let truth_k = 1e-11 * (1.0 + 0.7 * index as f64);
                let predicted = predict(Stored::Card(&law, k), 45.0, *vdd);
                worst = worst.max((predicted / truth_value(truth, truth_k, *vdd, 45.0) - 1.0).abs());
            }
        }
        (alpha, worst)
    }

    // The synthetic cell on the kit card, which method C must predict within 0.5% at 45 C: the faults planted in C's
    // reading of the card (the threshold slope, the mobility exponent) and in the prediction (kelvin for Celsius) each
    // make it miss.
    #[test]
    fn method_c_predicts_a_synthetic_cell_on_the_kit_card_at_45_c() {
        let (alpha, worst) = held_out_error(&NFET, Network::PullDown, &[1.8, 1.2]);
        println!("falling edge on the nfet: alpha {alpha:.4}, worst error at 45 C {:.4}%", 100.0 * worst);
        assert!(worst < 0.005, "method C misses the 0.5% bound on the synthetic cell at 45 C: {:.3}%", 100.0 * worst);
        assert!((alpha - ALPHA).abs() < 0.01, "alpha {alpha}");
    }

    // At 1.00 V and -40 C the card leaves the hvt pfet a few millivolts of overdrive or none, which the smooth
    // overdrive carries: the fit stays finite and predicts 45 C.
    #[test]
    fn the_hvt_pfet_at_one_volt_and_minus_40_c_is_fitted_and_predicted() {
        let law = law(&PFET, Network::PullUp);
        let cold = law.card.threshold(0.8359, 233.15);
        println!("the hvt pfet's threshold at 1.00 V and -40 C: {cold:.4} V");
        assert!((cold - 0.9817).abs() < 1e-3 && 1.0 - cold < 0.02, "{cold}");
        let (alpha, worst) = held_out_error(&PFET, Network::PullUp, &[1.8, 1.0]);
        println!("rising edge on the hvt pfet at 1.80 and 1.00 V: alpha {alpha:.4}, worst error at 45 C {:.4}%", 100.0 * worst);
        assert!(worst.is_finite() && worst < 0.005, "{worst}");
    }

    #[test]
    fn no_observation_or_no_anchor_at_a_supply_fails_the_fit() {
        let law = law(&NFET, Network::PullDown);
        assert!(fit(&law, &[]).is_err());
        let far = groups(&NFET, &[1.8], &[25.0]);
        let mut lost = law.clone();
        lost.at_tnom.retain(|(vdd, _)| *vdd != 1.8);
        assert!(fit(&lost, &far).unwrap_err().to_string().contains("no alpha"));
    }
}
