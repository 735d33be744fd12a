use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

use crate::cells::Cell;
use crate::simulate::job::{Job, JobResult, Purpose, Run, MAX_RUNS_PER_JOB};
use crate::simulate::thresholds::{largest_step, step_for_edges, Thresholds};

/// Monte Carlo samples at each tested point.
pub const SAMPLES: usize = 200;

type Planned = (Purpose, f64, f64, Vec<f64>, f64);

fn chunk(cell: &str, arc: usize, tag: &str, runs: Vec<Planned>, max_runs: usize, jobs: &mut Vec<Job>) {
    for (part, block) in runs.chunks(max_runs).enumerate() {
        jobs.push(Job {
            id: format!("{}.arc{}.{}{}", cell, arc, tag, part),
            cell: cell.to_string(),
            arc,
            runs: block
                .iter()
                .enumerate()
                .map(|(id, (purpose, slew, load, shifts, step))| Run {
                    id,
                    purpose: *purpose,
                    slew: *slew,
                    load: *load,
                    shifts: shifts.clone(),
                    step: *step,
                })
                .collect(),
        });
    }
}

/// Largest step of every entry of every arc, set by the probe runs.
#[derive(Clone, Debug, Default)]
pub struct Steps {
    steps: BTreeMap<(usize, u64, u64), f64>,
}

impl Steps {
    /// The same step at every probe entry of every arc, for a bench that sets it by hand.
    pub fn fixed(cell: &Cell, points: &[(f64, f64)], step: f64) -> Steps {
        let mut steps = Steps::default();
        for arc in 0..cell.arcs.len() {
            for (slew, load) in probe_entries(cell, points) {
                steps.steps.insert((arc, slew.to_bits(), load.to_bits()), step);
            }
        }
        steps
    }

    pub fn get(&self, cell: &Cell, arc: usize, slew: f64, load: f64) -> Result<f64> {
        self.steps
            .get(&(arc, slew.to_bits(), load.to_bits()))
            .copied()
            .with_context(|| format!("{} arc {}: no probe run at {} ns, {} pF", cell.name, arc, slew, load))
    }
}

/// Every entry of the sigma grid and every tested point, in that order.
pub fn probe_entries(cell: &Cell, points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut entries = Vec::new();
    for slew in &cell.sigma_slews {
        for load in &cell.sigma_loads {
            entries.push((*slew, *load));
        }
    }
    entries.extend_from_slice(points);
    entries
}

/// One nominal run at every entry, stepped by the input ramp alone. Its output edges
/// set the step of the entry, because a fast output edge after a slow input ramp is
/// otherwise integrated in steps as long as its own 20% to 80% time.
pub fn probe_jobs(cell: &Cell, entries: &[(f64, f64)], thresholds: &Thresholds, max_runs: usize) -> Result<Vec<Job>> {
    check_max_runs(max_runs)?;
    let n = cell.devices.len();
    let mut jobs = Vec::new();
    for arc in 0..cell.arcs.len() {
        let runs = entries
            .iter()
            .enumerate()
            .map(|(entry, (slew, load))| {
                let ramp = thresholds.full_ramp(*slew, true).min(thresholds.full_ramp(*slew, false));
                (Purpose::Probe { entry }, *slew, *load, vec![0.0; n], largest_step(ramp))
            })
            .collect();
        chunk(&cell.name, arc, "probe", runs, max_runs, &mut jobs);
    }
    Ok(jobs)
}

/// The step of every probed entry from its input ramps and measured output transitions.
pub fn steps_from_probes(
    cell: &Cell,
    jobs: &[Job],
    results: &BTreeMap<String, JobResult>,
    thresholds: &Thresholds,
) -> Result<Steps> {
    let mut steps = Steps::default();
    for job in jobs.iter().filter(|job| job.cell == cell.name) {
        let result = results.get(&job.id).with_context(|| format!("no result of probe job {}", job.id))?;
        for run in &job.runs {
            let Purpose::Probe { .. } = run.purpose else { continue };
            let values = result.runs.get(&run.id).with_context(|| format!("probe job {} has no run {}", job.id, run.id))?;
            let transition = |name: &str| -> Result<f64> {
                values.get(name).copied().with_context(|| format!("probe job {} run {} has no {}", job.id, run.id, name))
            };
            let step = step_for_edges(
                thresholds.full_ramp(run.slew, true),
                thresholds.full_ramp(run.slew, false),
                thresholds.full_ramp(transition("rise_transition")? / crate::units::NS, true),
                thresholds.full_ramp(transition("fall_transition")? / crate::units::NS, false),
            );
            steps.steps.insert((job.arc, run.slew.to_bits(), run.load.to_bits()), step);
        }
    }
    Ok(steps)
}

