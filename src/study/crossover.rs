// Temperature coefficient and the supply where it crosses zero

use anyhow::{Result, bail};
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

    // keep the half whose ends still differ in sign
    pub fn narrow(&mut self, vdd: f64, at: f64) {
        if at == 0.0 {
            (self.low, self.high, self.at_low, self.at_high) = (vdd, vdd, at, at);
        } else if (at > 0.0) == (self.at_low > 0.0) {
            (self.low, self.at_low) = (vdd, at);
        } else {
            (self.high, self.at_high) = (vdd, at);
        }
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

// a crossing as found on the grid and after bisection
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Crossing {
    pub interpolated: f64,
    pub refined: f64,
    pub bracket: Bracket,
    pub steps: usize,
}

// Bisect every bracket at once, at most the steps allowed, asking for the coefficients at all middle supplies of a
// step together. A bracket whose coefficient cannot be taken ends with that error, and the others go on.
pub fn bisect(brackets: &[Bracket], mut coefficients_at: impl FnMut(&[(usize, f64)]) -> Result<Vec<Result<f64>>>) -> Result<Vec<Result<Crossing>>> {
    let mut states: Vec<Result<(Bracket, usize)>> = brackets.iter().map(|bracket| Ok((*bracket, 0))).collect();
    for _ in 0..MOST_STEPS {
        let open: Vec<usize> = (0..states.len()).filter(|index| matches!(&states[*index], Ok((bracket, _)) if bracket.high > bracket.low)).collect();
        if open.is_empty() {
            break;
        }
        let middles: Vec<(usize, f64)> = open.iter().map(|index| (*index, states[*index].as_ref().map_or(f64::NAN, |(bracket, _)| bracket.middle()))).collect();
        let found = coefficients_at(&middles)?;
        if found.len() != open.len() {
            bail!("{} coefficients for {} middle supplies", found.len(), open.len());
        }
        for ((index, middle), coefficient) in middles.into_iter().zip(found) {
            states[index] = match (std::mem::replace(&mut states[index], Ok((brackets[index], 0))), coefficient) {
                (Ok((mut bracket, steps)), Ok(at)) if at.is_finite() => {
                    bracket.narrow(middle, at);
                    Ok((bracket, steps + 1))
                }
                (Ok(_), Ok(at)) => Err(anyhow::anyhow!("the coefficient at {middle:.4} V is {at}")),
                (Ok(_), Err(error)) => Err(error.context(format!("at {middle:.4} V"))),
                (Err(error), _) => Err(error),
            };
        }
    }
    Ok(states
        .into_iter()
        .zip(brackets)
        .map(|(state, first)| state.map(|(bracket, steps)| Crossing { interpolated: first.estimate(), refined: bracket.estimate(), bracket, steps }))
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

    #[test]
    fn bisection_closes_on_a_rising_and_a_falling_coefficient() {
        // bent coefficients, so that the line alone misses and the steps must pick the right half
        let truth = 1.37;
        let curve = |sense: f64, vdd: f64| sense * ((vdd - truth) + 2.0 * (vdd - truth).powi(2));
        let mut found = Vec::new();
        for sense in [1.0, -1.0] {
            found.extend(brackets("p", &[1.2, 1.8], &[curve(sense, 1.2), curve(sense, 1.8)]).unwrap());
        }
        let mut calls = 0;
        let crossings = bisect(&found, |middles| {
            calls += 1;
            assert_eq!(middles.len(), 2);
            Ok(middles.iter().map(|(index, vdd)| Ok(curve([1.0, -1.0][*index], *vdd))).collect())
        })
        .unwrap();
        assert_eq!(calls, MOST_STEPS);
        for crossing in crossings {
            let crossing = crossing.unwrap();
            assert_eq!(crossing.steps, MOST_STEPS);
            assert!(crossing.bracket.low <= truth && truth <= crossing.bracket.high, "{crossing:?}");
            assert!((crossing.bracket.high - crossing.bracket.low - 0.6 / 64.0).abs() < 1e-12);
            assert!((crossing.refined - truth).abs() < 1e-3, "{crossing:?}");
            assert!((crossing.interpolated - truth).abs() > 0.01, "the line alone should miss: {crossing:?}");
        }
    }

    #[test]
    fn a_failed_step_ends_its_own_bracket_only() {
        let rising = Bracket { low: 1.2, high: 1.8, at_low: -1.0, at_high: 1.0 };
        let falling = Bracket { low: 1.2, high: 1.8, at_low: 1.0, at_high: -1.0 };
        let crossings = bisect(&[rising, falling], |middles| {
            Ok(middles.iter().map(|(index, vdd)| if *index == 0 { Err(anyhow::anyhow!("no delay")) } else { Ok(1.45 - vdd) }).collect())
        })
        .unwrap();
        assert!(format!("{:#}", crossings[0].as_ref().unwrap_err()).contains("1.5000 V"));
        let crossing = crossings[1].as_ref().unwrap();
        assert!((crossing.refined - 1.45).abs() < 1e-9 && crossing.steps == MOST_STEPS, "{crossing:?}");
        assert!(bisect(&[rising], |_| bail!("no session")).is_err());
        assert!(bisect(&[rising], |_| Ok(vec![Ok(f64::NAN)])).unwrap()[0].is_err());
    }
}
