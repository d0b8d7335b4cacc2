// Fine-sweep windows from the arc's own tables

use crate::characterise::bench::{self, Measured, Point};
use crate::table::Form;

// the simulated temperatures either side of temp; one where temp is simulated or lies beyond them all
pub fn neighbours(temperatures: &[f64], temp: f64) -> Vec<f64> {
    let below = temperatures.iter().copied().filter(|t| *t <= temp).reduce(f64::max);
    let above = temperatures.iter().copied().filter(|t| *t >= temp).reduce(f64::min);
    match (below, above) {
        (Some(below), Some(above)) if below == above => vec![below],
        (Some(below), Some(above)) => vec![below, above],
        (one, other) => one.or(other).into_iter().collect(),
    }
}

// Twice the settling time at each neighbouring simulated temperature, rounded up to three digits, and the longer of
// the two, so that the window is never short where the delay bends. The value gives the point's table value at a
// simulated temperature, at the point's supply, slew and load. None where a value is missing.
pub fn of_point(point: &Point, temperatures: &[f64], value: impl Fn(Form, f64) -> Option<f64>) -> Option<f64> {
    let around = neighbours(temperatures, point.temp);
    if around.is_empty() {
        return None;
    }
    let mut longest = bench::LEAST_WINDOW;
    for temp in around {
        let mut measured = Measured::default();
        for form in point.forms() {
            let found = Some(value(*form, temp).filter(|value| value.is_finite())?);
            match form {
                Form::CellRise => measured.delay_rise = found,
                Form::CellFall => measured.delay_fall = found,
                Form::RiseTransition => measured.slew_rise = found,
                Form::FallTransition => measured.slew_fall = found,
            }
        }
        let settle = point.settle(&measured)?;
        longest = longest.max(bench::round(2.0 * settle));
    }
    Some(longest)
}

// The window of one temperature, or the longest of a group's windows where the temperature belongs to the group.
// None where any window of the group is missing.
pub fn shared(temp: f64, group: &[f64], window_at: impl Fn(f64) -> Option<f64>) -> Option<f64> {
    if !group.contains(&temp) {
        return window_at(temp);
    }
    group.iter().map(|member| window_at(*member)).try_fold(bench::LEAST_WINDOW, |longest, found| found.map(|window| longest.max(window)))
}

// the windows that one part of the study gave its points, and the count that took the unprobed window because a
// table value was missing
#[derive(Clone, Debug, Default)]
pub struct Tally {
    pub sized: Vec<f64>,
    pub unprobed: usize,
}

impl Tally {
    pub fn take(&mut self, found: Option<f64>) -> f64 {
        match found {
            Some(window) => {
                self.sized.push(window);
                window
            }
            None => {
                self.unprobed += 1;
                bench::UNPROBED_WINDOW
            }
        }
    }

    // shortest, median and longest sized window, in nanoseconds
    pub fn spread(&self) -> Option<[f64; 3]> {
        let mut sorted = self.sized.clone();
        sorted.sort_by(f64::total_cmp);
        let (first, last) = (sorted.first()?, sorted.last()?);
        Some([first * 1e9, sorted[sorted.len() / 2] * 1e9, last * 1e9])
    }

