use serde::{Deserialize, Serialize};

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
}

/// One transistor of the kit subcircuit with its threshold mismatch.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// metres
    pub w: f64,
    pub l: f64,
    pub m: f64,
    /// standard deviation of the threshold shift, volts
    pub sigma: f64,
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// A simulated arc: one input toggling with the other inputs held at one side state.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// levels of the other inputs, in port order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
}

/// The arc written without `when`: the largest of its side states, entry by entry.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct DefaultArc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// indices into Cell::arcs
    pub arcs: Vec<usize>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// square micrometres, from the kit LEF
    pub area: f64,
    /// output name and its Liberty function
    pub functions: Vec<(String, String)>,
    /// output name and its truth table, bit k of the row index is inputs[k]
    pub truth: Vec<(String, Vec<bool>)>,
    pub devices: Vec<Device>,
    pub arcs: Vec<Arc>,
    pub default_arcs: Vec<DefaultArc>,
    /// kit index values of the cell's own delay tables, ns and pF
    pub kit_slews: Vec<f64>,
    pub kit_loads: Vec<f64>,
    /// written grid, ns and pF
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// kit subcircuit text, as read
    pub netlist: String,
    /// the bench's copy with one gate shift source per device
    pub bench_netlist: String,
}
