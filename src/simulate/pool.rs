use anyhow::{bail, Context, Result};
use serde::Serialize;
use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::cells::Cell;
use crate::files::write_atomic;
use crate::simulate::cache::Cache;
use crate::simulate::crossing::{measure, read_wave, timing, Transient};
use crate::kit::corner_step::STEP_FILE;
use crate::simulate::deck::{follows_input, node, render_arc_deck, Conditions};
use crate::simulate::job::{output_edge, Global, Job, JobResult, OutputEdge, Run, TRANSIENTS};
use crate::simulate::ngspice;
use crate::simulate::ngspice::RunValues;
use crate::simulate::thresholds::{Thresholds, SETTLE};
use crate::state::State;

/// Names of the raw values of one transient: the bench's measurements of its output
/// edge and the charge that ngspice integrated over its input ramp.
pub fn raw_names(edge: OutputEdge, transient: usize) -> [String; 5] {
    let edge = edge.name();
    let current = if transient == 0 { "rise_current" } else { "fall_current" };
    [format!("cell_{}", edge), format!("{}_transition", edge), format!("{}_settle", edge), format!("{}_level", edge), current.to_string()]
}

/// Wall time of one job, deck load included; an ngspice process runs on one thread,
/// so this is also its core time.
#[derive(Serialize, Clone, Debug)]
pub struct JobTime {
    pub job: String,
    pub cell: String,
    /// runs and transients simulated, the cached ones left out
    pub runs: usize,
    pub transients: usize,
    /// start, seconds after the first job of the process started
    pub started: f64,
    pub seconds: f64,
    /// the stage and kind of run, such as "centres of round 2, table"; set by the bench
    pub stage: String,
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
    /// text of the stepped corner section, for the corner sensitivity runs
    pub corner_step: Option<&'a str>,
}

/// Raw values by run id and transient.
pub type Transients = BTreeMap<(usize, usize), RunValues>;

/// A planned job with the transients that the cache answered and the key of every
/// transient.
struct Lookup<'j> {
    job: &'j Job,
    keys: BTreeMap<(usize, usize), String>,
    cached: Transients,
    /// the runs left to simulate, with the transients that the cache lacks, under the
    /// job's own id
    rest: Option<Job>,
}

