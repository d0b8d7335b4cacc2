// Method B: a line in temperature at each table point and supply

use anyhow::{Result, bail};

// least squares a + b t through the values at the temperatures in Celsius
pub fn fit(celsius: &[f64], values: &[f64]) -> Result<(f64, f64)> {
    if celsius.len() != values.len() || celsius.len() < 2 {
        bail!("a line needs two values at least, and has {} temperatures and {} values", celsius.len(), values.len());
    }
    let count = celsius.len() as f64;
    let mean_t = celsius.iter().sum::<f64>() / count;
    let mean_v = values.iter().sum::<f64>() / count;
    let spread: f64 = celsius.iter().map(|t| (t - mean_t).powi(2)).sum();
    if !(spread > 0.0) {
        bail!("the temperatures of a line are all equal: {celsius:?}");
    }
    let b = celsius.iter().zip(values).map(|(t, v)| (t - mean_t) * (v - mean_v)).sum::<f64>() / spread;
    let a = mean_v - b * mean_t;
    if !(a.is_finite() && b.is_finite()) {
        bail!("the line through {values:?} is not finite");
    }
    Ok((a, b))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_exact_line_is_reproduced() {
        let t = [-40.0, 25.0, 125.0];
        let values: Vec<f64> = t.iter().map(|t| 100e-12 - 0.15e-12 * t).collect();
        let (a, b) = fit(&t, &values).unwrap();
        assert!((a - 100e-12).abs() < 1e-24 && (b + 0.15e-12).abs() < 1e-26, "{a:e} {b:e}");
    }

    #[test]
    fn a_bent_curve_gets_its_least_squares_line() {
        // 1, 0, 1 at -1, 0, 1: the line is flat at two thirds
        let (a, b) = fit(&[-1.0, 0.0, 1.0], &[1.0, 0.0, 1.0]).unwrap();
        assert!((a - 2.0 / 3.0).abs() < 1e-12 && b.abs() < 1e-12);
    }

    #[test]
    fn too_few_or_equal_temperatures_fail() {
        assert!(fit(&[25.0], &[1.0]).is_err());
        assert!(fit(&[25.0, 25.0], &[1.0, 2.0]).is_err());
        assert!(fit(&[25.0, 45.0], &[1.0]).is_err());
        assert!(fit(&[25.0, 45.0], &[1.0, f64::NAN]).is_err());
    }
}
