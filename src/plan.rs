use serde::{Deserialize, Serialize};

/// What a run contributes to.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Purpose {
    /// nominal run at grid entry (slew index, load index)
    Nominal { slew: usize, load: usize },
    /// device `device` stepped by one sigma at grid entry
    Sensitivity { slew: usize, load: usize, device: usize },
    /// Monte Carlo sample at tested point `point` (0 inside, 1 last interval)
    MonteCarlo { point: usize, sample: usize },
}

/// One two-edge transient.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Run {
    pub id: usize,
    pub purpose: Purpose,
    /// 20% to 80% input slew, ns
    pub slew: f64,
    /// output load, pF
    pub load: f64,
    /// gate shift of each device, volts, in Cell::devices order
    pub shifts: Vec<f64>,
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

/// Measured values of a finished job, by run id, in SI units as ngspice printed them:
/// cell_rise, cell_fall, rise_transition and fall_transition in seconds,
/// rise_charge and fall_charge (charge into the switching input pin over its full ramp) in coulombs.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct JobResult {
    pub job: String,
    pub runs: std::collections::BTreeMap<usize, std::collections::BTreeMap<String, f64>>,
}
