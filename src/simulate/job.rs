use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// What a run contributes to. Every run of one arc at one point has its own purpose,
/// so (cell, arc, slew, load, purpose) names a run.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Purpose {
    /// nominal run whose output edges set the step and stop time of the point
    Probe,
    Nominal { half_step: bool },
    /// device stepped by one sigma
    Sensitivity { device: usize, half_step: bool },
    /// sample of the cell's whitened population, always at half the step
    MonteCarlo { sample: usize },
}

impl Purpose {
    pub fn describe(&self, slew: f64, load: f64) -> String {
        let half = |half_step: bool| if half_step { " at half step" } else { "" };
        match self {
            Purpose::Probe => format!("probe at {} ns, {} pF", slew, load),
            Purpose::Nominal { half_step } => format!("nominal{} at {} ns, {} pF", half(*half_step), slew, load),
            Purpose::Sensitivity { device, half_step } => {
                format!("device {} stepped{} at {} ns, {} pF", device, half(*half_step), slew, load)
            }
            Purpose::MonteCarlo { sample } => format!("Monte Carlo sample {} at {} ns, {} pF", sample, slew, load),
        }
    }
}

/// Largest step and stop time of one transient, seconds.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub step: f64,
    pub stop: f64,
}

/// Two transients, each from its own operating point: the input rises in the first
/// and falls in the second.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Run {
    pub id: usize,
    pub purpose: Purpose,
    /// 20% to 80% input slew, ns
    pub slew: f64,
    /// output load, pF
    pub load: f64,
    /// gate shift of each device, volts, in Cell::devices order
    pub shifts: Vec<f64>,
    /// input rising, input falling
    pub edges: [Edge; 2],
}

/// One deck and one control program for one simulated arc of one cell.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Job {
    pub id: String,
    pub cell: String,
    /// index into Cell::arcs
    pub arc: usize,
    pub runs: Vec<Run>,
}

pub const MAX_RUNS_PER_JOB: usize = 400;

/// Output edge of a table: rise for cell_rise and rise_transition, fall for cell_fall
/// and fall_transition.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum OutputEdge {
    Rise,
    Fall,
}

impl OutputEdge {
    pub const BOTH: [OutputEdge; 2] = [OutputEdge::Rise, OutputEdge::Fall];

    pub fn index(self) -> usize {
        match self {
            OutputEdge::Rise => 0,
            OutputEdge::Fall => 1,
        }
    }

    /// Positions of the edge's delay and transition in KINDS order.
    pub fn kinds(self) -> [usize; 2] {
        match self {
            OutputEdge::Rise => [0, 2],
            OutputEdge::Fall => [1, 3],
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            OutputEdge::Rise => "rise",
            OutputEdge::Fall => "fall",
        }
    }
}

/// Measured values of a finished job, by run id, in SI units: cell_rise, cell_fall,
/// rise_transition and fall_transition in seconds (transitions divided by the slew
/// derate), rise_charge and fall_charge in coulombs (charge into the switching input
/// over its ramp, negative on the falling ramp), and rise_settle and fall_settle, the
/// time at which the rising or falling output last crossed 98% or 2% of the supply.
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
pub struct JobResult {
    pub job: String,
    pub runs: BTreeMap<usize, BTreeMap<String, f64>>,
}
