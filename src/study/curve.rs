// Sign, class and worst temperature of one curve

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

// a change below the larger of 0.1% and 0.05 ps counts as none
pub const DEAD_SHARE: f64 = 0.001;
pub const DEAD_FLOOR: f64 = 0.05e-12;

pub fn dead_band(reference: f64) -> f64 {
    (DEAD_SHARE * reference.abs()).max(DEAD_FLOOR)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sign {
    Rising,
    Falling,
    Flat,
}

impl Sign {
    pub fn symbol(self) -> char {
        match self {
            Sign::Rising => '+',
            Sign::Falling => '-',
            Sign::Flat => '0',
        }
    }
}

// the sign of dD/dT on each interval, against the band of the interval's first value
pub fn signs(values: &[f64]) -> Vec<Sign> {
    values
        .windows(2)
        .map(|pair| {
            let change = pair[1] - pair[0];
            if change.abs() < dead_band(pair[0]) {
                Sign::Flat
            } else if change > 0.0 {
                Sign::Rising
            } else {
                Sign::Falling
            }
        })
        .collect()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Class {
    Normal,
    Inverted,
    NonMonotonic,
    // the whole curve stays within the dead band
    Flat,
}

impl Class {
    pub const ALL: [Class; 4] = [Class::Normal, Class::Inverted, Class::NonMonotonic, Class::Flat];

    pub fn name(self) -> &'static str {
        match self {
            Class::Normal => "normal",
            Class::Inverted => "inverted",
            Class::NonMonotonic => "non-monotonic",
            Class::Flat => "flat",
        }
    }
}

// the class and the places of the interior extremes that turned it
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub class: Class,
    pub turns: Vec<usize>,
}

// The band applies to the whole change since the last extreme, so a slow rise in steps that each stay inside the
// band still counts, and the class does not depend on the sweep step.
pub fn shape(values: &[f64]) -> Shape {
    let mut turns = Vec::new();
    let Some(first) = values.first() else { return Shape { class: Class::Flat, turns } };
    let mut rising: Option<bool> = None;
    let (mut high, mut low) = (*first, *first);
    let (mut extreme, mut at) = (*first, 0);
    for (index, value) in values.iter().copied().enumerate().skip(1) {
        match rising {
            None => {
                high = high.max(value);
                low = low.min(value);
                if value - low > dead_band(low) {
                    rising = Some(true);
                } else if high - value > dead_band(high) {
                    rising = Some(false);
                } else {
                    continue;
                }
                (extreme, at) = (value, index);
            }
            Some(up) => {
                let further = if up { value > extreme } else { value < extreme };
                if further {
                    (extreme, at) = (value, index);
                } else if (value - extreme).abs() > dead_band(extreme) {
                    turns.push(at);
                    rising = Some(!up);
                    (extreme, at) = (value, index);
                }
            }
        }
    }
    let class = match (rising, turns.is_empty()) {
        (None, _) => Class::Flat,
        (Some(_), false) => Class::NonMonotonic,
        (Some(true), true) => Class::Normal,
        (Some(false), true) => Class::Inverted,
    };
    Shape { class, turns }
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub temperature: f64,
    pub value: f64,
    // false where the largest value is the first or last of the sweep
    pub interior: bool,
}