/// Nominal and sensitivity runs on the whole sigma grid, which holds the nominal
/// grid: n + 1 runs an entry.
pub fn grid_jobs(cell: &Cell, steps: &Steps, max_runs: usize) -> Result<Vec<Job>> {
    check_max_runs(max_runs)?;
    let n = cell.devices.len();
    let mut jobs = Vec::new();
    for arc in 0..cell.arcs.len() {
        let mut runs = Vec::new();
        for (i, slew) in cell.sigma_slews.iter().enumerate() {
            for (j, load) in cell.sigma_loads.iter().enumerate() {
                let step = steps.get(cell, arc, *slew, *load)?;
                runs.push((Purpose::Nominal { slew: i, load: j }, *slew, *load, vec![0.0; n], step));
                for (d, device) in cell.devices.iter().enumerate() {
                    if !(device.sigma > 0.0) {
                        bail!("{} device {} has no positive sigma", cell.name, device.name);
                    }
                    let mut shifts = vec![0.0; n];
                    shifts[d] = device.sigma;
                    runs.push((Purpose::Sensitivity { slew: i, load: j, device: d }, *slew, *load, shifts, step));
                }
            }
        }
        chunk(&cell.name, arc, "grid", runs, max_runs, &mut jobs);
    }
    Ok(jobs)
}

