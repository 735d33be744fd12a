/// Liberty time unit of the kit header: 1 ns.
pub const NS: f64 = 1e-9;
/// Liberty capacitance unit of the kit header: 1 pF.
pub const PF: f64 = 1e-12;
/// One picosecond in Liberty time units.
pub const PS_IN_NS: f64 = 1e-3;
