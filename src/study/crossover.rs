// Temperature coefficient and the supply where it crosses zero

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

pub const MOST_STEPS: usize = 6;
pub const REFERENCE_TEMPERATURE: f64 = 25.0;

// (dD/dT) / D at 25 C, per kelvin, from the delays a step below, at and a step above 25 C
pub fn coefficient(below: f64, at: f64, above: f64, step: f64) -> Result<f64> {
    if !(step > 0.0) || ![below, at, above].iter().all(|value| value.is_finite()) {
        bail!("cannot take a coefficient from {below:e}, {at:e} and {above:e} over {step} C");
    }
    if !(at > 0.0) {
        bail!("the delay at 25 C is {:.3} ps, so its temperature coefficient has no sign of its own", at * 1e12);
    }
    Ok((above - below) / (2.0 * step) / at)
}

// two supplies whose coefficients have opposite signs, lower supply first
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Bracket {
    pub low: f64,
    pub high: f64,
    pub at_low: f64,
    pub at_high: f64,
}

impl Bracket {
    pub fn middle(&self) -> f64 {
        (self.low + self.high) / 2.0
    }

    // where the line between the two ends crosses zero
    pub fn estimate(&self) -> f64 {
        if self.at_low == self.at_high {
            return self.middle();
        }
        self.low + self.at_low / (self.at_low - self.at_high) * (self.high - self.low)
    }
}

pub fn two_supplies(profile: &str, supplies: &[f64]) -> Result<()> {
    if supplies.len() < 2 {
        bail!(
            "profile {profile}: the crossover supply needs at least two supplies, and the profile gives {}",
            supplies.iter().map(|vdd| format!("{vdd:.2} V")).collect::<Vec<_>>().join(", ")
        );
    }
    Ok(())
}

// Every sign change of the coefficient between neighbouring supplies, in any order of supplies. A coefficient of
// exactly zero is a crossing at that supply.
pub fn brackets(profile: &str, supplies: &[f64], coefficients: &[f64]) -> Result<Vec<Bracket>> {
    if supplies.len() != coefficients.len() {
        bail!("{} supplies against {} coefficients", supplies.len(), coefficients.len());
    }
    two_supplies(profile, supplies)?;
    if coefficients.iter().any(|value| !value.is_finite()) {
        bail!("a coefficient is not finite: {coefficients:?}");
    }
    let mut pairs: Vec<(f64, f64)> = supplies.iter().copied().zip(coefficients.iter().copied()).collect();
    pairs.sort_by(|a, b| a.0.total_cmp(&b.0));
    if pairs.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("the supplies are not distinct: {supplies:?}");
    }
    let mut found = Vec::new();
    for (index, (vdd, at)) in pairs.iter().enumerate() {
        if *at == 0.0 {
            found.push(Bracket { low: *vdd, high: *vdd, at_low: 0.0, at_high: 0.0 });
        } else if let Some((next, at_next)) = pairs.get(index + 1)
            && *at_next != 0.0
            && (*at > 0.0) != (*at_next > 0.0)
        {
            found.push(Bracket { low: *vdd, high: *next, at_low: *at, at_high: *at_next });
        }
    }
    Ok(found)
}

// A coefficient under the project's settings and under the tightened ones, at one supply. Both must be finite,
// so that a failed tight run can never pass for a move of zero.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pair {
    pub normal: f64,
    pub tight: f64,
}

impl Pair {
    pub fn new(normal: f64, tight: f64) -> Result<Pair> {
        if !normal.is_finite() || !tight.is_finite() {
            bail!("the coefficient is {normal:e} under the project's settings and {tight:e} under the tight ones");
        }
        Ok(Pair { normal, tight })
    }
}

// a bracket with the tight coefficient at each end beside the normal one
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Checked {
    pub bracket: Bracket,
    pub tight_low: f64,
    pub tight_high: f64,
}

impl Checked {
    pub fn new(bracket: Bracket, tight_low: f64, tight_high: f64) -> Result<Checked> {
        Pair::new(bracket.at_low, tight_low).with_context(|| format!("at {:.4} V", bracket.low))?;
        Pair::new(bracket.at_high, tight_high).with_context(|| format!("at {:.4} V", bracket.high))?;
        Ok(Checked { bracket, tight_low, tight_high })
    }

