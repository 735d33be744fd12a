use anyhow::{bail, Context, Result};
use serde::Serialize;
use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::cells::Cell;
use crate::simulate::cache::Cache;
use crate::simulate::deck::render_arc_deck;
use crate::simulate::thresholds::Thresholds;
use crate::files::write_atomic;
use crate::simulate::ngspice;
use crate::simulate::thresholds::SETTLE;
use crate::simulate::job::{Job, JobResult};
use crate::simulate::ngspice::RunValues;
use crate::state::State;

/// Names every run of an arc deck must print.
pub const MEASURED: [&str; 10] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_current",
    "fall_current",
    "rise_settle",
    "fall_settle",
    "rise_level",
    "fall_level",
];

/// Wall time of one job, deck load included; an ngspice process runs on one thread,
/// so this is also its core time.
#[derive(Serialize, Clone, Debug)]
pub struct JobTime {
    pub job: String,
    pub cell: String,
    pub runs: usize,
    /// start, seconds after the first job of the process started
    pub started: f64,
    pub seconds: f64,
}

/// Start of the first job of this process; job start times count from it.
static FIRST_JOB: std::sync::OnceLock<Instant> = std::sync::OnceLock::new();

pub struct Pool<'a> {
    pub state: &'a State,
    pub cells: &'a BTreeMap<String, Cell>,
    pub thresholds: Thresholds,
    pub run_dir: PathBuf,
    pub workers: usize,
    /// results of single runs kept between characterisations; None keeps nothing
    pub cache: Option<&'a Cache>,
}

/// A planned job with the runs that the cache answered and the key of every run.
struct Lookup<'j> {
    job: &'j Job,
    keys: BTreeMap<usize, String>,
    cached: BTreeMap<usize, RunValues>,
    /// the runs left to simulate, under the job's own id
    rest: Option<Job>,
}

