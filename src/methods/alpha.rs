// Method A: alpha-power law fitted by Levenberg-Marquardt, K in closed form

use super::{Device, REFERENCE_KELVIN, SLOPE_FACTOR, THERMAL_VOLTS_A_KELVIN};
use anyhow::{Result, bail};
use nalgebra::{Matrix4, Vector4};

pub const MOST_ITERATIONS: usize = 200;
// the least overdrive Vdd - Vt that a parameter set may give at any fitted or requested point
pub const LEAST_EXCESS: f64 = 0.01;

// one observation of a table point: supply, temperature in kelvin, value in seconds
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Observation {
    pub vdd: f64,
    pub kelvin: f64,
    pub value: f64,
}

// the observations that share one K
pub type Group = Vec<Observation>;

// The fit evaluates the model in its own terms and never through the prediction function, so that a fault planted in
// the prediction cannot be absorbed by a refit.
fn shape(device: &Device, vdd: f64, kelvin: f64) -> f64 {
    let mobility = (kelvin / REFERENCE_KELVIN).powf(-device.m);
    let over = smooth_overdrive(vdd - (device.vt0 - device.k * (kelvin - REFERENCE_KELVIN)), kelvin);
    vdd / (mobility * over.powf(device.alpha))
}

// the fits' own n vT ln(1 + exp(x / (n vT)))
pub fn smooth_overdrive(excess: f64, kelvin: f64) -> f64 {
    let thermal = SLOPE_FACTOR * THERMAL_VOLTS_A_KELVIN * kelvin;
    let ratio = excess / thermal;
    if ratio > 30.0 { excess + thermal * (-ratio).exp().ln_1p() } else { thermal * ratio.exp().ln_1p() }
}

// residuals are scaled by the larger of 5% of the value and 2 ps, as the judge's bound
fn weight(value: f64) -> f64 {
    1.0 / super::bound(value)
}

// K that minimises the weighted squares of one group, in closed form, for a shape of supply and kelvin
pub fn closed_form(group: &[Observation], shape: impl Fn(f64, f64) -> f64) -> f64 {
    let (mut above, mut below) = (0.0, 0.0);
    for observation in group {
        let g = shape(observation.vdd, observation.kelvin);
        let w = weight(observation.value).powi(2);
        above += w * g * observation.value;
        below += w * g * g;
    }
    above / below
}

// method A's K of one group
pub fn scale(device: &Device, group: &[Observation]) -> f64 {
    closed_form(group, |vdd, kelvin| shape(device, vdd, kelvin))
}

// the weighted sum of squares of every group, each with its own K in closed form; None where a residual is not finite
pub fn weighted_cost(groups: &[Group], shape: impl Fn(f64, f64) -> f64) -> Option<f64> {
    let mut total = 0.0;
    for group in groups {
        let k = closed_form(group, &shape);
        for observation in group {
            let r = (k * shape(observation.vdd, observation.kelvin) - observation.value) * weight(observation.value);
            if !r.is_finite() {
                return None;
            }
            total += r * r;
        }
    }
    Some(total)
}

fn residuals(device: &Device, groups: &[Group]) -> Option<Vec<f64>> {
    let mut found = Vec::new();
    for group in groups {
        let k = scale(device, group);
        for observation in group {
            let r = (k * shape(device, observation.vdd, observation.kelvin) - observation.value) * weight(observation.value);
            if !r.is_finite() {
                return None;
            }
            found.push(r);
        }
    }
    Some(found)
}

fn cost(device: &Device, groups: &[Group]) -> Option<f64> {
    residuals(device, groups).map(|found| found.iter().map(|r| r * r).sum())
}

fn device(values: &Vector4<f64>) -> Device {
    Device { alpha: values[0], k: values[1], m: values[2], vt0: values[3] }
}

