use anyhow::Result;

use crate::simulate::job::Job;
use crate::simulate::plan::{Planner, Point, Store, What};
use crate::simulate::pool::{JobTime, Pool};

fn transients(job: &Job) -> usize {
    job.runs.iter().map(|run| run.transients.iter().filter(|on| **on).count()).sum()
}

/// The pool and the store of one characterisation: each call simulates what its
/// needs ask for and the store does not hold yet, probes first.
pub struct Bench<'a> {
    pub pool: Pool<'a>,
    pub planner: Planner<'a>,
    pub store: Store,
    pub pass: usize,
    pub times: Vec<JobTime>,
    /// transients answered by the cache
    pub cached: usize,
    /// called after every pass, with the stage, the store and the job times
    pub progress: Option<Box<dyn Fn(&str, &Store, &[JobTime]) -> Result<()> + 'a>>,
}

impl<'a> Bench<'a> {
    pub fn new(pool: Pool<'a>, planner: Planner<'a>) -> Bench<'a> {
        Bench { pool, planner, store: Store::default(), pass: 0, times: Vec::new(), cached: 0, progress: None }
    }

    pub fn ensure(&mut self, stage: &str, needs: &[(Point, What)]) -> Result<()> {
        self.pass += 1;
        // a point off the nominal grid is probed after the corners of its nominal cell
        for round in 0..2 {
            let probes = self.planner.probe_jobs(needs, &self.store, &format!("probe{}.{}", self.pass, round))?;
            self.simulate(stage, "probe", probes)?;
        }
        let jobs = self.planner.run_jobs(needs, &self.store, &format!("runs{}", self.pass))?;
        self.simulate(stage, "table", jobs)?;
        if let Some(progress) = &self.progress {
            progress(stage, &self.store, &self.times)?;
        }
        Ok(())
    }

    fn simulate(&mut self, stage: &str, what: &str, jobs: Vec<Job>) -> Result<()> {
        if jobs.is_empty() {
            return Ok(());
        }
        let label = format!("{}: {} {} jobs", stage, jobs.len(), what);
        let (results, mut times) = self.pool.run(&jobs, &label)?;
        for time in times.iter_mut() {
            time.stage = format!("{}, {}", stage, what);
        }
        self.store.absorb(&self.planner, &jobs, &results)?;
        let simulated: usize = times.iter().map(|time| time.transients).sum();
        for time in &times {
            *self.store.transients.entry(time.cell.clone()).or_default() += time.transients;
        }
        self.cached += jobs.iter().map(transients).sum::<usize>() - simulated;
        for job in &jobs {
            *self.store.cached.entry(job.cell.clone()).or_default() += transients(job);
        }
        for time in &times {
            *self.store.cached.entry(time.cell.clone()).or_default() -= time.transients;
        }
        self.times.extend(times);
        Ok(())
    }
}

