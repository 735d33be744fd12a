use serde::{Deserialize, Serialize};

use crate::table::Table;

/// Table kinds in the order used by every per-kind array.
pub const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Nominal and sigma tables of one arc, each in KINDS order, ns.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct ArcTables {
    pub nominal: Vec<Table>,
    pub sigma: Vec<Table>,
}

/// Input pin capacitance, pF.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct CellEstimates {
    pub cell: String,
    /// one per Cell::arcs
    pub arcs: Vec<ArcTables>,
    /// one per Cell::default_arcs, the entrywise largest of its arcs
    pub defaults: Vec<ArcTables>,
    /// tested points (slew ns, load pF), inside first
    pub points: Vec<(f64, f64)>,
    /// Monte Carlo sigma, ns, per Cell::arcs, per tested point, in KINDS order
    pub monte_carlo: Vec<Vec<[f64; 4]>>,
    /// one per input, in Cell::inputs order
    pub capacitance: Vec<PinCapacitance>,
}