fn transients(job: &Job) -> usize {
    job.runs.iter().map(|run| run.transients.iter().filter(|on| **on).count()).sum()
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
        let total: usize = lookups.iter().filter_map(|lookup| lookup.rest.as_ref()).map(transients).sum();
        if !label.is_empty() {
            let runs: usize = jobs.iter().map(|job| job.runs.len()).sum();
            let planned: usize = jobs.iter().map(transients).sum();
            eprintln!("lavfwatch: {}, {} runs of {} transients, {} of them from the cache", label, runs, planned, planned - total);
        }
        let bar = ProgressBar::with_draw_target(Some(total as u64), ProgressDrawTarget::stderr());
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:40}] {pos}/{len} transients {elapsed_precise}")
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
                        let simulated_transients = lookup.rest.as_ref().map_or(0, transients);
                        let begun = Instant::now();
                        let started = begun.duration_since(*FIRST_JOB.get_or_init(Instant::now)).as_secs_f64();
                        match self.run_job(lookup, &folder, results_dir, || bar.inc(1)) {
                            Ok(result) => {
                                times.lock().unwrap().push(JobTime {
                                    job: job.id.clone(),
                                    cell: job.cell.clone(),
                                    runs: simulated,
                                    transients: simulated_transients,
                                    started,
                                    seconds: begun.elapsed().as_secs_f64(),
                                    stage: String::new(),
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
            // a failed job leaves no waveform behind in any worker's folder
            for worker in 0..self.workers.max(1) {
                let folder = self.run_dir.join("jobs").join(format!("worker{}", worker));
                if folder.is_dir() {
                    clear_waves(&folder).with_context(|| format!("after: {:#}", error))?;
                }
            }
            return Err(error);
        }
        Ok((results.into_inner().unwrap(), times.into_inner().unwrap()))
    }

    /// The key of every transient of a job, from the deck of that transient alone, and
    /// the transients that the cache holds. A transient has one key whether it runs
    /// alone or beside the other one.
    fn look_up<'j>(&self, job: &'j Job) -> Result<Lookup<'j>> {
        let Some(cache) = self.cache else {
            return Ok(Lookup { job, keys: BTreeMap::new(), cached: BTreeMap::new(), rest: Some(job.clone()) });
        };
        let cell = self.cells.get(&job.cell).with_context(|| format!("job {} names unknown cell {}", job.id, job.cell))?;
        let conditions = self.conditions(job)?;
        let mut keys = BTreeMap::new();
        let mut cached = BTreeMap::new();
        let mut rest = Vec::new();
        for run in &job.runs {
            let mut missing = [false; 2];
            for transient in TRANSIENTS.into_iter().filter(|&transient| run.transients[transient]) {
                let mut only = [false; 2];
                only[transient] = true;
                let alone = Job { id: "one".to_string(), cell: job.cell.clone(), arc: job.arc, runs: vec![Run { id: 0, transients: only, ..run.clone() }] };
                let key = cache.key(&render_arc_deck(self.state, &conditions, cell, &alone, &self.thresholds)?, &self.thresholds, timing(run.purpose));
                match cache.get(&key)? {
                    Some(values) => {
                        cached.insert((run.id, transient), values);
                    }
                    None => missing[transient] = true,
                }
                keys.insert((run.id, transient), key);
            }
            if missing.contains(&true) {
                rest.push(Run { transients: missing, ..run.clone() });
            }
        }
        let rest = (!rest.is_empty()).then(|| Job { runs: rest, ..job.clone() });
        Ok(Lookup { job, keys, cached, rest })
    }

    /// Files the transients just simulated in the cache, then checks the whole job,
    /// cached and simulated transients alike, and writes its result file.
    fn finish(&self, lookup: &Lookup, simulated: Transients, results_dir: &Path) -> Result<JobResult> {
        if let Some(cache) = self.cache {
            for ((id, transient), values) in &simulated {
                let key = lookup.keys.get(&(*id, *transient)).with_context(|| format!("job {} run {} transient {} has no key", lookup.job.id, id, transient))?;
                cache.put(key, values)?;
            }
        }
        let mut raw = lookup.cached.clone();
        for (id, values) in simulated {
            if raw.insert(id, values).is_some() {
                bail!("job {} run {} transient {} was both cached and simulated", lookup.job.id, id.0, id.1);
            }
        }
        let cell = self.cells.get(&lookup.job.cell).with_context(|| format!("job {} names unknown cell {}", lookup.job.id, lookup.job.cell))?;
        let result = collect(lookup.job, &raw, follows_input(cell, lookup.job.arc)?, self.conditions(lookup.job)?.vdd, self.thresholds.slew_derate)?;
        write_atomic(&results_dir.join(format!("{}.json", lookup.job.id)), &serde_json::to_string(&result)?)?;
        Ok(result)
    }

    /// The supply, temperature and corner of a job's deck.
    fn conditions(&self, job: &Job) -> Result<Conditions> {
        Conditions::of(self.state, job.global()?, self.corner_step)
    }

    fn run_job(&self, lookup: &Lookup, folder: &Path, results_dir: &Path, mut on_transient: impl FnMut()) -> Result<JobResult> {
        let job = lookup.rest.as_ref().context("a job with nothing to simulate reached a worker")?;
        let cell = self.cells.get(&job.cell).with_context(|| format!("job {} names unknown cell {}", job.id, job.cell))?;
        let arc = &cell.arcs[job.arc];
        let follows = follows_input(cell, job.arc)?;
        let output = node(&arc.output);
        let label = format!("{} {}->{} ({})", cell.name, arc.input, arc.output, side_label(&arc.side));
        let conditions = self.conditions(job)?;
        let deck = render_arc_deck(self.state, &conditions, cell, job, &self.thresholds)?;
        let job_dir = self.run_dir.join("jobs").join(&job.id);
        std::fs::create_dir_all(&job_dir)?;
        std::fs::write(job_dir.join("deck.sp"), &deck)?;
        ngspice::prepare_dir(folder, self.state)?;
        let corner_file = folder.join(STEP_FILE);
        match (job.global()?, self.corner_step) {
            (Some(Global::Corner), Some(text)) => std::fs::write(&corner_file, text).with_context(|| format!("cannot write {}", corner_file.display()))?,
            (Some(Global::Corner), None) => bail!("job {} steps the corner, and no stepped corner section was written", job.id),
            _ => crate::files::remove_if_present(&corner_file)?,
        }
        let context = || format!("job {} of {} failed in run folder {}", job.id, label, folder.display());
        clear_waves(folder).with_context(context)?;
        std::fs::write(folder.join("deck.sp"), &deck)?;

        // ngspice's output reaches the pipe in blocks, so a tag arrives well after its
        // transient; every transient writes a file of its own and is measured then
        let mut measured = Transients::new();
        let on_tag = |line: &str| -> Result<()> {
            let (id, transient, charge) = ngspice::parse_tag(line).with_context(|| format!("garbled result line '{}'", line))?;
            let transient = transient.with_context(|| format!("result line '{}' names no transient", line))?;
            let run = job.runs.iter().find(|run| run.id == id).with_context(|| format!("ngspice printed run {} that job {} does not hold", id, job.id))?;
            let path = folder.join(ngspice::wave_file(id, transient));
            let input_rises = transient == 0;
            let shape = Transient { input_rises, output_rises: input_rises == follows, full_ramp: self.thresholds.full_ramp(run.slew, input_rises) };
            let wave = read_wave(&path, &output)?;
            let mut values = measure(&wave, &shape, &self.thresholds, conditions.vdd, timing(run.purpose)).with_context(|| format!("waveform file {}", path.display()))?;
            std::fs::remove_file(&path).with_context(|| format!("cannot delete waveform file {}", path.display()))?;
            for (name, value) in charge {
                if values.insert(name.clone(), value).is_some() {
                    bail!("run {} transient {} gives {} twice", id, transient, name);
                }
            }
            if measured.insert((id, transient), values).is_some() {
                bail!("run {} transient {} is reported twice", id, transient);
            }
            on_transient();
            Ok(())
        };
        let (stdout, stderr, status) = ngspice::run_deck_with(folder, "deck.sp", self.state, on_tag).with_context(context)?;
        let parsed = ngspice::parse(&stdout, &stderr, status).with_context(context)?;
        ngspice::check_options(&parsed.options, &self.state.options).with_context(context)?;
        ngspice::check_temperature(&parsed, conditions.temperature).with_context(context)?;
        check_waves(folder, &parsed, &measured).with_context(context)?;

        // the transients of this deck pass every check before any of them is cached
        collect(job, &measured, follows, conditions.vdd, self.thresholds.slew_derate).with_context(context)?;
        self.finish(lookup, measured, results_dir).with_context(context)
    }
}