    pub fn describe(&self) -> String {
        let sized = match self.spread() {
            Some([shortest, median, longest]) => format!("{} windows from the arcs' own tables, {shortest:.3} to {longest:.3} ns (median {median:.3} ns)", self.sized.len()),
            None => "no window from the arcs' own tables".to_string(),
        };
        format!("{sized}, {} at the unprobed {:.0} ns for want of a table value", self.unprobed, bench::UNPROBED_WINDOW * 1e9)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::bench::Kind;

    fn point(kind: Kind, temp: f64) -> Point {
        Point { related: "A".into(), pin: "Y".into(), positive: false, levels: Default::default(), vdd: 1.8, temp, slew: 1e-10, load: 5e-15, window: 0.0, kind }
    }

    const SIMULATED: [f64; 4] = [-40.0, 25.0, 45.0, 125.0];

    #[test]
    fn the_coefficient_s_three_temperatures_share_their_longest_window_in_either_order() {
        let group = [10.0, 25.0, 40.0];
        for (cold, hot) in [(1.88e-9, 1.12e-9), (1.12e-9, 1.88e-9)] {
            let window_at = |temp: f64| Some(if temp == 10.0 { cold } else if temp == 40.0 { hot } else { 0.5e-9 });
            for temp in group {
                assert_eq!(shared(temp, &group, window_at), Some(1.88e-9), "{temp} C");
            }
            assert_eq!(shared(55.0, &group, window_at), Some(0.5e-9));
        }
        let missing = |temp: f64| (temp != 40.0).then_some(1e-9);
        assert_eq!(shared(10.0, &group, missing), None);
        assert_eq!(shared(-5.0, &group, missing), Some(1e-9));
    }

    #[test]
    fn a_fine_temperature_takes_the_simulated_ones_around_it() {
        assert_eq!(neighbours(&SIMULATED, 10.0), [-40.0, 25.0]);
        assert_eq!(neighbours(&SIMULATED, 25.0), [25.0]);
        assert_eq!(neighbours(&SIMULATED, 40.0), [25.0, 45.0]);
        assert_eq!(neighbours(&[125.0, 25.0, -40.0], 100.0), [25.0, 125.0]);
        assert_eq!(neighbours(&SIMULATED, 150.0), [125.0]);
        assert_eq!(neighbours(&SIMULATED, -45.0), [-40.0]);
        assert!(neighbours(&[], 25.0).is_empty());
    }

    // delays and slews that differ by temperature, rise and fall
    fn table(form: Form, temp: f64) -> Option<f64> {
        let scale = if temp == -40.0 { 1.0 } else { 2.0 };
        Some(scale * match form {
            Form::CellRise => 100e-12,
            Form::CellFall => 80e-12,
            Form::RiseTransition => 50e-12,
            Form::FallTransition => 30e-12,
        })
    }

    #[test]
    fn the_window_is_twice_the_longer_settling_time_of_the_two_neighbours_in_either_order() {
        // rise 100 ps + 3 * 50 ps = 250 ps settles later than the fall, 170 ps, so -40 C gives 500 ps and 25 C 1 ns
        let cold_short = of_point(&point(Kind::Combinational, 10.0), &SIMULATED, table).unwrap();
        assert!((cold_short - 1e-9).abs() < 1e-21, "{cold_short:e}");
        let flipped = |form: Form, temp: f64| table(form, if temp == -40.0 { 25.0 } else { -40.0 });
        let cold_long = of_point(&point(Kind::Combinational, 10.0), &SIMULATED, flipped).unwrap();
        assert!((cold_long - 1e-9).abs() < 1e-21, "{cold_long:e}");
        let at_cold = of_point(&point(Kind::Combinational, -40.0), &SIMULATED, table).unwrap();
        assert!((at_cold - 5e-10).abs() < 1e-21, "{at_cold:e}");
    }

    #[test]
    fn the_window_rounds_up_to_three_digits_and_keeps_the_least_window() {
        let odd = |form: Form, _: f64| Some(if form.is_delay() { 100.1e-12 } else { 0.0 });
        let found = of_point(&point(Kind::Combinational, 25.0), &SIMULATED, odd).unwrap();
        assert!((found - 201e-12).abs() < 1e-22, "{found:e}");
        let quick = |_: Form, _: f64| Some(1e-12);
        assert_eq!(of_point(&point(Kind::Combinational, 25.0), &SIMULATED, quick), Some(bench::LEAST_WINDOW));
        let negative = |form: Form, _: f64| Some(if form.is_delay() { -30e-12 } else { 10e-12 });
        assert_eq!(of_point(&point(Kind::Combinational, 25.0), &SIMULATED, negative), Some(bench::LEAST_WINDOW));
    }

    #[test]
    fn a_disable_point_takes_its_delay_alone_and_an_enable_point_its_own_edge() {
        let disable = of_point(&point(Kind::Disable { rising: false }, 25.0), &SIMULATED, table).unwrap();
        assert!((disable - 320e-12).abs() < 1e-22, "{disable:e}");
        let enable = of_point(&point(Kind::Enable { rising: false }, 25.0), &SIMULATED, table).unwrap();
        assert!((enable - 680e-12).abs() < 1e-22, "{enable:e}");
    }

    #[test]
    fn a_point_without_a_window_takes_the_unprobed_one_and_is_counted() {
        let mut tally = Tally::default();
        assert_eq!(tally.take(Some(3e-10)), 3e-10);
        assert_eq!(tally.take(None), bench::UNPROBED_WINDOW);
        assert_eq!(tally.take(Some(1e-10)), 1e-10);
        assert_eq!(tally.take(Some(2e-9)), 2e-9);
        assert_eq!((tally.sized.len(), tally.unprobed), (3, 1));
        let spread = tally.spread().unwrap();
        assert!((spread[0] - 0.1).abs() < 1e-12 && (spread[1] - 0.3).abs() < 1e-12 && (spread[2] - 2.0).abs() < 1e-12, "{spread:?}");
        assert!(Tally::default().spread().is_none());
        assert!(tally.describe().contains("1 at the unprobed 160 ns"), "{}", tally.describe());
    }

    #[test]
    fn a_missing_or_garbled_value_gives_no_window() {
        let without_hot = |form: Form, temp: f64| if temp == 25.0 { None } else { table(form, temp) };
        assert_eq!(of_point(&point(Kind::Combinational, 10.0), &SIMULATED, without_hot), None);
        let without_slew = |form: Form, temp: f64| if form == Form::FallTransition { None } else { table(form, temp) };
        assert_eq!(of_point(&point(Kind::Combinational, 25.0), &SIMULATED, without_slew), None);
        let garbled = |form: Form, _: f64| Some(if form == Form::CellRise { f64::NAN } else { 1e-10 });
        assert_eq!(of_point(&point(Kind::Combinational, 25.0), &SIMULATED, garbled), None);
        assert_eq!(of_point(&point(Kind::Combinational, 25.0), &[], table), None);
    }
}