// a parameter set the fit may take: Vdd - Vt(T) above the least excess at every point it must serve
fn allowed(device: &Device, points: &[(f64, f64)]) -> bool {
    device.alpha > 0.5
        && device.alpha < 4.0
        && device.m.abs() < 6.0
        && points.iter().all(|(vdd, kelvin)| vdd - (device.vt0 - device.k * (kelvin - REFERENCE_KELVIN)) > LEAST_EXCESS)
}

// starting points, fixed so a rerun gives the same fit
const STARTS: [[f64; 4]; 8] = [
    [1.3, 1.0e-3, 1.5, 0.4],
    [1.3, -1.0e-3, 1.5, 0.4],
    [1.3, 1.0e-3, 0.5, 0.6],
    [1.6, 0.5e-3, 1.0, 0.3],
    [1.1, 0.0, 1.2, 0.5],
    [2.0, 1.5e-3, 2.0, 0.2],
    [1.3, 2.0e-3, -0.5, 0.5],
    [1.0, -0.5e-3, 2.5, 0.3],
];

// Fit alpha, k, m and Vt0 of one cell over every group of its base index. `serve` holds every supply and
// temperature (kelvin) at which the parameters will be used, fitted and requested alike.
pub fn fit(groups: &[Group], serve: &[(f64, f64)]) -> Result<(Device, f64)> {
    if groups.iter().all(|group| group.is_empty()) {
        bail!("no observation to fit");
    }
    let mut best: Option<(Device, f64)> = None;
    for start in STARTS {
        let first = Vector4::from(start);
        if !allowed(&device(&first), serve) {
            continue;
        }
        if let Some((found, value)) = descend(groups, serve, first)
            && best.is_none_or(|(_, known)| value < known)
        {
            best = Some((found, value));
        }
    }
    best.ok_or_else(|| anyhow::anyhow!("no starting point gives a finite fit that keeps Vdd - Vt above {LEAST_EXCESS} V"))
}