impl<'a> Pool<'a> {
    /// Runs every job, one ngspice process a worker, each worker in its own folder,
    /// and writes results/JOB.json atomically. Stops taking jobs at the first failure.
    /// `label` names the work on standard error; an empty label prints nothing.
    pub fn run(&self, jobs: &[Job], label: &str) -> Result<(BTreeMap<String, JobResult>, Vec<JobTime>)> {
        let results_dir = self.run_dir.join("results");
        std::fs::create_dir_all(&results_dir)?;

        // runs answered by the cache; a job they answer whole is never started
        let mut lookups = Vec::new();
        let mut results = BTreeMap::new();
        for job in jobs {
            let lookup = self.look_up(job)?;
            if lookup.rest.is_none() {
                results.insert(job.id.clone(), self.finish(&lookup, BTreeMap::new(), &results_dir)?);
            } else {
                lookups.push(lookup);
            }
        }
        let total: u64 = lookups.iter().filter_map(|lookup| lookup.rest.as_ref()).map(|job| job.runs.len() as u64).sum();
        if !label.is_empty() {
            let planned: usize = jobs.iter().map(|job| job.runs.len()).sum();
            eprintln!("lavfwatch: {}, {} runs of two transients, {} of them from the cache", label, planned, planned - total as usize);
        }
        let bar = ProgressBar::with_draw_target(Some(total), ProgressDrawTarget::stderr());
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:40}] {pos}/{len} runs {elapsed_precise}")
                .expect("progress template")
                .progress_chars("=> "),
        );
        bar.set_prefix(self.state.name.clone());
        let queue = Mutex::new(lookups.iter().collect::<VecDeque<_>>());
        let failed = AtomicBool::new(false);
        let errors = Mutex::new(Vec::new());
        let results = Mutex::new(results);
        let times = Mutex::new(Vec::new());
        std::thread::scope(|scope| {
            for worker in 0..self.workers.max(1) {
                let (queue, failed, errors, results, bar, results_dir, times) =
                    (&queue, &failed, &errors, &results, &bar, &results_dir, &times);
                scope.spawn(move || {
                    let folder = self.run_dir.join("jobs").join(format!("worker{}", worker));
                    loop {
                        if failed.load(Ordering::SeqCst) {
                            break;
                        }
                        let Some(lookup) = queue.lock().unwrap().pop_front() else { break };
                        let job = lookup.job;
                        let simulated = lookup.rest.as_ref().map_or(0, |rest| rest.runs.len());
                        let begun = Instant::now();
                        let started = begun.duration_since(*FIRST_JOB.get_or_init(Instant::now)).as_secs_f64();
                        match self.run_job(lookup, &folder, results_dir, || bar.inc(1)) {
                            Ok(result) => {
                                times.lock().unwrap().push(JobTime {
                                    job: job.id.clone(),
                                    cell: job.cell.clone(),
                                    runs: simulated,
                                    started,
                                    seconds: begun.elapsed().as_secs_f64(),
                                });
                                results.lock().unwrap().insert(job.id.clone(), result);
                            }
                            Err(error) => {
                                failed.store(true, Ordering::SeqCst);
                                errors.lock().unwrap().push(error);
                            }
                        }
                    }
                });
            }
        });
        bar.finish_and_clear();
        if let Some(error) = errors.into_inner().unwrap().into_iter().next() {
            return Err(error);
        }
        Ok((results.into_inner().unwrap(), times.into_inner().unwrap()))
    }

    /// The key of every run of a job, from the deck of that run alone, and the runs
    /// that the cache holds.
    fn look_up<'j>(&self, job: &'j Job) -> Result<Lookup<'j>> {
        let Some(cache) = self.cache else {
            return Ok(Lookup { job, keys: BTreeMap::new(), cached: BTreeMap::new(), rest: Some(job.clone()) });
        };
        let cell = self.cells.get(&job.cell).with_context(|| format!("job {} names unknown cell {}", job.id, job.cell))?;
        let mut keys = BTreeMap::new();
        let mut cached = BTreeMap::new();
        let mut rest = Vec::new();
        for run in &job.runs {
            let alone = Job { id: "one".to_string(), cell: job.cell.clone(), arc: job.arc, runs: vec![crate::simulate::job::Run { id: 0, ..run.clone() }] };
            let key = cache.key(&render_arc_deck(self.state, cell, &alone, &self.thresholds)?);
            match cache.get(&key)? {
                Some(values) => {
                    cached.insert(run.id, values);
                }
                None => rest.push(run.clone()),
            }
            keys.insert(run.id, key);
        }
        let rest = (!rest.is_empty()).then(|| Job { runs: rest, ..job.clone() });
        Ok(Lookup { job, keys, cached, rest })
    }

    /// Files the values of the runs just simulated in the cache, then checks the whole
    /// job, cached runs and simulated runs alike, and writes its result file.
    fn finish(&self, lookup: &Lookup, simulated: BTreeMap<usize, RunValues>, results_dir: &Path) -> Result<JobResult> {
        if let Some(cache) = self.cache {
            for (id, values) in &simulated {
                let key = lookup.keys.get(id).with_context(|| format!("job {} run {} has no key", lookup.job.id, id))?;
                cache.put(key, values)?;
            }
        }
        let mut runs = lookup.cached.clone();
        for (id, values) in simulated {
            if runs.insert(id, values).is_some() {
                bail!("job {} run {} was both cached and simulated", lookup.job.id, id);
            }
        }
        let result = collect(lookup.job, &runs, self.state.vdd, self.thresholds.slew_derate)?;
        write_atomic(&results_dir.join(format!("{}.json", lookup.job.id)), &serde_json::to_string(&result)?)?;
        Ok(result)
    }

    fn run_job(&self, lookup: &Lookup, folder: &Path, results_dir: &Path, on_run: impl FnMut()) -> Result<JobResult> {
        let job = lookup.rest.as_ref().context("a job with nothing to simulate reached a worker")?;
        let cell = self.cells.get(&job.cell).with_context(|| format!("job {} names unknown cell {}", job.id, job.cell))?;
        let arc = &cell.arcs[job.arc];
        let label = format!("{} {}->{} ({})", cell.name, arc.input, arc.output, side_label(&arc.side));
        let deck = render_arc_deck(self.state, cell, job, &self.thresholds)?;
        let job_dir = self.run_dir.join("jobs").join(&job.id);
        std::fs::create_dir_all(&job_dir)?;
        std::fs::write(job_dir.join("deck.sp"), &deck)?;
        ngspice::prepare_dir(folder, self.state)?;
        std::fs::write(folder.join("deck.sp"), &deck)?;
        let context = || format!("job {} of {} failed in run folder {}", job.id, label, folder.display());
        let (stdout, stderr, status) = ngspice::run_deck(folder, "deck.sp", self.state, on_run).with_context(context)?;
        let parsed = ngspice::parse(&stdout, &stderr, status).with_context(context)?;
        ngspice::check_options(&parsed.options, &self.state.options).with_context(context)?;
        ngspice::check_temperature(&parsed, self.state.temperature).with_context(context)?;

        // the runs of this deck pass every check before any of them is cached
        collect(job, &parsed.runs, self.state.vdd, self.thresholds.slew_derate).with_context(context)?;
        self.finish(lookup, parsed.runs, results_dir).with_context(context)
    }
}