    // the coefficient's move, tight minus normal, at the low and the high end
    pub fn moves(&self) -> [f64; 2] {
        [self.tight_low - self.bracket.at_low, self.tight_high - self.bracket.at_high]
    }

    // The tight coefficient's slope against supply across the bracket, per volt. Only the grid supplies around a
    // crossing give the band its slope: across a bisection bracket a few millivolts wide the coefficient's own
    // settings error outweighs its change, so a slope taken there grows as the bracket shrinks (2,430 ppm/K a volt
    // across clkinv_8's last 18.75 mV, against 561 from the tight coefficients there and 874 between 1.20 and 1.80 V).
    pub fn slope(&self) -> Result<f64> {
        let bracket = &self.bracket;
        let width = bracket.high - bracket.low;
        if !(width > 0.0) {
            bail!("the bracket {:.4} to {:.4} V has no width, so the coefficient has no slope across it to turn its move into a band", bracket.low, bracket.high);
        }
        let slope = (self.tight_high - self.tight_low).abs() / width;
        if !(slope > 0.0 && slope.is_finite()) {
            bail!("the tight coefficient's slope across {:.4} to {:.4} V is {slope:e} a volt, so its move cannot become a band", bracket.low, bracket.high);
        }
        Ok(slope)
    }

    // the larger move at the two ends over the given slope of the coefficient against supply, in volts
    pub fn half_width(&self, slope: f64) -> Result<f64> {
        let largest = self.moves().iter().fold(0.0, |largest: f64, moved| largest.max(moved.abs()));
        if !(slope > 0.0 && slope.is_finite() && largest.is_finite()) {
            bail!("cannot take a band from a slope of {slope:e} a volt and a move of {largest:e}");
        }
        Ok(largest / slope)
    }

    // where the line through the tight coefficients at the two ends crosses zero, inside the bracket or not
    pub fn tight_estimate(&self) -> Option<f64> {
        let bracket = &self.bracket;
        (self.tight_low != self.tight_high).then(|| bracket.low + self.tight_low / (self.tight_low - self.tight_high) * (bracket.high - bracket.low))
    }

    // whether the bracket lies inside the estimate's band
    pub fn settled(&self, slope: f64) -> Result<bool> {
        let half = self.half_width(slope)?;
        let estimate = self.bracket.estimate();
        Ok(self.bracket.low >= estimate - half && self.bracket.high <= estimate + half)
    }

    // Keep the half whose ends still differ in sign. A middle of exactly zero becomes the high end, so that the
    // bracket keeps a width and a slope.
    pub fn narrow(&mut self, vdd: f64, at: Pair) {
        if at.normal != 0.0 && (at.normal > 0.0) == (self.bracket.at_low > 0.0) {
            (self.bracket.low, self.bracket.at_low, self.tight_low) = (vdd, at.normal, at.tight);
        } else {
            (self.bracket.high, self.bracket.at_high, self.tight_high) = (vdd, at.normal, at.tight);
        }
    }
}

// a crossing as found on the grid and after bisection, with its band
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Crossing {
    pub interpolated: f64,
    pub refined: f64,
    // the grid supplies around the crossing and the last bracket, each with both coefficients at its ends
    pub first: Checked,
    pub last: Checked,
    pub steps: usize,
    // the tight coefficient's slope between the grid supplies, per volt
    pub slope: f64,
    pub half_width: f64,
    pub band: [f64; 2],
    // false where the steps ran out with the bracket still wider than the band
    pub settled: bool,
}

impl Crossing {
    fn of(first: Checked, last: Checked, steps: usize) -> Result<Crossing> {
        let slope = first.slope()?;
        let half_width = last.half_width(slope)?;
        let settled = last.settled(slope)?;
        let refined = last.bracket.estimate();

        // where the steps ran out, the zero under the project's settings lies anywhere in the bracket and the
        // tight settings may move it by the half-width from there
        let band = if settled { [refined - half_width, refined + half_width] } else { [last.bracket.low - half_width, last.bracket.high + half_width] };
        Ok(Crossing { interpolated: first.bracket.estimate(), refined, first, last, steps, slope, half_width, band, settled })
    }
}

