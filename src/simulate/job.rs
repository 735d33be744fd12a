use anyhow::{bail, Context, Result};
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
    /// every device of the arc's nmos or pmos cluster of one transient stepped by the
    /// cluster's sigma; `literal` takes all devices of that type in the cell as the
    /// cluster
    Cluster { transient: usize, pmos: bool, literal: bool, half_step: bool },
    /// a point of the design of experiments, on the plus or minus side of one axis
    Design { axis: usize, plus: bool, half_step: bool },
    /// sample of the cell's whitened tail population, at half the step or, finer, at a
    /// quarter of it
    Tail { sample: usize, finer: bool },
    /// nominal run at the step of the tail samples
    TailNominal { finer: bool },
    /// one device of an arc's cluster of one transient stepped alone by the cluster's
    /// sigma, for the additivity check at the cluster's own step
    Member { device: usize, transient: usize, literal: bool },
    /// nominal run at the table step with the supply, the temperature or the corner
    /// stepped, for a global sensitivity
    Global { global: Global },
}

/// A global condition of a run, stepped by a one-sided difference.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Global {
    Supply,
    Temperature,
    Corner,
}

/// Share of vdd that the supply is raised by.
pub const SUPPLY_STEP: f64 = 0.02;
/// Temperature step, K.
pub const TEMPERATURE_STEP: f64 = 5.0;
/// Step of the corner variable c, which runs from mos_tt at 0 to mos_ss at 1.
pub const CORNER_STEP: f64 = 0.1;

impl Global {
    pub const ALL: [Global; 3] = [Global::Supply, Global::Temperature, Global::Corner];

    pub fn name(self) -> &'static str {
        match self {
            Global::Supply => "supply",
            Global::Temperature => "temperature",
            Global::Corner => "corner",
        }
    }

    /// The step in the unit of the sensitivity: 10 mV, K or unit c.
    pub fn step(self, vdd: f64) -> f64 {
        match self {
            Global::Supply => SUPPLY_STEP * vdd / 0.01,
            Global::Temperature => TEMPERATURE_STEP,
            Global::Corner => CORNER_STEP,
        }
    }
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
            Purpose::Cluster { transient, pmos, literal, half_step } => {
                let kind = if *pmos { "pmos" } else { "nmos" };
                let which = if *literal { "every " } else { "" };
                let input = if *transient == 0 { "rising" } else { "falling" };
                format!("{}{} cluster of the {} input stepped{} at {} ns, {} pF", which, kind, input, half(*half_step), slew, load)
            }
            Purpose::Design { axis, plus, half_step } => {
                format!("design point {}{}{} at {} ns, {} pF", if *plus { "+" } else { "-" }, axis, half(*half_step), slew, load)
            }
            Purpose::Member { device, transient, literal } => {
                let which = if *literal { "every-device" } else { "traced" };
                let input = if *transient == 0 { "rising" } else { "falling" };
                format!("device {} stepped by its {} cluster's sigma of the {} input at {} ns, {} pF", device, which, input, slew, load)
            }
            Purpose::TailNominal { finer } => format!("nominal at the {} step of the tail samples at {} ns, {} pF", if *finer { "quarter" } else { "half" }, slew, load),
            Purpose::Tail { sample, finer } => {
                format!("tail sample {}{} at {} ns, {} pF", sample, if *finer { " at a quarter step" } else { "" }, slew, load)
            }
            Purpose::Global { global } => format!("nominal with the {} stepped at {} ns, {} pF", global.name(), slew, load),
        }
    }

    /// The global condition that the run steps, if any.
    pub fn global(&self) -> Option<Global> {
        match self {
            Purpose::Global { global } => Some(*global),
            _ => None,
        }
    }
}

/// Largest step and stop time of one transient, seconds.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub step: f64,
    pub stop: f64,
}

/// Up to two transients, each from its own operating point: the input rises in the
/// first and falls in the second.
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
    /// the transients that the run simulates, input rising and input falling; at
    /// least one is set
    pub transients: [bool; 2],
}

/// Both transients of a run.
pub const BOTH: [bool; 2] = [true, true];

/// The transients in which the input rises (0) and falls (1).
pub const TRANSIENTS: [usize; 2] = [0, 1];

/// Output edge of a transient for an arc of the given sense: a positive_unate output
/// follows its input.
pub fn output_edge(positive_unate: bool, transient: usize) -> OutputEdge {
    if (transient == 0) == positive_unate {
        OutputEdge::Rise
    } else {
        OutputEdge::Fall
    }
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

impl Job {
    /// The global condition of every run of the job; the supply, temperature and corner
    /// are set for the whole deck, so a job never mixes them.
    pub fn global(&self) -> Result<Option<Global>> {
        let first = self.runs.first().with_context(|| format!("job {} has no runs", self.id))?.purpose.global();
        if self.runs.iter().any(|run| run.purpose.global() != first) {
            bail!("job {} mixes runs of different global conditions", self.id);
        }
        Ok(first)
    }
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

    /// The transient that gives this output edge for an arc of the given sense.
    pub fn transient(self, positive_unate: bool) -> usize {
        TRANSIENTS.into_iter().find(|&transient| output_edge(positive_unate, transient) == self).expect("one transient gives each edge")
    }
}

/// Measured values of a finished job, by run id and transient, in SI units. The
/// transient of each output edge holds cell_rise or cell_fall and rise_transition or
/// fall_transition in seconds (transitions divided by the slew derate), and
/// rise_settle or fall_settle, the time at which the output last crossed 98% or 2% of
/// the supply. The input-rising transient holds rise_charge and the falling one
/// fall_charge, in coulombs (charge into the switching input over its ramp, negative
/// on the falling ramp). A transient that the run did not simulate is None.
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
pub struct JobResult {
    pub job: String,
    pub runs: BTreeMap<usize, [Option<BTreeMap<String, f64>>; 2]>,
}

impl JobResult {
    /// Every value of a run's transients, in one map.
    pub fn values(&self, run: usize) -> Option<BTreeMap<String, f64>> {
        let transients = self.runs.get(&run)?;
        Some(transients.iter().flatten().flat_map(|values| values.clone()).collect())
    }
}
