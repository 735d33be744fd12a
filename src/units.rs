/// Liberty time unit of the kit header: 1 ns.
pub const NS: f64 = 1e-9;
/// Liberty capacitance unit of the kit header: 1 pF.
pub const PF: f64 = 1e-12;
/// One picosecond in Liberty time units.
pub const PS_IN_NS: f64 = 1e-3;

/// Factor of a scale prefix as SPICE numbers and Liberty units write it, such as "n" or "meg".
pub fn prefix_factor(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    })
}

/// A value rounded to the given number of significant digits.
pub fn significant(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn significant_digits() {
        assert_eq!(significant(0.013682105101189656, 5), 0.013682);
        assert_eq!(significant(1.779563485802066, 5), 1.7796);
        assert_eq!(significant(-2.34567e-9, 3), -2.35e-9);
        assert_eq!(significant(99999.6, 5), 100000.0);
        assert_eq!(significant(0.0, 5), 0.0);
    }
}