fn waves_in(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot list run folder {}", folder.display()))? {
        let entry = entry?;
        if entry.file_name().to_string_lossy().starts_with("wave.") {
            found.push(entry.path());
        }
    }
    found.sort();
    Ok(found)
}

/// Deletes the waveform files that a failed job left in a worker's folder.
fn clear_waves(folder: &Path) -> Result<()> {
    for path in waves_in(folder)? {
        std::fs::remove_file(&path).with_context(|| format!("cannot delete stale waveform file {}", path.display()))?;
    }
    Ok(())
}

/// Every waveform file that ngspice wrote was tagged and read, and every tagged
/// transient wrote one.
fn check_waves(folder: &Path, parsed: &ngspice::Parsed, measured: &Transients) -> Result<()> {
    if let Some(path) = waves_in(folder)?.first() {
        bail!("waveform file {} has no result line", path.display());
    }
    let mut written = std::collections::BTreeSet::new();
    for name in &parsed.written {
        let id = ngspice::wave_name(name).with_context(|| format!("ngspice wrote waveform file {} of no transient", name))?;
        if !written.insert(id) {
            bail!("ngspice wrote waveform file {} twice", folder.join(name).display());
        }
    }
    let tagged: std::collections::BTreeSet<(usize, usize)> = parsed.transients.keys().copied().collect();
    let read: std::collections::BTreeSet<(usize, usize)> = measured.keys().copied().collect();
    if let Some((id, transient)) = written.symmetric_difference(&tagged).next() {
        bail!("waveform file {} and its result line do not come in a pair", folder.join(ngspice::wave_file(*id, *transient)).display());
    }
    if tagged != read {
        bail!("the result lines read during the run and after it differ");
    }
    if !parsed.runs.is_empty() {
        bail!("ngspice printed a result line without a transient");
    }
    Ok(())
}

