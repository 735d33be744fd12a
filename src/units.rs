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
