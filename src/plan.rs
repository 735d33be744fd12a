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
/// rise_charge and fall_charge (charge into the switching input pin over its full ramp, negative on the falling ramp) in coulombs.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct JobResult {
    pub job: String,
    pub runs: std::collections::BTreeMap<usize, std::collections::BTreeMap<String, f64>>,
}

use anyhow::{bail, Result};

use crate::cells::Cell;

/// Monte Carlo samples at each tested point.
pub const SAMPLES: usize = 200;

fn chunk(cell: &str, arc: usize, tag: &str, runs: Vec<(Purpose, f64, f64, Vec<f64>)>, max_runs: usize, jobs: &mut Vec<Job>) {
    for (part, block) in runs.chunks(max_runs).enumerate() {
        jobs.push(Job {
            id: format!("{}.arc{}.{}{}", cell, arc, tag, part),
            cell: cell.to_string(),
            arc,
            runs: block
                .iter()
                .enumerate()
                .map(|(id, (purpose, slew, load, shifts))| Run { id, purpose: *purpose, slew: *slew, load: *load, shifts: shifts.clone() })
                .collect(),
        });
    }
}

/// Nominal and sensitivity runs on the whole sigma grid, which holds the nominal
/// grid: n + 1 runs an entry.
pub fn grid_jobs(cell: &Cell, max_runs: usize) -> Result<Vec<Job>> {
    check_max_runs(max_runs)?;
    let n = cell.devices.len();
    let mut jobs = Vec::new();
    for arc in 0..cell.arcs.len() {
        let mut runs = Vec::new();
        for (i, slew) in cell.sigma_slews.iter().enumerate() {
            for (j, load) in cell.sigma_loads.iter().enumerate() {
                runs.push((Purpose::Nominal { slew: i, load: j }, *slew, *load, vec![0.0; n]));
                for (d, device) in cell.devices.iter().enumerate() {
                    if !(device.sigma > 0.0) {
                        bail!("{} device {} has no positive sigma", cell.name, device.name);
                    }
                    let mut shifts = vec![0.0; n];
                    shifts[d] = device.sigma;
                    runs.push((Purpose::Sensitivity { slew: i, load: j, device: d }, *slew, *load, shifts));
                }
            }
        }
        chunk(&cell.name, arc, "grid", runs, max_runs, &mut jobs);
    }
    Ok(jobs)
}

/// Monte Carlo runs at the tested points: one shift vector per sample of the
/// cell's whitened population, scaled by each device's sigma.
pub fn monte_carlo_jobs(cell: &Cell, points: &[(f64, f64)], population: &[Vec<f64>], max_runs: usize) -> Result<Vec<Job>> {
    check_max_runs(max_runs)?;
    if population.len() != SAMPLES {
        bail!("{}: population holds {} samples, not {}", cell.name, population.len(), SAMPLES);
    }
    let mut jobs = Vec::new();
    for arc in 0..cell.arcs.len() {
        let mut runs = Vec::new();
        for (p, (slew, load)) in points.iter().enumerate() {
            for (s, row) in population.iter().enumerate() {
                if row.len() != cell.devices.len() {
                    bail!("{}: population row {} has {} values for {} devices", cell.name, s, row.len(), cell.devices.len());
                }
                let shifts = row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect();
                runs.push((Purpose::MonteCarlo { point: p, sample: s }, *slew, *load, shifts));
            }
        }
        chunk(&cell.name, arc, "mc", runs, max_runs, &mut jobs);
    }
    Ok(jobs)
}

fn check_max_runs(max_runs: usize) -> Result<()> {
    if max_runs == 0 || max_runs > MAX_RUNS_PER_JOB {
        bail!("a job holds 1 to {} runs, not {}", MAX_RUNS_PER_JOB, max_runs);
    }
    Ok(())
}

impl Purpose {
    /// Where a run sits, for error messages.
    pub fn describe(&self, slew: f64, load: f64) -> String {
        match self {
            Purpose::Nominal { .. } => format!("nominal at {} ns, {} pF", slew, load),
            Purpose::Sensitivity { device, .. } => format!("device {} stepped at {} ns, {} pF", device, slew, load),
            Purpose::MonteCarlo { point, sample } => format!("Monte Carlo sample {} at tested point {} ({} ns, {} pF)", sample, point, slew, load),
        }
    }
}
