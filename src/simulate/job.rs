use serde::{Deserialize, Serialize};

/// What a run contributes to.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Purpose {
    /// nominal run at entry (slew index, load index) of the sigma grid
    Nominal { slew: usize, load: usize },
    /// device `device` stepped by one sigma at an entry of the sigma grid
    Sensitivity { slew: usize, load: usize, device: usize },
    /// Monte Carlo sample at tested point `point` (0 inside, 1 last interval)
    MonteCarlo { point: usize, sample: usize },
    /// nominal run whose output edges set the step of one entry of the plan
    Probe { entry: usize },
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
    /// largest transient step, seconds
    pub step: f64,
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

/// Measured values of a finished job, by run id, in SI units: cell_rise, cell_fall,
/// rise_transition and fall_transition in seconds, transitions divided by the slew derate,
/// rise_charge and fall_charge (charge into the switching input pin over its full ramp, negative on the falling ramp) in coulombs.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct JobResult {
    pub job: String,
    pub runs: std::collections::BTreeMap<usize, std::collections::BTreeMap<String, f64>>,
}