// Bisect every bracket at once, at most the steps allowed, asking for both coefficients at all middle supplies of a
// step together. A bracket stops once it lies inside its band. A bracket whose coefficients cannot be taken ends
// with that error, and the others go on.
pub fn bisect(starts: Vec<Result<Checked>>, mut coefficients_at: impl FnMut(&[(usize, f64)]) -> Result<Vec<Result<Pair>>>) -> Result<Vec<Result<Crossing>>> {
    let firsts: Vec<Option<Checked>> = starts.iter().map(|start| start.as_ref().ok().copied()).collect();
    let mut states: Vec<Result<(Checked, usize)>> = starts.into_iter().map(|start| start.map(|checked| (checked, 0))).collect();
    for _ in 0..MOST_STEPS {
        // every bracket not yet inside its band
        let mut open = Vec::new();
        for (index, state) in states.iter_mut().enumerate() {
            let Ok((checked, _)) = state else { continue };
            let Some(first) = firsts[index] else { continue };
            match first.slope().and_then(|slope| checked.settled(slope)) {
                Ok(true) => {}
                Ok(false) => open.push((index, checked.bracket.middle())),
                Err(error) => *state = Err(error),
            }
        }
        if open.is_empty() {
            break;
        }

        let found = coefficients_at(&open)?;
        if found.len() != open.len() {
            bail!("{} coefficient pairs for {} middle supplies", found.len(), open.len());
        }
        for ((index, middle), pair) in open.into_iter().zip(found) {
            let state = std::mem::replace(&mut states[index], Err(anyhow!("bisection lost its bracket")));
            states[index] = match (state, pair.and_then(|pair| Pair::new(pair.normal, pair.tight))) {
                (Ok((mut checked, steps)), Ok(pair)) => {
                    checked.narrow(middle, pair);
                    Ok((checked, steps + 1))
                }
                (Ok(_), Err(error)) => Err(error.context(format!("at {middle:.4} V"))),
                (Err(error), _) => Err(error),
            };
        }
    }
    Ok(states
        .into_iter()
        .zip(firsts)
        .map(|(state, first)| {
            let (last, steps) = state?;
            Crossing::of(first.context("a bracket without a start")?, last, steps)
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_coefficient_matches_a_hand_calculation() {
        // 100 ps at 10 C, 104 ps at 25 C and 109 ps at 40 C: 9 ps over 30 K, over 104 ps
        let found = coefficient(100e-12, 104e-12, 109e-12, 15.0).unwrap();
        assert!((found - 9.0 / 30.0 / 104.0).abs() < 1e-12, "{found}");
        assert!(coefficient(109e-12, 104e-12, 100e-12, 15.0).unwrap() < 0.0);
        assert!(coefficient(1e-12, -1e-12, 2e-12, 15.0).is_err());
        assert!(coefficient(1e-12, f64::NAN, 2e-12, 15.0).is_err());
    }

    #[test]
    fn one_supply_fails_clearly() {
        let error = brackets("one", &[1.8], &[0.001]).unwrap_err().to_string();
        assert!(error.contains("profile one") && error.contains("at least two supplies") && error.contains("1.80 V"), "{error}");
    }

    #[test]
    fn no_sign_change_is_none_in_range() {
        assert!(brackets("p", &[1.2, 1.8], &[0.001, 0.002]).unwrap().is_empty());
        assert!(brackets("p", &[1.2, 1.8], &[-0.001, -0.002]).unwrap().is_empty());
    }

    #[test]
    fn an_upward_and_a_downward_crossing_in_either_order_of_supplies() {
        // coefficient -1e-3 at 1.2 V and +2e-3 at 1.8 V: zero at 1.4 V on the line
        for (supplies, coefficients) in [([1.2, 1.8], [-1e-3, 2e-3]), ([1.8, 1.2], [2e-3, -1e-3])] {
            let found = brackets("p", &supplies, &coefficients).unwrap();
            assert_eq!(found.len(), 1);
            assert_eq!((found[0].low, found[0].high), (1.2, 1.8));
            assert!((found[0].estimate() - 1.4).abs() < 1e-12, "{found:?}");
        }
        for (supplies, coefficients) in [([1.2, 1.8], [1e-3, -2e-3]), ([1.8, 1.2], [-2e-3, 1e-3])] {
            let found = brackets("p", &supplies, &coefficients).unwrap();
            assert!((found[0].estimate() - 1.4).abs() < 1e-12, "{found:?}");
        }
    }

    #[test]
    fn every_crossing_is_listed() {
        let found = brackets("p", &[1.0, 1.2, 1.4, 1.6], &[1e-3, -1e-3, -2e-3, 1e-3]).unwrap();
        let ranges: Vec<(f64, f64)> = found.iter().map(|bracket| (bracket.low, bracket.high)).collect();
        assert_eq!(ranges, [(1.0, 1.2), (1.4, 1.6)]);
        let zero = brackets("p", &[1.0, 1.2, 1.4], &[1e-3, 0.0, -1e-3]).unwrap();
        assert_eq!(zero, [Bracket { low: 1.2, high: 1.2, at_low: 0.0, at_high: 0.0 }]);
    }

    // a bracket with its tight coefficients
    fn checked(low: f64, high: f64, at: [f64; 2], tight: [f64; 2]) -> Checked {
        Checked::new(Bracket { low, high, at_low: at[0], at_high: at[1] }, tight[0], tight[1]).unwrap()
    }

    #[test]
    fn the_band_is_the_larger_move_over_the_grid_slope_in_either_order() {
        // -290 and +310 ppm/K tight between 1.20 and 1.80 V is a slope of 1000 ppm/K a volt; the larger move in the
        // last bracket, 4 ppm/K, gives 4 mV either side of the line's zero at 1.5125 V
        let grid = checked(1.2, 1.8, [-300e-6, 300e-6], [-290e-6, 310e-6]);
        assert!((grid.slope().unwrap() - 1e-3).abs() < 1e-15);
        for tight in [[-104e-6, 63e-6], [-103e-6, 64e-6]] {
            let found = checked(1.50, 1.52, [-100e-6, 60e-6], tight);
            assert!((found.half_width(grid.slope().unwrap()).unwrap() - 4e-3).abs() < 1e-12, "{found:?}");
            assert!((found.bracket.estimate() - 1.5125).abs() < 1e-12);
        }
        let moves = checked(1.50, 1.52, [-100e-6, 60e-6], [-104e-6, 63e-6]).moves();
        let tight_line = checked(1.50, 1.52, [-100e-6, 60e-6], [10e-6, 30e-6]).tight_estimate().unwrap();
        assert!((tight_line - 1.49).abs() < 1e-12, "{tight_line}");
        assert_eq!(checked(1.50, 1.52, [-100e-6, 60e-6], [5e-6, 5e-6]).tight_estimate(), None);
        assert!((moves[0] + 4e-6).abs() < 1e-15 && (moves[1] - 3e-6).abs() < 1e-15, "{moves:?}");

        // a falling coefficient gives the same band
        let falling = checked(1.2, 1.8, [300e-6, -300e-6], [310e-6, -290e-6]);
        assert!((checked(1.50, 1.52, [100e-6, -60e-6], [104e-6, -63e-6]).half_width(falling.slope().unwrap()).unwrap() - 4e-3).abs() < 1e-12);

        // a flat tight coefficient or one that is not finite gives no slope
        assert!(checked(1.2, 1.8, [-3e-4, 3e-4], [1e-4, 1e-4]).slope().is_err());
        assert!(checked(1.50, 1.52, [-1e-4, 6e-5], [-1e-4, 6e-5]).half_width(f64::NAN).is_err());
    }

    #[test]
    fn noise_across_a_narrow_bracket_does_not_narrow_the_band() {
        // the same tight moves with the normal ends 10 times farther apart give the same half-width
        let grid = checked(1.2, 1.8, [-300e-6, 300e-6], [-290e-6, 310e-6]);
        let quiet = checked(1.500, 1.502, [-2e-6, 2e-6], [-6e-6, 5e-6]);
        let noisy = checked(1.500, 1.502, [-20e-6, 20e-6], [-24e-6, 23e-6]);
        let slope = grid.slope().unwrap();
        assert!((quiet.half_width(slope).unwrap() - noisy.half_width(slope).unwrap()).abs() < 1e-12);
        assert!((quiet.half_width(slope).unwrap() - 4e-3).abs() < 1e-12);
    }

    #[test]
    fn the_bisection_stops_just_inside_the_band_and_not_just_outside() {
        // -1e-4 and +1e-4 across 1.500 to 1.510 V: the estimate is 1.505 V, and with a slope of 0.02 a volt a move
        // of 1e-4 makes a band exactly as wide as the bracket
        for (larger, inside) in [(1.0001e-4, true), (0.9999e-4, false)] {
            for tight in [[-1e-4 - larger, 1e-4 + 0.5e-4], [-1e-4 + 0.5e-4, 1e-4 + larger]] {
                let found = checked(1.500, 1.510, [-1e-4, 1e-4], tight);
                assert_eq!(found.settled(0.02).unwrap(), inside, "{found:?}: {}", found.half_width(0.02).unwrap());
            }
        }
    }

    // a bent coefficient and a tight one shifted by a constant, rising or falling with supply
    fn curve(sense: f64, shift: f64, vdd: f64) -> f64 {
        let truth = 1.37;
        sense * ((vdd - truth) + 2.0 * (vdd - truth).powi(2)) + shift
    }

    fn starts(shift: f64) -> Vec<Result<Checked>> {
        let mut found = Vec::new();
        for sense in [1.0, -1.0] {
            for bracket in brackets("p", &[1.2, 1.8], &[curve(sense, 0.0, 1.2), curve(sense, 0.0, 1.8)]).unwrap() {
                found.push(Checked::new(bracket, curve(sense, shift, 1.2), curve(sense, shift, 1.8)));
            }
        }
        found
    }

    #[test]
    fn bisection_closes_on_a_rising_and_a_falling_coefficient() {
        // a move of 1e-3 over the tight slope between 1.20 and 1.80 V, (0.7998 + 0.1122) / 0.6 = 1.52 a volt, is a
        // band of 0.66 mV either side, which six steps of 0.6 V do not reach, so the band is the last bracket widened
        // by the half-width either side
        let mut calls = 0;
        let crossings = bisect(starts(1e-3), |middles| {
            calls += 1;
            assert_eq!(middles.len(), 2);
            Ok(middles.iter().map(|(index, vdd)| Pair::new(curve([1.0, -1.0][*index], 0.0, *vdd), curve([1.0, -1.0][*index], 1e-3, *vdd))).collect())
        })
        .unwrap();
        assert_eq!(calls, MOST_STEPS);
        for crossing in crossings {
            let crossing = crossing.unwrap();
            let bracket = crossing.last.bracket;
            assert_eq!(crossing.steps, MOST_STEPS);
            assert!(!crossing.settled);
            assert!(bracket.low <= 1.37 && 1.37 <= bracket.high, "{crossing:?}");
            assert!((bracket.high - bracket.low - 0.6 / 64.0).abs() < 1e-12);
            assert!((crossing.refined - 1.37).abs() < 1e-3, "{crossing:?}");
            assert!((crossing.interpolated - 1.37).abs() > 0.01, "the line alone should miss: {crossing:?}");
            assert_eq!(crossing.band, [bracket.low - crossing.half_width, bracket.high + crossing.half_width]);
            assert!((crossing.slope - 1.52).abs() < 1e-9 && (crossing.half_width - 1e-3 / 1.52).abs() < 1e-9, "{crossing:?}");
        }
    }

    #[test]
    fn a_large_move_stops_the_bisection_inside_its_band() {
        // a move of 0.04 over the grid slope of 1.52 a volt is a band of 26 mV either side, which the bracket reaches
        // before the last step
        let crossings = bisect(starts(0.04), |middles| {
            Ok(middles.iter().map(|(index, vdd)| Pair::new(curve([1.0, -1.0][*index], 0.0, *vdd), curve([1.0, -1.0][*index], 0.04, *vdd))).collect())
        })
        .unwrap();
        for crossing in crossings {
            let crossing = crossing.unwrap();
            let bracket = crossing.last.bracket;
            assert!(crossing.settled && crossing.steps > 0 && crossing.steps < MOST_STEPS, "{crossing:?}");
            assert!(crossing.band[0] <= bracket.low && bracket.high <= crossing.band[1], "{crossing:?}");
            assert_eq!(crossing.band, [crossing.refined - crossing.half_width, crossing.refined + crossing.half_width]);
        }
    }

    #[test]
    fn a_move_of_zero_leaves_the_band_to_the_bracket_alone() {
        let crossings = bisect(starts(0.0), |middles| {
            Ok(middles.iter().map(|(index, vdd)| Pair::new(curve([1.0, -1.0][*index], 0.0, *vdd), curve([1.0, -1.0][*index], 0.0, *vdd))).collect())
        })
        .unwrap();
        for crossing in crossings {
            let crossing = crossing.unwrap();
            assert_eq!((crossing.steps, crossing.settled, crossing.half_width), (MOST_STEPS, false, 0.0));
            assert_eq!(crossing.band, [crossing.last.bracket.low, crossing.last.bracket.high]);
        }
    }

    #[test]
    fn a_missing_or_non_finite_tight_coefficient_fails_its_crossing() {
        let bracket = Bracket { low: 1.2, high: 1.8, at_low: -1e-3, at_high: 1e-3 };
        for bad in [f64::NAN, f64::INFINITY] {
            assert!(Checked::new(bracket, bad, 1e-3).is_err());
            assert!(Checked::new(bracket, -1e-3, bad).is_err());
            assert!(Pair::new(bad, 0.0).is_err() && Pair::new(0.0, bad).is_err());
        }

        // a grid end without its tight coefficient never enters the bisection, and the others go on
        let good = Checked::new(bracket, -1.1e-3, 1.1e-3).unwrap();
        let mut asked = Vec::new();
        let crossings = bisect(vec![Err(anyhow!("no tight sweep at 1.80 V")), Ok(good), Ok(good), Ok(good)], |middles| {
            asked.push(middles.len());
            Ok(middles
                .iter()
                .map(|(index, vdd)| match index {
                    1 => Err(anyhow!("a tight delay a step around 25 C failed")),
                    2 => Ok(Pair { normal: 1.45 - vdd, tight: f64::NAN }),
                    _ => Pair::new(vdd - 1.45, vdd - 1.45),
                })
                .collect())
        })
        .unwrap();
        assert_eq!(asked[0], 3);
        assert!(format!("{:#}", crossings[0].as_ref().unwrap_err()).contains("no tight sweep"));
        assert!(format!("{:#}", crossings[1].as_ref().unwrap_err()).contains("1.5000 V"));
        assert!(format!("{:#}", crossings[2].as_ref().unwrap_err()).contains("NaN"), "{:?}", crossings[2]);
        let crossing = crossings[3].as_ref().unwrap();
        assert!((crossing.refined - 1.45).abs() < 1e-9 && crossing.steps == MOST_STEPS, "{crossing:?}");
        assert!(bisect(vec![Ok(good)], |_| bail!("no session")).is_err());
    }

    #[test]
    fn a_zero_at_a_grid_supply_has_no_slope_and_fails() {
        let zero = brackets("p", &[1.0, 1.2, 1.4], &[1e-3, 0.0, -1e-3]).unwrap()[0];
        let crossings = bisect(vec![Checked::new(zero, 1e-5, 1e-5)], |_| panic!("a bracket without width was bisected")).unwrap();
        assert!(format!("{:#}", crossings[0].as_ref().unwrap_err()).contains("no width"), "{:?}", crossings[0]);
    }

    #[test]
    fn a_middle_of_exactly_zero_keeps_a_bracket_with_a_slope() {
        let mut found = checked(1.2, 1.8, [-1e-3, 1e-3], [-1e-3, 1e-3]);
        found.narrow(1.5, Pair { normal: 0.0, tight: 1e-5 });
        assert_eq!((found.bracket.low, found.bracket.high, found.bracket.at_high, found.tight_high), (1.2, 1.5, 0.0, 1e-5));
        assert!((found.bracket.estimate() - 1.5).abs() < 1e-12);
        assert!((found.half_width(found.slope().unwrap()).unwrap() - 1e-5 / (1.01e-3 / 0.3)).abs() < 1e-12);
        found.narrow(1.35, Pair { normal: -2e-4, tight: -2e-4 });
        assert_eq!((found.bracket.low, found.bracket.high), (1.35, 1.5));
    }
}