/// Monte Carlo runs at the tested points: one shift vector per sample of the
/// cell's whitened population, scaled by each device's sigma. They run at half the
/// step of the table runs, so that the sigma check also sees an error of the step.
pub fn monte_carlo_jobs(
    cell: &Cell,
    points: &[(f64, f64)],
    population: &[Vec<f64>],
    steps: &Steps,
    max_runs: usize,
) -> Result<Vec<Job>> {
    check_max_runs(max_runs)?;
    if population.len() != SAMPLES {
        bail!("{}: population holds {} samples, not {}", cell.name, population.len(), SAMPLES);
    }
    let mut jobs = Vec::new();
    for arc in 0..cell.arcs.len() {
        let mut runs = Vec::new();
        for (p, (slew, load)) in points.iter().enumerate() {
            let step = steps.get(cell, arc, *slew, *load)? / 2.0;
            for (s, row) in population.iter().enumerate() {
                if row.len() != cell.devices.len() {
                    bail!("{}: population row {} has {} values for {} devices", cell.name, s, row.len(), cell.devices.len());
                }
                let shifts = row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect();
                runs.push((Purpose::MonteCarlo { point: p, sample: s }, *slew, *load, shifts, step));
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
            Purpose::Probe { entry } => format!("probe of entry {} at {} ns, {} pF", entry, slew, load),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(slews: usize, loads: usize) -> Cell {
        let axis = |count: usize, first: f64| (0..count).map(|k| first * 2f64.powi(k as i32)).collect::<Vec<_>>();
        crate::cells::testing::inverter(axis(slews, 0.01), axis(loads, 0.001))
    }

    fn steps(cell: &Cell) -> Steps {
        Steps::fixed(cell, &[], 8e-12)
    }

    #[test]
    fn monte_carlo_runs_at_half_the_step_of_the_table_runs() {
        let cell = cell(2, 2);
        let population: Vec<Vec<f64>> = (0..SAMPLES).map(|s| vec![1.0 - s as f64 * 0.01, 0.5]).collect();
        let jobs = monte_carlo_jobs(&cell, &[(0.02, 0.002)], &population, &Steps::fixed(&cell, &[(0.02, 0.002)], 8e-12), 400).unwrap();
        assert!(jobs.iter().flat_map(|job| &job.runs).all(|run| run.step == 4e-12));
        assert!(grid_jobs(&cell, &steps(&cell), 400).unwrap().iter().flat_map(|job| &job.runs).all(|run| run.step == 8e-12));
    }

    #[test]
    fn missing_step_fails() {
        let cell = cell(2, 2);
        let population: Vec<Vec<f64>> = (0..SAMPLES).map(|_| vec![1.0, 0.5]).collect();
        assert!(monte_carlo_jobs(&cell, &[(0.03, 0.002)], &population, &steps(&cell), 400).is_err());
        assert!(grid_jobs(&cell, &Steps::default(), 400).is_err());
    }

    #[test]
    fn job_size_limit() {
        let cell = cell(2, 2);
        assert!(grid_jobs(&cell, &steps(&cell), MAX_RUNS_PER_JOB).is_ok());
        assert!(grid_jobs(&cell, &steps(&cell), MAX_RUNS_PER_JOB + 1).is_err());
        assert!(grid_jobs(&cell, &steps(&cell), 0).is_err());
    }

    #[test]
    fn grid_splits_at_the_job_size() {
        // 10 by 14 entries, 3 runs each: 420 runs make a job of 400 and one of 20
        let cell = cell(10, 14);
        let jobs = grid_jobs(&cell, &steps(&cell), MAX_RUNS_PER_JOB).unwrap();
        assert_eq!(jobs.iter().map(|job| job.runs.len()).collect::<Vec<_>>(), [400, 20]);
        let jobs = grid_jobs(&cell, &steps(&cell), 97).unwrap();
        assert_eq!(jobs.len(), 5);
        assert!(jobs.iter().all(|job| job.runs.len() <= 97));
    }

    #[test]
    fn job_split_leaves_every_run_unchanged() {
        let cell = cell(4, 5);
        let population: Vec<Vec<f64>> = (0..SAMPLES).map(|s| vec![s as f64 * 0.01 - 1.0, 1.0 - s as f64 * 0.005]).collect();
        let points = [(0.02, 0.002), (0.05, 0.009)];
        let flatten = |jobs: Vec<Job>| {
            jobs.into_iter()
                .flat_map(|job| job.runs.into_iter().map(|run| (format!("{:?}", run.purpose), run.slew, run.load, run.shifts)))
                .collect::<Vec<_>>()
        };
        let whole = flatten(monte_carlo_jobs(&cell, &points, &population, &Steps::fixed(&cell, &points, 8e-12), MAX_RUNS_PER_JOB).unwrap());
        let split = flatten(monte_carlo_jobs(&cell, &points, &population, &Steps::fixed(&cell, &points, 8e-12), 97).unwrap());
        assert_eq!(whole, split);
        assert_eq!(whole.len(), 2 * SAMPLES);
        let whole = flatten(grid_jobs(&cell, &steps(&cell), MAX_RUNS_PER_JOB).unwrap());
        let split = flatten(grid_jobs(&cell, &steps(&cell), 7).unwrap());
        assert_eq!(whole, split);
    }

    #[test]
    fn sensitivity_runs_step_one_device_by_its_sigma() {
        let jobs = grid_jobs(&cell(2, 2), &steps(&cell(2, 2)), MAX_RUNS_PER_JOB).unwrap();
        let runs = &jobs[0].runs;
        assert_eq!(runs[0].shifts, [0.0, 0.0]);
        assert_eq!(runs[1].shifts, [0.004, 0.0]);
        assert_eq!(runs[2].shifts, [0.0, 0.002]);
    }

    #[test]
    fn monte_carlo_shifts_are_the_population_times_sigma() {
        let cell = cell(2, 2);
        let population: Vec<Vec<f64>> = (0..SAMPLES).map(|s| vec![1.5, -0.5 + s as f64 * 1e-3]).collect();
        let jobs = monte_carlo_jobs(&cell, &[(0.02, 0.002)], &population, &Steps::fixed(&cell, &[(0.02, 0.002)], 8e-12), MAX_RUNS_PER_JOB).unwrap();
        assert_eq!(jobs[0].runs[3].shifts, [1.5 * 0.004, (-0.5 + 3e-3) * 0.002]);
        assert!(monte_carlo_jobs(&cell, &[(0.02, 0.002)], &population[..SAMPLES - 1], &Steps::fixed(&cell, &[(0.02, 0.002)], 8e-12), MAX_RUNS_PER_JOB).is_err());
    }
}