// The largest value of a sweep. Inside the sweep a parabola through it and its two neighbours places the peak.
pub fn worst(temperatures: &[f64], values: &[f64]) -> Result<Worst> {
    if temperatures.len() != values.len() || values.is_empty() {
        bail!("a sweep of {} temperatures holds {} values", temperatures.len(), values.len());
    }
    if temperatures.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the temperatures of a sweep do not rise strictly: {temperatures:?}");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a sweep holds a value that is not finite: {values:?}");
    }
    let mut at = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[at] {
            at = index;
        }
    }
    if at == 0 || at == values.len() - 1 {
        return Ok(Worst { temperature: temperatures[at], value: values[at], interior: false });
    }
    let (t0, t1, t2) = (temperatures[at - 1], temperatures[at], temperatures[at + 1]);
    let (v0, v1, v2) = (values[at - 1], values[at], values[at + 1]);

    // parabola a (t - t1)^2 + b (t - t1) + v1 through the three points
    let (h0, h2) = (t0 - t1, t2 - t1);
    let (d0, d2) = (v0 - v1, v2 - v1);
    let a = (d2 / h2 - d0 / h0) / (h2 - h0);
    let b = d0 / h0 - a * h0;
    if !(a < 0.0) {
        return Ok(Worst { temperature: t1, value: v1, interior: true });
    }
    let shift = -b / (2.0 * a);
    Ok(Worst { temperature: t1 + shift, value: v1 + b * shift + a * shift * shift, interior: true })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn temperatures(count: usize) -> Vec<f64> {
        (0..count).map(|index| -40.0 + 15.0 * index as f64).collect()
    }

    #[test]
    fn an_interval_just_past_the_band_has_a_sign() {
        let base = 100.0 * PS;
        let band = dead_band(base);
        assert_eq!(band, 0.1 * PS);
        assert_eq!(signs(&[base, base + 1.01 * band]), [Sign::Rising]);
        assert_eq!(signs(&[base, base - 1.01 * band]), [Sign::Falling]);
        assert_eq!(signs(&[base, base + 0.99 * band]), [Sign::Flat]);
        assert_eq!(signs(&[base, base - 0.99 * band]), [Sign::Flat]);
    }

    #[test]
    fn below_fifty_picoseconds_the_floor_holds() {
        let base = 20.0 * PS;
        assert_eq!(dead_band(base), DEAD_FLOOR);
        assert_eq!(signs(&[base, base + 0.051 * PS]), [Sign::Rising]);
        assert_eq!(signs(&[base, base + 0.049 * PS]), [Sign::Flat]);
        assert_eq!(signs(&[-base, -base - 0.051 * PS]), [Sign::Falling]);
    }

    #[test]
    fn a_rising_and_a_falling_curve_class_apart() {
        let rising: Vec<f64> = (0..12).map(|index| (100.0 + 2.0 * index as f64) * PS).collect();
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        assert_eq!(shape(&rising).class, Class::Normal);
        assert_eq!(shape(&falling).class, Class::Inverted);
    }

    #[test]
    fn a_flat_curve_is_neither_normal_nor_inverted() {
        let band = dead_band(100.0 * PS);
        let wobble: Vec<f64> = (0..12).map(|index| 100.0 * PS + if index % 2 == 0 { 0.0 } else { 0.9 * band }).collect();
        assert_eq!(shape(&wobble), Shape { class: Class::Flat, turns: vec![] });
        assert_eq!(shape(&[100.0 * PS; 5]).class, Class::Flat);
        assert_eq!(shape(&[]).class, Class::Flat);
    }

    #[test]
    fn a_single_spike_past_the_band_is_non_monotonic() {
        let band = dead_band(100.0 * PS);
        for spike in [1.5 * band, -1.5 * band] {
            let mut values = vec![100.0 * PS; 9];
            values[4] += spike;
            assert_eq!(shape(&values), Shape { class: Class::NonMonotonic, turns: vec![4] }, "spike {spike:e}");
        }
        let mut inside = vec![100.0 * PS; 9];
        inside[4] += 0.9 * band;
        assert_eq!(shape(&inside).class, Class::Flat);
    }

    #[test]
    fn a_slow_rise_in_small_steps_is_normal() {
        // each step is a third of the band, so every interval is flat and only the total change counts
        let step = dead_band(100.0 * PS) / 3.0;
        let values: Vec<f64> = (0..12).map(|index| 100.0 * PS + step * index as f64).collect();
        assert!(signs(&values).iter().all(|sign| *sign == Sign::Flat));
        assert_eq!(shape(&values).class, Class::Normal);
        let coarse: Vec<f64> = values.iter().step_by(3).copied().collect();
        assert_eq!(shape(&coarse).class, Class::Normal);
    }

    #[test]
    fn a_valley_and_a_peak_are_non_monotonic_at_their_extreme() {
        let valley: Vec<f64> = temperatures(12).iter().map(|t| (100.0 + 1e-3 * (t - 20.0).powi(2)) * PS).collect();
        let peak: Vec<f64> = valley.iter().map(|value| 300.0 * PS - value).collect();
        assert_eq!(shape(&valley), Shape { class: Class::NonMonotonic, turns: vec![4] });
        assert_eq!(shape(&peak), Shape { class: Class::NonMonotonic, turns: vec![4] });
    }

    #[test]
    fn a_dip_inside_the_band_before_a_rise_stays_normal() {
        let band = dead_band(100.0 * PS);
        let values = [100.0 * PS, 100.0 * PS - 0.5 * band, 100.0 * PS + 2.0 * band, 100.0 * PS + 4.0 * band];
        assert_eq!(shape(&values).class, Class::Normal);
        let reversed: Vec<f64> = values.iter().rev().copied().collect();
        assert_eq!(shape(&reversed).class, Class::Inverted);
    }

    #[test]
    fn the_worst_of_a_rising_curve_is_its_hot_end() {
        let t = temperatures(12);
        let rising: Vec<f64> = t.iter().map(|t| (100.0 + 0.2 * t) * PS).collect();
        assert_eq!(worst(&t, &rising).unwrap(), Worst { temperature: t[11], value: rising[11], interior: false });
    }

    #[test]
    fn the_worst_of_a_falling_curve_is_its_cold_end() {
        let t = temperatures(12);
        let falling: Vec<f64> = t.iter().map(|t| (100.0 - 0.2 * t) * PS).collect();
        assert_eq!(worst(&t, &falling).unwrap(), Worst { temperature: t[0], value: falling[0], interior: false });
    }

    #[test]
    fn an_interior_peak_is_placed_by_the_parabola() {
        // peak at 31 C between the sweep's 20 and 35 C; a parabola is exact on it
        let t = temperatures(12);
        let peak: Vec<f64> = t.iter().map(|t| (200.0 - 0.01 * (t - 31.0).powi(2)) * PS).collect();
        let found = worst(&t, &peak).unwrap();
        assert!(found.interior);
        assert!((found.temperature - 31.0).abs() < 1e-9, "{found:?}");
        assert!((found.value - 200.0 * PS).abs() < 1e-24, "{found:?}");

        // a valley has its worst at an end, the hotter one here
        let valley: Vec<f64> = t.iter().map(|t| (100.0 + 0.01 * (t - 31.0).powi(2)) * PS).collect();
        assert_eq!(worst(&t, &valley).unwrap().temperature, 125.0);
    }

    #[test]
    fn an_interior_peak_on_unequal_steps_is_placed_by_the_parabola() {
        let t: [f64; 10] = [-40.0, -35.0, -20.0, -5.0, 10.0, 25.0, 40.0, 45.0, 55.0, 125.0];
        let peak: Vec<f64> = t.iter().map(|t| (150.0 - 0.002 * (t - 43.0).powi(2)) * PS).collect();
        let found = worst(&t, &peak).unwrap();
        assert!((found.temperature - 43.0).abs() < 1e-9, "{found:?}");
    }

    #[test]
    fn a_broken_sweep_fails() {
        assert!(worst(&[0.0, 1.0], &[1.0]).is_err());
        assert!(worst(&[], &[]).is_err());
        assert!(worst(&[1.0, 0.0], &[1.0, 2.0]).is_err());
        assert!(worst(&[0.0, 1.0], &[1.0, f64::NAN]).is_err());
    }
}