pub fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "no side inputs".to_string();
    }
    side.iter().map(|(pin, level)| format!("{}={}", pin, *level as u8)).collect::<Vec<_>>().join(" ")
}

/// Checks every transient that a job's runs simulated and keeps its measured values:
/// the delay and transition of its output edge in seconds, the time at which that edge
/// settled, and the charge into the input pin over its ramp in coulombs. A transition
/// is kept as a Liberty table holds it, the time between the slew thresholds divided
/// by slew_derate_from_library. `follows` tells whether the arc is positive_unate.
pub fn collect(job: &Job, raw: &Transients, follows: bool, vdd: f64, slew_derate: f64) -> Result<JobResult> {
    if !(slew_derate > 0.0 && slew_derate.is_finite()) {
        bail!("slew derate {} is not positive", slew_derate);
    }
    let mut result = JobResult { job: job.id.clone(), runs: BTreeMap::new() };
    for run in &job.runs {
        if run.transients == [false, false] {
            bail!("run {} of job {} simulates no transient", run.id, job.id);
        }
        let mut kept: [Option<BTreeMap<String, f64>>; 2] = [None, None];
        for transient in TRANSIENTS.into_iter().filter(|&transient| run.transients[transient]) {
            let edge = output_edge(follows, transient);
            let input = if transient == 0 { "rising" } else { "falling" };
            let place = || format!("run {} ({}), {} input", run.id, run.purpose.describe(run.slew, run.load), input);
            let values = raw.get(&(run.id, transient)).with_context(|| format!("{} is missing from the ngspice output", place()))?;
            let names = raw_names(edge, transient);
            for name in &names {
                if !values.contains_key(name) {
                    bail!("{} gives no {}", place(), name);
                }
            }
            let [delay, transition, settle, level, current] = names.map(|name| values[&name]);
            let rail = if edge == OutputEdge::Rise { vdd } else { 0.0 };
            if (level - rail).abs() > SETTLE * vdd {
                bail!(
                    "{}: output at {} V is not within 2% of the {} V rail at the stop time ({}_level), so the edge has not settled",
                    place(),
                    level,
                    rail,
                    edge.name()
                );
            }
            if !(transition > 0.0) {
                bail!("{}: {}_transition = {} is not positive", place(), edge.name(), transition);
            }
            // i(v_pin) flows into the source's positive terminal, so the charge into the pin is its negative
            let charge = -current;
            let right_sign = if transient == 0 { charge > 0.0 } else { charge < 0.0 };
            if !right_sign {
                bail!("{}: input charge {} C over the {} ramp has the wrong sign", place(), charge, input);
            }
            let charge_name = if transient == 0 { "rise_charge" } else { "fall_charge" };
            kept[transient] = Some(BTreeMap::from([
                (format!("cell_{}", edge.name()), delay),
                (format!("{}_transition", edge.name()), transition / slew_derate),
                (format!("{}_settle", edge.name()), settle),
                (charge_name.to_string(), charge),
            ]));
        }
        result.runs.insert(run.id, kept);
    }
    for (id, transient) in raw.keys() {
        if !job.runs.iter().any(|run| run.id == *id && run.transients[*transient]) {
            bail!("ngspice printed transient {} of run {}, which job {} does not simulate", transient, id, job.id);
        }
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::job::{Edge, Purpose, BOTH};

    fn job(transients: [bool; 2]) -> Job {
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
                transients,
            }],
        }
    }

    /// Raw values of a negative_unate run: the rising input makes the output fall.
    fn values(fall_level: f64, rise_level: f64) -> Transients {
        let rising_input = RunValues::from([
            ("cell_fall".to_string(), 1.8e-11),
            ("fall_transition".to_string(), 9e-12),
            ("fall_settle".to_string(), 1.9e-10),
            ("fall_level".to_string(), fall_level),
            ("rise_current".to_string(), -2e-15),
        ]);
        let falling_input = RunValues::from([
            ("cell_rise".to_string(), 2e-11),
            ("rise_transition".to_string(), 1e-11),
            ("rise_settle".to_string(), 2.1e-10),
            ("rise_level".to_string(), rise_level),
            ("fall_current".to_string(), 2e-15),
        ]);
        BTreeMap::from([((0, 0), rising_input), ((0, 1), falling_input)])
    }

    fn merged(result: &JobResult) -> BTreeMap<String, f64> {
        result.values(0).unwrap()
    }

    #[test]
    fn settled_run_is_kept() {
        let result = collect(&job(BOTH), &values(0.0, 1.2), false, 1.2, 1.0).unwrap();
        let [rising, falling] = &result.runs[&0];
        assert_eq!(rising.as_ref().unwrap()["cell_fall"], 1.8e-11);
        assert_eq!(rising.as_ref().unwrap()["rise_charge"], 2e-15);
        assert_eq!(falling.as_ref().unwrap()["fall_charge"], -2e-15);
        assert_eq!(falling.as_ref().unwrap()["rise_settle"], 2.1e-10);
        assert_eq!(merged(&result).len(), 8);
    }

    #[test]
    fn a_positive_unate_run_reads_the_other_edges() {
        // the same names fail when the rising input is taken to raise the output
        let error = collect(&job(BOTH), &values(0.0, 1.2), true, 1.2, 1.0).unwrap_err().to_string();
        assert!(error.contains("cell_rise"), "{}", error);
    }

    #[test]
    fn unsettled_output_at_the_stop_time_fails() {
        // the falling output still 30 mV above ground
        let error = collect(&job(BOTH), &values(0.03, 1.2), false, 1.2, 1.0).unwrap_err().to_string();
        assert!(error.contains("fall_level") && error.contains("not settled"), "{}", error);
    }

    #[test]
    fn settle_limit_two_percent() {
        // 2% of 1.2 V is 24 mV
        collect(&job(BOTH), &values(0.0239, 1.2), false, 1.2, 1.0).unwrap();
        assert!(collect(&job(BOTH), &values(0.0241, 1.2), false, 1.2, 1.0).is_err());
        collect(&job(BOTH), &values(0.0, 1.1761), false, 1.2, 1.0).unwrap();
        assert!(collect(&job(BOTH), &values(0.0, 1.1759), false, 1.2, 1.0).is_err());
        // an output that never switched reads the other rail
        assert!(collect(&job(BOTH), &values(1.2, 0.0), false, 1.2, 1.0).is_err());
    }

    #[test]
    fn transitions_are_divided_by_the_slew_derate() {
        // a 10 ps time between the thresholds is a 12.5 ps table slew at a derate of 0.8
        let result = merged(&collect(&job(BOTH), &values(0.0, 1.2), false, 1.2, 0.8).unwrap());
        assert!((result["rise_transition"] - 12.5e-12).abs() < 1e-24);
        assert!((result["fall_transition"] - 9e-12 / 0.8).abs() < 1e-24);
        assert_eq!(result["cell_rise"], 2e-11);
        assert!(collect(&job(BOTH), &values(0.0, 1.2), false, 1.2, 0.0).is_err());
    }

    #[test]
    fn non_positive_transition_fails() {
        for transition in [0.0, -1e-12] {
            let mut raw = values(0.0, 1.2);
            raw.get_mut(&(0, 1)).unwrap().insert("rise_transition".into(), transition);
            assert!(collect(&job(BOTH), &raw, false, 1.2, 1.0).unwrap_err().to_string().contains("rise_transition"));
        }
    }

    #[test]
    fn charge_of_the_wrong_sign_fails() {
        for (transient, name) in [(0, "rise_current"), (1, "fall_current")] {
            let mut raw = values(0.0, 1.2);
            let current = raw.get_mut(&(0, transient)).unwrap().get_mut(name).unwrap();
            *current = -*current;
            assert!(collect(&job(BOTH), &raw, false, 1.2, 1.0).unwrap_err().to_string().contains("wrong sign"), "{}", name);
        }
    }

    #[test]
    fn missing_run_fails() {
        assert!(collect(&job(BOTH), &Transients::new(), false, 1.2, 1.0).is_err());
        let mut raw = values(0.0, 1.2);
        raw.remove(&(0, 1));
        assert!(collect(&job(BOTH), &raw, false, 1.2, 1.0).unwrap_err().to_string().contains("falling input"));
    }

    #[test]
    fn missing_value_fails() {
        let mut raw = values(0.0, 1.2);
        raw.get_mut(&(0, 0)).unwrap().remove("fall_transition");
        let error = collect(&job(BOTH), &raw, false, 1.2, 1.0).unwrap_err().to_string();
        assert!(error.contains("fall_transition"), "{}", error);
    }

    #[test]
    fn extra_run_or_transient_fails() {
        let mut raw = values(0.0, 1.2);
        let first = raw[&(0, 0)].clone();
        raw.insert((7, 0), first);
        assert!(collect(&job(BOTH), &raw, false, 1.2, 1.0).is_err());
        assert!(collect(&job([true, false]), &values(0.0, 1.2), false, 1.2, 1.0).unwrap_err().to_string().contains("does not simulate"));
    }

    #[test]
    fn one_transient_is_checked_alone() {
        // the falling input's output has not settled, but that transient did not run
        let mut raw = values(0.0, 0.5);
        raw.remove(&(0, 1));
        let result = collect(&job([true, false]), &raw, false, 1.2, 1.0).unwrap();
        assert!(result.runs[&0][1].is_none());
        assert_eq!(merged(&result).len(), 4);
        assert!(collect(&job([false, false]), &Transients::new(), false, 1.2, 1.0).is_err());
    }

    fn folder(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("lavfwatch-pool-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn parsed(written: &[&str], tagged: &[(usize, usize)]) -> ngspice::Parsed {
        let mut parsed = ngspice::Parsed::default();
        parsed.written = written.iter().map(|name| name.to_string()).collect();
        for id in tagged {
            parsed.transients.insert(*id, RunValues::from([("rise_current".to_string(), -1e-15)]));
        }
        parsed
    }

    #[test]
    fn waveform_files_and_tags_come_in_pairs() {
        let dir = folder("pairs");
        let measured: Transients = parsed(&[], &[(0, 0), (0, 1)]).transients;
        check_waves(&dir, &parsed(&["wave.0.0", "wave.0.1"], &[(0, 0), (0, 1)]), &measured).unwrap();

        // a written file with no tag, and a tag with no file
        let error = check_waves(&dir, &parsed(&["wave.0.0", "wave.0.1", "wave.1.0"], &[(0, 0), (0, 1)]), &measured).unwrap_err().to_string();
        assert!(error.contains("wave.1.0"), "{}", error);
        let error = check_waves(&dir, &parsed(&["wave.0.0"], &[(0, 0), (0, 1)]), &measured).unwrap_err().to_string();
        assert!(error.contains("wave.0.1"), "{}", error);
        assert!(check_waves(&dir, &parsed(&["wave.0.0", "wave.0.0", "wave.0.1"], &[(0, 0), (0, 1)]), &measured).is_err());

        // a file left in the folder at the end of the job
        std::fs::write(dir.join("wave.3.1"), "").unwrap();
        let error = check_waves(&dir, &parsed(&["wave.0.0", "wave.0.1"], &[(0, 0), (0, 1)]), &measured).unwrap_err().to_string();
        assert!(error.contains("wave.3.1") && error.contains("no result line"), "{}", error);
        clear_waves(&dir).unwrap();
        assert!(waves_in(&dir).unwrap().is_empty());
        std::fs::remove_dir_all(&dir).ok();
    }
}