pub fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "no side inputs".to_string();
    }
    side.iter().map(|(pin, level)| format!("{}={}", pin, *level as u8)).collect::<Vec<_>>().join(" ")
}

/// Checks every run of a job and keeps its measured values: delays and transitions
/// in seconds, the charge into the input pin over each ramp in coulombs, and the time
/// at which each output edge settled. A transition is kept as a Liberty table holds
/// it, the time between the slew thresholds divided by slew_derate_from_library.
pub fn collect(job: &Job, runs: &BTreeMap<usize, ngspice::RunValues>, vdd: f64, slew_derate: f64) -> Result<JobResult> {
    if !(slew_derate > 0.0 && slew_derate.is_finite()) {
        bail!("slew derate {} is not positive", slew_derate);
    }
    let mut result = JobResult { job: job.id.clone(), runs: BTreeMap::new() };
    for run in &job.runs {
        let place = || format!("run {} ({})", run.id, run.purpose.describe(run.slew, run.load));
        let values = runs.get(&run.id).with_context(|| format!("{} is missing from the ngspice output", place()))?;
        for name in MEASURED {
            if !values.contains_key(name) {
                bail!("{} printed no {}", place(), name);
            }
        }
        for (name, rail) in [("rise_level", vdd), ("fall_level", 0.0)] {
            let level = values[name];
            if (level - rail).abs() > SETTLE * vdd {
                bail!(
                    "{}: output at {} V is not within 2% of the {} V rail at the stop time ({}), so the edge has not settled",
                    place(),
                    level,
                    rail,
                    name
                );
            }
        }
        for name in ["rise_transition", "fall_transition"] {
            if !(values[name] > 0.0) {
                bail!("{}: {} = {} is not positive", place(), name, values[name]);
            }
        }
        // i(v_pin) flows into the source's positive terminal, so the charge into the pin is its negative
        let rise_charge = -values["rise_current"];
        let fall_charge = -values["fall_current"];
        if !(rise_charge > 0.0 && fall_charge < 0.0) {
            bail!("{}: input charge {} C on the rising ramp and {} C on the falling ramp have the wrong sign", place(), rise_charge, fall_charge);
        }
        let mut kept = BTreeMap::new();
        for name in ["cell_rise", "cell_fall", "rise_settle", "fall_settle"] {
            kept.insert(name.to_string(), values[name]);
        }
        for name in ["rise_transition", "fall_transition"] {
            kept.insert(name.to_string(), values[name] / slew_derate);
        }
        kept.insert("rise_charge".to_string(), rise_charge);
        kept.insert("fall_charge".to_string(), fall_charge);
        result.runs.insert(run.id, kept);
    }
    if let Some(extra) = runs.keys().find(|id| !job.runs.iter().any(|run| run.id == **id)) {
        bail!("ngspice printed run {} that job {} does not hold", extra, job.id);
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::job::{Edge, Purpose, Run};

    fn job() -> Job {
        Job {
            id: "unit.arc0.grid0".into(),
            cell: "unit".into(),
            arc: 0,
            runs: vec![Run {
                id: 0,
                purpose: Purpose::Nominal { half_step: false },
                slew: 0.1,
                load: 0.01,
                shifts: vec![0.0],
                edges: [Edge { step: 8e-12, stop: 1e-9 }; 2],
            }],
        }
    }

    fn values(fall_level: f64, rise_level: f64) -> BTreeMap<usize, ngspice::RunValues> {
        let mut v = ngspice::RunValues::new();
        for (name, value) in [
            ("cell_rise", 2e-11),
            ("cell_fall", 1.8e-11),
            ("rise_transition", 1e-11),
            ("fall_transition", 9e-12),
            ("rise_current", -2e-15),
            ("fall_current", 2e-15),
            ("rise_settle", 2.1e-10),
            ("fall_settle", 1.9e-10),
            ("rise_level", rise_level),
            ("fall_level", fall_level),
        ] {
            v.insert(name.into(), value);
        }
        BTreeMap::from([(0, v)])
    }

    #[test]
    fn settled_run_is_kept() {
        let result = collect(&job(), &values(0.0, 1.2), 1.2, 1.0).unwrap();
        assert_eq!(result.runs[&0]["rise_charge"], 2e-15);
        assert_eq!(result.runs[&0]["fall_charge"], -2e-15);
        assert_eq!(result.runs[&0]["rise_settle"], 2.1e-10);
    }

    #[test]
    fn unsettled_output_at_the_stop_time_fails() {
        // the falling output still 30 mV above ground
        let error = collect(&job(), &values(0.03, 1.2), 1.2, 1.0).unwrap_err().to_string();
        assert!(error.contains("fall_level") && error.contains("not settled"), "{}", error);
    }

    #[test]
    fn settle_limit_two_percent() {
        // 2% of 1.2 V is 24 mV
        collect(&job(), &values(0.0239, 1.2), 1.2, 1.0).unwrap();
        assert!(collect(&job(), &values(0.0241, 1.2), 1.2, 1.0).is_err());
        collect(&job(), &values(0.0, 1.1761), 1.2, 1.0).unwrap();
        assert!(collect(&job(), &values(0.0, 1.1759), 1.2, 1.0).is_err());
        // an output that never switched reads the other rail
        assert!(collect(&job(), &values(1.2, 0.0), 1.2, 1.0).is_err());
    }

    #[test]
    fn transitions_are_divided_by_the_slew_derate() {
        // a 10 ps time between the thresholds is a 12.5 ps table slew at a derate of 0.8
        let result = collect(&job(), &values(0.0, 1.2), 1.2, 0.8).unwrap();
        assert!((result.runs[&0]["rise_transition"] - 12.5e-12).abs() < 1e-24);
        assert!((result.runs[&0]["fall_transition"] - 9e-12 / 0.8).abs() < 1e-24);
        assert_eq!(result.runs[&0]["cell_rise"], 2e-11);
        assert!(collect(&job(), &values(0.0, 1.2), 1.2, 0.0).is_err());
    }

    #[test]
    fn missing_run_fails() {
        let mut runs = values(0.0, 1.2);
        runs.clear();
        assert!(collect(&job(), &runs, 1.2, 1.0).is_err());
    }

    #[test]
    fn missing_value_fails() {
        let mut runs = values(0.0, 1.2);
        runs.get_mut(&0).unwrap().remove("fall_transition");
        let error = collect(&job(), &runs, 1.2, 1.0).unwrap_err().to_string();
        assert!(error.contains("fall_transition"), "{}", error);
    }

    #[test]
    fn extra_run_fails() {
        let mut runs = values(0.0, 1.2);
        let first = runs[&0].clone();
        runs.insert(7, first);
        assert!(collect(&job(), &runs, 1.2, 1.0).is_err());
    }
}