// Levenberg-Marquardt from one start, with a forward-difference Jacobian
fn descend(groups: &[Group], serve: &[(f64, f64)], start: Vector4<f64>) -> Option<(Device, f64)> {
    let steps = Vector4::new(1e-6, 1e-9, 1e-6, 1e-7);
    let mut values = start;
    let mut r = residuals(&device(&values), groups)?;
    let mut current: f64 = r.iter().map(|x| x * x).sum();
    let mut damping = 1e-3;
    for _ in 0..MOST_ITERATIONS {
        // Jacobian columns
        let mut columns = Vec::with_capacity(4);
        for index in 0..4 {
            let mut moved = values;
            moved[index] += steps[index];
            let shifted = residuals(&device(&moved), groups)?;
            columns.push(shifted.iter().zip(&r).map(|(a, b)| (a - b) / steps[index]).collect::<Vec<f64>>());
        }
        let mut normal = Matrix4::zeros();
        let mut gradient = Vector4::zeros();
        for i in 0..4 {
            gradient[i] = columns[i].iter().zip(&r).map(|(a, b)| a * b).sum();
            for j in 0..4 {
                normal[(i, j)] = columns[i].iter().zip(&columns[j]).map(|(a, b)| a * b).sum();
            }
        }

        // damped steps until one lowers the cost
        let mut improved = false;
        while damping < 1e12 {
            let mut damped = normal;
            for i in 0..4 {
                damped[(i, i)] *= 1.0 + damping;
            }
            let Some(step) = damped.lu().solve(&(-gradient)) else {
                damping *= 10.0;
                continue;
            };
            let trial = values + step;
            let trial_device = device(&trial);
            match cost(&trial_device, groups).filter(|_| allowed(&trial_device, serve)) {
                Some(value) if value < current => {
                    let gain = (current - value) / current.max(f64::MIN_POSITIVE);
                    values = trial;
                    current = value;
                    r = residuals(&trial_device, groups)?;
                    damping = (damping / 10.0).max(1e-12);
                    improved = gain > 1e-12;
                    break;
                }
                _ => damping *= 10.0,
            }
        }
        if !improved {
            break;
        }
    }
    Some((device(&values), current))
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::methods::{Stored, ZERO_CELSIUS, predict};

    // sky130-like: alpha 1.3, Vt falling 0.8 mV a kelvin from 0.45 V, mobility exponent 1.5
    pub const TRUTH: Device = Device { alpha: 1.3, k: 0.8e-3, m: 1.5, vt0: 0.45 };

    // twelve table points of unequal K, at two supplies and three temperatures
    pub fn synthetic(supplies: &[f64], celsius: &[f64]) -> Vec<Group> {
        (0..12)
            .map(|index| {
                let k = 1e-11 * (1.0 + 0.7 * index as f64);
                let mut group = Vec::new();
                for vdd in supplies {
                    for t in celsius {
                        let kelvin = t + ZERO_CELSIUS;
                        group.push(Observation { vdd: *vdd, kelvin, value: k * shape(&TRUTH, *vdd, kelvin) });
                    }
                }
                group
            })
            .collect()
    }

    fn serve(supplies: &[f64], celsius: &[f64]) -> Vec<(f64, f64)> {
        supplies.iter().flat_map(|vdd| celsius.iter().map(move |t| (*vdd, t + ZERO_CELSIUS))).collect()
    }

    #[test]
    fn the_fit_recovers_alpha_k_and_m_from_synthetic_data() {
        let supplies = [1.8, 1.2];
        let groups = synthetic(&supplies, &[-40.0, 25.0, 125.0]);
        let (found, value) = fit(&groups, &serve(&supplies, &[-40.0, 25.0, 45.0, 125.0])).unwrap();
        println!("fitted {found:?}, cost {value:e}");
        assert!((found.alpha - TRUTH.alpha).abs() < 0.01, "{found:?}");
        assert!((found.k - TRUTH.k).abs() < 0.02e-3, "{found:?}");
        assert!((found.m - TRUTH.m).abs() < 0.02, "{found:?}");
        assert!((found.vt0 - TRUTH.vt0).abs() < 0.01, "{found:?}");
    }

    // the clean fit predicts the held-out points within 0.5%, through the prediction function
    #[test]
    fn the_synthetic_fit_predicts_the_held_out_points() {
        let supplies = [1.8, 1.2];
        let groups = synthetic(&supplies, &[-40.0, 25.0, 125.0]);
        let (found, _) = fit(&groups, &serve(&supplies, &[-40.0, 25.0, 45.0, 125.0])).unwrap();
        let held_out = synthetic(&supplies, &[45.0]);
        let mut worst: f64 = 0.0;
        for (fitted, truth) in groups.iter().zip(&held_out) {
            let k = scale(&found, fitted);
            for observation in truth {
                let predicted = predict(Stored::Alpha(&found, k), observation.kelvin - ZERO_CELSIUS, observation.vdd);
                worst = worst.max((predicted / observation.value - 1.0).abs());
            }
        }
        println!("worst held-out error {:.4}%", 100.0 * worst);
        assert!(worst < 0.005, "the synthetic fit misses the 0.5% bound at a held-out point: {:.3}%", 100.0 * worst);
    }

    #[test]
    fn k_in_closed_form_reproduces_an_exact_group() {
        let groups = synthetic(&[1.8, 1.2], &[-40.0, 25.0, 125.0]);
        assert!((scale(&TRUTH, &groups[3]) / (1e-11 * 3.1) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn a_start_that_leaves_no_overdrive_is_refused() {
        let low = Device { vt0: 1.25, ..TRUTH };
        assert!(!allowed(&low, &[(1.2, 298.15)]));
        assert!(allowed(&TRUTH, &[(1.2, 233.15), (1.8, 398.15)]));
        assert!(fit(&[], &[]).is_err());
        assert!(fit(&synthetic(&[1.8], &[25.0]), &[(0.2, 233.15)]).unwrap_err().to_string().contains("Vdd - Vt"));
    }
}
