use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};

use crate::cells::{Cell, Clusters, Sense};
use crate::estimate::grid::Grid;
use crate::simulate::deck::follows_input;
use crate::simulate::job::{Edge, Global, Job, JobResult, OutputEdge, Purpose, Run, BOTH, MAX_RUNS_PER_JOB, TRANSIENTS};
use crate::simulate::thresholds::{clear_stop, probe_edge, probe_edge_inside, table_edge, Thresholds};
use crate::units::NS;

/// Monte Carlo samples at each tested point.
pub const SAMPLES: usize = 200;

/// One simulated arc of one cell at one point of its slew and load axes.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub cell: String,
    pub arc: usize,
    /// ns
    pub slew: f64,
    /// pF
    pub load: f64,
}

/// Points are matched by their exact values, which every caller computes the same way.
pub type PointKey = (String, usize, u64, u64);

impl Point {
    pub fn new(cell: &str, arc: usize, slew: f64, load: f64) -> Point {
        Point { cell: cell.to_string(), arc, slew, load }
    }

    pub fn key(&self) -> PointKey {
        (self.cell.clone(), self.arc, self.slew.to_bits(), self.load.to_bits())
    }
}

/// Monte Carlo samples at the tail point of the estimator study.
pub const TAIL_SAMPLES: usize = 4000;

/// How the sigma of a point is estimated from its runs.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Estimator {
    /// one run a device stepped by its sigma
    Sensitivity,
    /// the arc's nmos and pmos clusters, each stepped as one device
    Cluster,
    /// all nmos and all pmos devices of the cell as the two clusters
    ClusterLiteral,
    /// the statistical design of experiments, 2n points on the principal axes
    Design,
}

impl Estimator {
    pub const ALL: [Estimator; 4] = [Estimator::Sensitivity, Estimator::Cluster, Estimator::ClusterLiteral, Estimator::Design];

    pub fn name(self) -> &'static str {
        match self {
            Estimator::Sensitivity => "sensitivity",
            Estimator::Cluster => "cluster",
            Estimator::ClusterLiteral => "cluster_literal",
            Estimator::Design => "doe",
        }
    }

    pub fn from_name(name: &str) -> Result<Estimator> {
        Estimator::ALL.into_iter().find(|estimator| estimator.name() == name).with_context(|| {
            let names: Vec<&str> = Estimator::ALL.iter().map(|estimator| estimator.name()).collect();
            format!("no estimator '{}'; the estimators are {}", name, names.join(", "))
        })
    }

    /// The runs of the estimator besides the nominal run, each with its transients, for
    /// a cell of `devices` devices. A cluster run holds the one transient whose
    /// clusters it steps.
    fn stepped(self, devices: usize, half_step: bool) -> Vec<(Purpose, [bool; 2])> {
        match self {
            Estimator::Sensitivity => (0..devices).map(|device| (Purpose::Sensitivity { device, half_step }, BOTH)).collect(),
            Estimator::Cluster | Estimator::ClusterLiteral => {
                let literal = self == Estimator::ClusterLiteral;
                let mut runs = Vec::new();
                for transient in TRANSIENTS {
                    let mut only = [false; 2];
                    only[transient] = true;
                    runs.extend([false, true].map(|pmos| (Purpose::Cluster { transient, pmos, literal, half_step }, only)));
                }
                runs
            }
            Estimator::Design => (0..devices).flat_map(|axis| [true, false].map(|plus| (Purpose::Design { axis, plus, half_step }, BOTH))).collect(),
        }
    }

    /// Runs a point for both output edges, the nominal run included, counting a run of
    /// one transient as half a run.
    pub fn runs_a_point(self, devices: usize) -> usize {
        let transients: usize = self.stepped(devices, false).iter().map(|(_, transients)| transients.iter().filter(|t| **t).count()).sum();
        1 + transients / 2
    }
}

/// Runs wanted at a point.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum What {
    /// one nominal run at the table step
    Nominal,
    /// the nominal run and the estimator's runs
    Sigma(Estimator),
    /// the nominal run, and the estimator's runs with only the transient that gives
    /// this output edge
    EdgeSigma(Estimator, OutputEdge),
    /// the same as Sigma at half the step
    HalfStep(Estimator),
    /// every sample of the population at half the step
    MonteCarlo,
    /// a nominal run and every sample of the tail population, at half the step or,
    /// finer, a quarter of it
    Tail { finer: bool },
    /// the nominal run and every member of the arc's clusters, traced or literal, stepped
    /// alone by its cluster's sigma, each in the transient of its clusters
    Members { literal: bool },
    /// the nominal run and the nominal run with one global condition stepped
    Global(Global),
}

impl What {
    /// The runs wanted on one arc of a cell, each with its transients.
    fn runs(self, cell: &Cell, arc: usize) -> Result<Vec<(Purpose, [bool; 2])>> {
        let devices = cell.devices.len();
        let follows = follows_input(cell, arc)?;
        Ok(match self {
            What::Nominal => vec![(Purpose::Nominal { half_step: false }, BOTH)],
            What::Sigma(estimator) | What::HalfStep(estimator) => {
                let half_step = matches!(self, What::HalfStep(_));
                std::iter::once((Purpose::Nominal { half_step }, BOTH)).chain(estimator.stepped(devices, half_step)).collect()
            }
            What::EdgeSigma(estimator, edge) => {
                let transient = edge.transient(follows);
                let mut only = [false; 2];
                only[transient] = true;
                std::iter::once((Purpose::Nominal { half_step: false }, BOTH))
                    .chain(estimator.stepped(devices, false).into_iter().filter(|(_, transients)| transients[transient]).map(|(purpose, _)| (purpose, only)))
                    .collect()
            }
            What::Global(global) => vec![(Purpose::Nominal { half_step: false }, BOTH), (Purpose::Global { global }, BOTH)],
            What::MonteCarlo => (0..SAMPLES).map(|sample| (Purpose::MonteCarlo { sample }, BOTH)).collect(),
            What::Tail { finer } => std::iter::once(Purpose::TailNominal { finer }).chain((0..TAIL_SAMPLES).map(|sample| Purpose::Tail { sample, finer })).map(|purpose| (purpose, BOTH)).collect(),
            What::Members { literal } => {
                let mut runs = vec![(Purpose::Nominal { half_step: false }, BOTH)];
                for transient in TRANSIENTS {
                    let mut only = [false; 2];
                    only[transient] = true;
                    let clusters = clusters_of(cell, arc, transient, literal)?;
                    for device in clusters.nmos.iter().chain(&clusters.pmos) {
                        runs.push((Purpose::Member { device: *device, transient, literal }, only));
                    }
                }
                runs
            }
        })
    }
}

pub type Values = BTreeMap<String, f64>;

/// The values of one run, by transient, and all of them in one map once both
/// transients are held.
#[derive(Default)]
struct Held {
    transients: [Option<Values>; 2],
    merged: Option<Values>,
}

/// Every probe and every measured transient of one characterisation, by point,
/// purpose and transient.
#[derive(Default)]
pub struct Store {
    edges: BTreeMap<PointKey, [Edge; 2]>,
    runs: BTreeMap<(PointKey, Purpose), Held>,
    /// transients simulated, by cell; transients answered by the cache are not counted
    pub transients: BTreeMap<String, usize>,
    /// transients answered by the cache, by cell
    pub cached: BTreeMap<String, usize>,
}

/// Cells, their populations and the limits a plan works within.
pub struct Planner<'a> {
    pub cells: &'a BTreeMap<String, Cell>,
    pub populations: &'a BTreeMap<String, Vec<Vec<f64>>>,
    pub thresholds: Thresholds,
    pub max_runs: usize,
    /// workers the jobs are shared among
    pub workers: usize,
    /// the estimator of the written sigma
    pub estimator: Estimator,
    /// the tail populations of the estimator study, by cell; empty unless it runs
    pub tail: BTreeMap<String, Vec<Vec<f64>>>,
}

impl Store {
    /// Values of both transients of a run, in one map; None unless both are held.
    pub fn values(&self, point: &Point, purpose: Purpose) -> Option<&Values> {
        self.runs.get(&(point.key(), purpose))?.merged.as_ref()
    }

    /// Values of one transient of a run: 0 where the input rises, 1 where it falls.
    pub fn transient_values(&self, point: &Point, purpose: Purpose, transient: usize) -> Option<&Values> {
        self.runs.get(&(point.key(), purpose))?.transients.get(transient)?.as_ref()
    }

    /// Files the values of both transients of one run in one map, for a bench that
    /// measures without ngspice; each transient reads the whole map.
    pub fn insert(&mut self, point: &Point, purpose: Purpose, values: Values) {
        let transients = [Some(values.clone()), Some(values.clone())];
        self.runs.insert((point.key(), purpose), Held { transients, merged: Some(values) });
    }

    /// Files the values of one transient. A transient that is held already fails.
    pub fn insert_transient(&mut self, point: &Point, purpose: Purpose, transient: usize, values: Values) -> Result<()> {
        if transient > 1 {
            bail!("a run has transients 0 and 1, not {}", transient);
        }
        let held = self.runs.entry((point.key(), purpose)).or_default();
        if held.transients[transient].replace(values).is_some() {
            bail!("{} transient {} was simulated twice", purpose.describe(point.slew, point.load), transient);
        }
        if let [Some(rising), Some(falling)] = &held.transients {
            let mut merged = rising.clone();
            for (name, value) in falling {
                if merged.insert(name.clone(), *value).is_some() {
                    bail!("{}: both transients give {}", purpose.describe(point.slew, point.load), name);
                }
            }
            held.merged = Some(merged);
        }
        Ok(())
    }

    pub fn edges(&self, point: &Point) -> Option<&[Edge; 2]> {
        self.edges.get(&point.key())
    }

    /// The transients of a run that are not held yet, of those asked for.
    fn missing(&self, point: &Point, purpose: Purpose, wanted: [bool; 2]) -> [bool; 2] {
        let held = self.runs.get(&(point.key(), purpose));
        let mut missing = wanted;
        for transient in TRANSIENTS {
            if held.is_some_and(|held| held.transients[transient].is_some()) {
                missing[transient] = false;
            }
        }
        missing
    }

    fn has(&self, point: &Point, what: What, cell: &Cell) -> Result<bool> {
        Ok(what.runs(cell, point.arc)?.into_iter().all(|(purpose, wanted)| self.missing(point, purpose, wanted) == [false, false]))
    }

    /// Files the results of finished jobs: probes set the edges of their point.
    pub fn absorb(&mut self, planner: &Planner, jobs: &[Job], results: &BTreeMap<String, JobResult>) -> Result<()> {
        for job in jobs {
            let cell = planner.cells.get(&job.cell).with_context(|| format!("job {} names unknown cell {}", job.id, job.cell))?;
            let result = results.get(&job.id).with_context(|| format!("job {} has no result", job.id))?;
            if result.job != job.id {
                bail!("the result filed for job {} belongs to job {}", job.id, result.job);
            }
            for run in &job.runs {
                let place = || format!("job {} run {} ({})", job.id, run.id, run.purpose.describe(run.slew, run.load));
                let transients = result.runs.get(&run.id).with_context(|| format!("{} has no result", place()))?;
                let point = Point::new(&job.cell, job.arc, run.slew, run.load);
                if run.purpose == Purpose::Probe {
                    if run.transients != BOTH {
                        bail!("{}: a probe runs both transients", place());
                    }
                    let values = result.values(run.id).expect("the run has a result");
                    let edges = edges_from_probe(cell, job.arc, run.slew, &values, &planner.thresholds).with_context(place)?;
                    self.edges.insert(point.key(), edges);
                    continue;
                }
                for transient in TRANSIENTS {
                    match (&transients[transient], run.transients[transient]) {
                        (Some(values), true) => self.insert_transient(&point, run.purpose, transient, values.clone()).with_context(place)?,
                        (None, false) => {}
                        (Some(_), false) => bail!("{}: transient {} has a result but was not simulated", place(), transient),
                        (None, true) => bail!("{}: transient {} has no result", place(), transient),
                    }
                }
            }
        }
        Ok(())
    }
}

/// Step and stop time of both transients of a point, from its probe run.
pub fn edges_from_probe(cell: &Cell, arc: usize, slew: f64, values: &Values, thresholds: &Thresholds) -> Result<[Edge; 2]> {
    let arc = cell.arcs.get(arc).with_context(|| format!("{} has no arc {}", cell.name, arc))?;
    let output_rises_first = match arc.sense {
        Sense::PositiveUnate => true,
        Sense::NegativeUnate => false,
        Sense::NonUnate => bail!("{}: a simulated arc must have one sense", cell.name),
    };
    let get = |name: &str| values.get(name).copied().with_context(|| format!("the probe printed no {}", name));
    let mut edges = Vec::new();
    for (input_rises, output_rises) in [(true, output_rises_first), (false, !output_rises_first)] {
        let edge = if output_rises { "rise" } else { "fall" };
        let transition = get(&format!("{}_transition", edge))? * thresholds.slew_derate;
        let settled = get(&format!("{}_settle", edge))?;
        edges.push(table_edge(thresholds.full_ramp(slew, input_rises), transition, settled)?);
    }
    Ok([edges[0], edges[1]])
}

impl<'a> Planner<'a> {
    /// A planner for the sensitivity estimator and no tail population.
    pub fn new(cells: &'a BTreeMap<String, Cell>, populations: &'a BTreeMap<String, Vec<Vec<f64>>>, thresholds: Thresholds, max_runs: usize, workers: usize) -> Planner<'a> {
        Planner { cells, populations, thresholds, max_runs, workers, estimator: Estimator::Sensitivity, tail: BTreeMap::new() }
    }

    fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells.get(name).with_context(|| format!("no cell {} in the plan", name))
    }

    /// Edges of a point inside a grid cell from the probes of the cell's four corners:
    /// the shortest step and the latest stop of each edge. The output's transition and
    /// settling time grow with slew and load, so the corners bound the point. Returns
    /// false when a corner has no probe yet.
    pub fn edges_from_corners(&self, store: &mut Store, point: &Point, corners: &[(f64, f64); 4]) -> Result<bool> {
        if store.edges(point).is_some() {
            return Ok(true);
        }
        let mut found = Vec::new();
        for (slew, load) in corners {
            match store.edges(&Point::new(&point.cell, point.arc, *slew, *load)) {
                Some(edges) => found.push(*edges),
                None => return Ok(false),
            }
        }
        let mut edges = [Edge { step: f64::INFINITY, stop: 0.0 }; 2];
        for (index, edge) in edges.iter_mut().enumerate() {
            let step = found.iter().map(|corner| corner[index].step).fold(f64::INFINITY, f64::min);
            let stop = found.iter().map(|corner| corner[index].stop).fold(0.0, f64::max);
            let ramp = self.thresholds.full_ramp(point.slew, index == 0);
            if !(step > 0.0 && step.is_finite() && stop > 0.0) {
                bail!("{} arc {}: the corners of {} ns, {} pF give no step", point.cell, point.arc, point.slew, point.load);
            }
            *edge = Edge { step, stop: clear_stop(ramp, stop, step) };
        }
        store.edges.insert(point.key(), edges);
        Ok(true)
    }

    /// A probe run at every point that has none yet. A point off the nominal grid takes
    /// its probe's stop from the probes of the corners of the nominal grid cell that
    /// holds it, so those corners are probed first: a point whose corners have no probe
    /// yet gives its corners' probes in this pass and its own in the next.
    pub fn probe_jobs(&self, needs: &[(Point, What)], store: &Store, tag: &str) -> Result<Vec<Job>> {
        let mut seen = BTreeSet::new();
        let mut runs: BTreeMap<(String, usize), Vec<Run>> = BTreeMap::new();
        let mut wanted: Vec<(Point, Option<[(f64, f64); 4]>)> = Vec::new();
        for (point, _) in needs {
            if store.edges(point).is_some() || !seen.insert(point.key()) {
                continue;
            }
            let cell = self.cell(&point.cell)?;
            let corners = nominal_corners(cell, point)?;
            let missing: Vec<Point> = corners.iter().flatten().map(|(slew, load)| Point::new(&point.cell, point.arc, *slew, *load)).filter(|corner| store.edges(corner).is_none()).collect();
            if missing.is_empty() {
                wanted.push((point.clone(), corners));
            }
            for corner in missing {
                if seen.insert(corner.key()) {
                    wanted.push((corner, None));
                }
            }
        }
        for (point, corners) in wanted {
            let cell = self.cell(&point.cell)?;
            let largest_kit_load = *cell.kit_loads.last().with_context(|| format!("{} has no kit load index", cell.name))?;
            if !(largest_kit_load > 0.0) {
                bail!("{} has no positive kit load index", cell.name);
            }
            let mut edges = [Edge { step: 0.0, stop: 0.0 }; 2];
            for (index, edge) in edges.iter_mut().enumerate() {
                let ramp = self.thresholds.full_ramp(point.slew, index == 0);
                *edge = match corners {
                    None => probe_edge(ramp, point.load, largest_kit_load),
                    Some(corners) => {
                        let mut stops = Vec::new();
                        for (slew, load) in corners {
                            let corner = store.edges(&Point::new(&point.cell, point.arc, slew, load)).with_context(|| format!("{} arc {}: a nominal corner of {} ns, {} pF has no probe", point.cell, point.arc, point.slew, point.load))?;
                            stops.push(corner[index].stop);
                        }
                        probe_edge_inside(ramp, point.load, largest_kit_load, &stops).with_context(|| format!("{} arc {} at {} ns, {} pF", point.cell, point.arc, point.slew, point.load))?
                    }
                };
            }
            runs.entry((point.cell.clone(), point.arc)).or_default().push(Run {
                id: 0,
                purpose: Purpose::Probe,
                slew: point.slew,
                load: point.load,
                shifts: vec![0.0; cell.devices.len()],
                edges,
                transients: BOTH,
            });
        }
        self.chunk(runs, tag)
    }

    /// Every run that the needs ask for and the store does not hold, on the edges of
    /// each point's probe. The transients that several needs ask of one run are
    /// simulated in one run, which holds those still missing.
    pub fn run_jobs(&self, needs: &[(Point, What)], store: &Store, tag: &str) -> Result<Vec<Job>> {
        let mut order = Vec::new();
        let mut wanted: BTreeMap<(PointKey, Purpose), (Point, [bool; 2])> = BTreeMap::new();
        for (point, what) in needs {
            let cell = self.cell(&point.cell)?;
            if store.has(point, *what, cell)? {
                continue;
            }
            for (purpose, transients) in what.runs(cell, point.arc)? {
                let missing = store.missing(point, purpose, transients);
                if missing == [false, false] {
                    continue;
                }
                let entry = wanted.entry((point.key(), purpose)).or_insert_with(|| {
                    order.push((point.key(), purpose));
                    (point.clone(), [false; 2])
                });
                for transient in TRANSIENTS {
                    entry.1[transient] |= missing[transient];
                }
            }
        }
        let mut runs: BTreeMap<(String, usize), Vec<Run>> = BTreeMap::new();
        for key in order {
            let (point, transients) = &wanted[&key];
            let purpose = key.1;
            let cell = self.cell(&point.cell)?;
            let edges = store
                .edges(point)
                .with_context(|| format!("{} arc {}: no probe at {} ns, {} pF", cell.name, point.arc, point.slew, point.load))?;
            let (shifts, scale) = self.shifts(cell, point.arc, purpose)?;
            let edges = edges.map(|edge| Edge { step: edge.step * scale, stop: edge.stop });
            runs.entry((point.cell.clone(), point.arc)).or_default().push(Run {
                id: 0,
                purpose,
                slew: point.slew,
                load: point.load,
                shifts,
                edges,
                transients: *transients,
            });
        }
        self.chunk(runs, tag)
    }

    /// Gate shifts of a run on an arc, volts, and the share of the table step it runs at.
    fn shifts(&self, cell: &Cell, arc: usize, purpose: Purpose) -> Result<(Vec<f64>, f64)> {
        let n = cell.devices.len();
        let share = |half_step: bool| if half_step { 0.5 } else { 1.0 };
        let sample_shifts = |population: Option<&Vec<Vec<f64>>>, count: usize, sample: usize| -> Result<Vec<f64>> {
            let population = population.with_context(|| format!("{} has no population of {} samples", cell.name, count))?;
            if population.len() != count {
                bail!("{}: population holds {} samples, not {}", cell.name, population.len(), count);
            }
            let row = &population[sample];
            if row.len() != n {
                bail!("{}: population row {} has {} values for {} devices", cell.name, sample, row.len(), n);
            }
            Ok(row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect())
        };
        Ok(match purpose {
            Purpose::Probe => (vec![0.0; n], 1.0),
            Purpose::Nominal { half_step } => (vec![0.0; n], share(half_step)),
            Purpose::Sensitivity { device, half_step } => {
                let stepped = cell.devices.get(device).with_context(|| format!("{} has no device {}", cell.name, device))?;
                if !(stepped.sigma > 0.0) {
                    bail!("{} device {} has no positive sigma", cell.name, stepped.name);
                }
                let mut shifts = vec![0.0; n];
                shifts[device] = stepped.sigma;
                (shifts, share(half_step))
            }
            Purpose::MonteCarlo { sample } => (sample_shifts(self.populations.get(&cell.name), SAMPLES, sample)?, 0.5),
            Purpose::Tail { sample, finer } => (sample_shifts(self.tail.get(&cell.name), TAIL_SAMPLES, sample)?, if finer { 0.25 } else { 0.5 }),
            Purpose::TailNominal { finer } => (vec![0.0; n], if finer { 0.25 } else { 0.5 }),
            Purpose::Member { device, transient, literal } => (member_shifts(cell, arc, device, transient, literal)?, 1.0),
            Purpose::Cluster { transient, pmos, literal, half_step } => (cluster_shifts(cell, arc, transient, pmos, literal)?, share(half_step)),
            Purpose::Design { axis, plus, half_step } => (crate::estimate::estimators::design_point(cell, axis, plus)?, share(half_step)),
            Purpose::Global { .. } => (vec![0.0; n], 1.0),
        })
    }

    fn chunk(&self, runs: BTreeMap<(String, usize), Vec<Run>>, tag: &str) -> Result<Vec<Job>> {
        if self.max_runs == 0 || self.max_runs > MAX_RUNS_PER_JOB {
            bail!("a job holds 1 to {} runs, not {}", MAX_RUNS_PER_JOB, self.max_runs);
        }
        // two jobs a worker at least, so that no worker waits on one long job
        let total: usize = runs.values().map(Vec::len).sum();
        let size = total.div_ceil(2 * self.workers.max(1)).clamp(1, self.max_runs);
        let mut jobs = Vec::new();
        for ((cell, arc), runs) in runs {
            // a deck sets one supply, temperature and corner for all its runs
            let mut groups: BTreeMap<Option<Global>, Vec<Run>> = BTreeMap::new();
            for run in runs {
                groups.entry(run.purpose.global()).or_default().push(run);
            }
            for (global, runs) in groups {
                let group = global.map(|global| format!("{}.", global.name())).unwrap_or_default();
                for (part, block) in runs.chunks(size).enumerate() {
                    jobs.push(Job {
                        id: format!("{}.arc{}.{}.{}{}", cell, arc, tag, group, part),
                        cell: cell.clone(),
                        arc,
                        runs: block.iter().enumerate().map(|(id, run)| Run { id, ..run.clone() }).collect(),
                    });
                }
            }
        }
        Ok(jobs)
    }
}

/// The clusters of an arc while its input rises (transient 0) or falls (1), or the
/// cell's literal clusters.
pub fn clusters_of(cell: &Cell, arc: usize, transient: usize, literal: bool) -> Result<&Clusters> {
    if literal {
        return Ok(&cell.literal);
    }
    cell.clusters.get(arc).and_then(|both| both.get(transient)).with_context(|| format!("{} has no clusters for arc {} transient {}", cell.name, arc, transient))
}

/// Gate shifts that step every device of an arc's nmos or pmos cluster by the
/// cluster's sigma.
pub fn cluster_shifts(cell: &Cell, arc: usize, transient: usize, pmos: bool, literal: bool) -> Result<Vec<f64>> {
    let clusters = clusters_of(cell, arc, transient, literal)?;
    let (members, sigma) = if pmos { (&clusters.pmos, clusters.pmos_sigma) } else { (&clusters.nmos, clusters.nmos_sigma) };
    let kind = if pmos { "pmos" } else { "nmos" };
    if members.is_empty() || !(sigma > 0.0) {
        bail!("{} arc {}: the {} cluster has {} devices and sigma {} V", cell.name, arc, kind, members.len(), sigma);
    }
    let mut shifts = vec![0.0; cell.devices.len()];
    for member in members {
        *shifts.get_mut(*member).with_context(|| format!("{} arc {}: the {} cluster names device {}", cell.name, arc, kind, member))? = sigma;
    }
    Ok(shifts)
}

/// Gate shifts that step one member of an arc's cluster alone by the cluster's sigma.
pub fn member_shifts(cell: &Cell, arc: usize, device: usize, transient: usize, literal: bool) -> Result<Vec<f64>> {
    let clusters = clusters_of(cell, arc, transient, literal)?;
    let sigma = if clusters.nmos.contains(&device) {
        clusters.nmos_sigma
    } else if clusters.pmos.contains(&device) {
        clusters.pmos_sigma
    } else {
        bail!("{} arc {}: device {} is in neither cluster of transient {}", cell.name, arc, device, transient);
    };
    if !(sigma > 0.0) {
        bail!("{} arc {}: the cluster of device {} has sigma {} V", cell.name, arc, device, sigma);
    }
    let mut shifts = vec![0.0; cell.devices.len()];
    shifts[device] = sigma;
    Ok(shifts)
}

/// The corners of the nominal grid cell that holds a point off the nominal grid, or
/// None for a nominal entry. A point on the edge of two cells takes the one with the
/// smaller values.
fn nominal_corners(cell: &Cell, point: &Point) -> Result<Option<[(f64, f64); 4]>> {
    if cell.slews.contains(&point.slew) && cell.loads.contains(&point.load) {
        return Ok(None);
    }
    let nominal = Grid { slews: cell.slews.clone(), loads: cell.loads.clone() };
    let holder = nominal.cell_of(point.slew, point.load).with_context(|| format!("{} arc {}: the probe of a point outside the nominal grid", cell.name, point.arc))?;
    let [s0, s1] = holder.slews;
    let [l0, l1] = holder.loads;
    Ok(Some([(s0, l0), (s0, l1), (s1, l0), (s1, l1)]))
}

/// Seconds to ns, for the values of a run.
pub fn ns(values: &Values, name: &str) -> Result<f64> {
    let value = *values.get(name).with_context(|| format!("no value {}", name))?;
    if !value.is_finite() {
        bail!("{} = {} is not finite", name, value);
    }
    Ok(value / NS)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::thresholds::START;

    fn setup() -> (BTreeMap<String, Cell>, BTreeMap<String, Vec<Vec<f64>>>, Thresholds) {
        let cell = crate::cells::testing::inverter(vec![0.01, 0.02, 0.04], vec![0.001, 0.002]);
        let population: Vec<Vec<f64>> = (0..SAMPLES).map(|s| vec![1.0 - s as f64 * 0.01, 0.5]).collect();
        let thresholds = Thresholds::kit();
        (BTreeMap::from([(cell.name.clone(), cell.clone())]), BTreeMap::from([(cell.name.clone(), population)]), thresholds)
    }

    fn probed(store: &mut Store, point: &Point, step: f64) {
        store.edges.insert(point.key(), [Edge { step, stop: 1e-9 }, Edge { step: step * 2.0, stop: 2e-9 }]);
    }

    fn runs(jobs: &[Job]) -> Vec<(Purpose, f64, f64, Vec<f64>, [Edge; 2])> {
        jobs.iter().flat_map(|job| job.runs.iter().map(|run| (run.purpose, run.slew, run.load, run.shifts.clone(), run.edges))).collect()
    }

    /// Each global condition is set for a whole deck, so its runs go into jobs of their
    /// own, at the table step and with no device shifted; the nominal run of the point
    /// is planned once.
    #[test]
    fn global_runs_get_jobs_of_their_own() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let points = [Point::new("unit_inv", 0, 0.02, 0.001), Point::new("unit_inv", 0, 0.04, 0.002)];
        let mut needs = Vec::new();
        for point in &points {
            probed(&mut store, point, 8e-12);
            for global in Global::ALL {
                needs.push((point.clone(), What::Global(global)));
            }
        }
        let jobs = planner.run_jobs(&needs, &store, "t").unwrap();
        let ids: Vec<&str> = jobs.iter().map(|job| job.id.as_str()).collect();
        assert_eq!(ids, ["unit_inv.arc0.t.0", "unit_inv.arc0.t.supply.0", "unit_inv.arc0.t.temperature.0", "unit_inv.arc0.t.corner.0"]);
        assert_eq!(jobs[0].global().unwrap(), None);
        assert_eq!(jobs[0].runs.len(), 2);
        for (job, global) in jobs[1..].iter().zip(Global::ALL) {
            assert_eq!(job.global().unwrap(), Some(global));
            assert_eq!(job.runs.len(), 2);
            for run in &job.runs {
                assert_eq!(run.shifts, [0.0, 0.0]);
                assert_eq!(run.edges[0], Edge { step: 8e-12, stop: 1e-9 });
            }
        }

        // a job that mixes conditions is refused
        let mut mixed = jobs[1].clone();
        mixed.runs[1].purpose = Purpose::Global { global: Global::Corner };
        assert!(mixed.global().is_err());
        mixed.runs[1].purpose = Purpose::Nominal { half_step: false };
        assert!(mixed.global().is_err());

        // once held, nothing is planned again
        for job in &jobs {
            for run in &job.runs {
                store.insert(&Point::new("unit_inv", 0, run.slew, run.load), run.purpose, Values::new());
            }
        }
        assert!(planner.run_jobs(&needs, &store, "t").unwrap().is_empty());
    }

    #[test]
    fn half_step_and_monte_carlo_runs_take_half_the_step() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        assert_eq!(cells.keys().next().unwrap(), "unit_inv");
        probed(&mut store, &point, 8e-12);
        let needs = [(point.clone(), What::Sigma(Estimator::Sensitivity)), (point.clone(), What::HalfStep(Estimator::Sensitivity)), (point.clone(), What::MonteCarlo)];
        let jobs = planner.run_jobs(&needs, &store, "t").unwrap();
        let all = runs(&jobs);
        assert_eq!(all.len(), 3 + 3 + SAMPLES);
        for (purpose, _, _, shifts, edges) in &all {
            let half = matches!(purpose, Purpose::MonteCarlo { .. } | Purpose::Nominal { half_step: true } | Purpose::Sensitivity { half_step: true, .. });
            let scale = if half { 0.5 } else { 1.0 };
            assert_eq!(edges[0], Edge { step: 8e-12 * scale, stop: 1e-9 }, "{:?}", purpose);
            assert_eq!(edges[1], Edge { step: 16e-12 * scale, stop: 2e-9 }, "{:?}", purpose);
            if let Purpose::Sensitivity { device, .. } = purpose {
                let expected: Vec<f64> = (0..2).map(|d| if d == *device { cells["unit_inv"].devices[d].sigma } else { 0.0 }).collect();
                assert_eq!(shifts, &expected);
            }
            if let Purpose::MonteCarlo { sample } = purpose {
                let cell = &cells["unit_inv"];
                assert_eq!(shifts, &vec![(1.0 - *sample as f64 * 0.01) * cell.devices[0].sigma, 0.5 * cell.devices[1].sigma]);
            }
        }
    }

    #[test]
    fn runs_without_a_probe_fail_and_probes_are_planned_once() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        let needs = [(point.clone(), What::Sigma(Estimator::Sensitivity)), (point.clone(), What::MonteCarlo)];
        assert!(planner.run_jobs(&needs, &store, "t").is_err());
        let probes = planner.probe_jobs(&needs, &store, "p").unwrap();
        assert_eq!(runs(&probes).len(), 1);
        assert_eq!(probes[0].runs[0].purpose, Purpose::Probe);
        // the probe steps follow the input ramp: 0.02 ns is a 33.3 ps ramp
        assert!((probes[0].runs[0].edges[0].step - 0.02e-9 / 0.6 / 10.0).abs() < 1e-24);
        assert!(probes[0].runs[0].edges[0].stop > START);
        probed(&mut store, &point, 8e-12);
        assert!(planner.probe_jobs(&needs, &store, "p").unwrap().is_empty());
    }

    #[test]
    fn a_probe_off_the_nominal_grid_waits_for_its_corners_and_runs_twice_the_latest() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let point = Point::new("unit_inv", 0, 0.015, 0.0015);
        let corners = [(0.01, 0.001), (0.01, 0.002), (0.02, 0.001), (0.02, 0.002)];
        let needs = [(point.clone(), What::Sigma(Estimator::Sensitivity))];

        // first the four corners of the nominal cell, then the point
        let store = Store::default();
        let first = planner.probe_jobs(&needs, &store, "p").unwrap();
        let mut probed_at: Vec<(f64, f64)> = runs(&first).iter().map(|run| (run.1, run.2)).collect();
        probed_at.sort_by(|a, b| a.partial_cmp(b).unwrap());
        assert_eq!(probed_at, corners);

        // corner stops 0.4 to 1.0 ns and 1.0 to 0.4 ns, unequal, the latest on another corner for each edge
        for order in [false, true] {
            let mut store = Store::default();
            for (k, (slew, load)) in corners.iter().enumerate() {
                let k = if order { 3 - k } else { k } as f64;
                store.edges.insert(Point::new("unit_inv", 0, *slew, *load).key(), [Edge { step: 1e-12, stop: START + (0.4 + 0.2 * k) * 1e-9 }, Edge { step: 1e-12, stop: START + (1.0 - 0.2 * k) * 1e-9 }]);
            }
            let second = planner.probe_jobs(&needs, &store, "p").unwrap();
            let all = runs(&second);
            assert_eq!(all.len(), 1);
            assert_eq!((all[0].1, all[0].2), (0.015, 0.0015));
            for edge in all[0].4 {
                // twice the latest corner, 1.0 ns, unless the rule of the nominal probes is shorter
                let wide = probe_edge(thresholds.full_ramp(0.015, true), 0.0015, 0.002).stop;
                let bounded = (START + 2.0e-9).min(wide);
                assert!(edge.stop >= bounded && edge.stop <= bounded + 1.37 * edge.step, "{:?}", edge);
            }
        }

        // a nominal entry takes the rule of the nominal probes
        let entry = [(Point::new("unit_inv", 0, 0.02, 0.002), What::Sigma(Estimator::Sensitivity))];
        let probe = planner.probe_jobs(&entry, &Store::default(), "p").unwrap();
        assert_eq!(runs(&probe)[0].4[0], probe_edge(thresholds.full_ramp(0.02, true), 0.002, 0.002));

        // a point outside the nominal grid cannot be probed
        let outside = [(Point::new("unit_inv", 0, 0.05, 0.0015), What::Sigma(Estimator::Sensitivity))];
        assert!(planner.probe_jobs(&outside, &Store::default(), "p").is_err());
    }

    #[test]
    fn held_runs_are_not_planned_again() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        probed(&mut store, &point, 8e-12);
        store.insert(&point, Purpose::Nominal { half_step: false }, Values::new());
        let jobs = planner.run_jobs(&[(point.clone(), What::Sigma(Estimator::Sensitivity)), (point.clone(), What::Sigma(Estimator::Sensitivity))], &store, "t").unwrap();
        assert_eq!(runs(&jobs).iter().map(|run| run.0).collect::<Vec<_>>(), [Purpose::Sensitivity { device: 0, half_step: false }, Purpose::Sensitivity { device: 1, half_step: false }]);
    }

    #[test]
    fn job_split_leaves_every_run_unchanged() {
        let (cells, populations, thresholds) = setup();
        let mut store = Store::default();
        let mut needs = Vec::new();
        for slew in [0.01, 0.02, 0.04] {
            for load in [0.001, 0.002] {
                let point = Point::new("unit_inv", 0, slew, load);
                probed(&mut store, &point, slew * 1e-9 / 10.0);
                needs.push((point.clone(), What::Sigma(Estimator::Sensitivity)));
                needs.push((point, What::MonteCarlo));
            }
        }
        let plan = |max_runs: usize, workers: usize| {
            Planner::new(&cells, &populations, thresholds, max_runs, workers).run_jobs(&needs, &store, "t").unwrap()
        };
        let whole = plan(MAX_RUNS_PER_JOB, 1);
        assert_eq!(whole.len(), 4);
        assert!(whole.iter().all(|job| job.runs.len() <= MAX_RUNS_PER_JOB));
        assert_eq!(runs(&whole).len(), 6 * (3 + SAMPLES));
        let split = plan(97, 1);
        assert!(split.iter().all(|job| job.runs.len() <= 97));
        assert_eq!(runs(&whole), runs(&split));
        // 1218 runs over 4 workers: jobs of at most 153 runs
        let shared = plan(MAX_RUNS_PER_JOB, 4);
        assert!(shared.len() >= 8 && shared.iter().all(|job| job.runs.len() <= 153));
        assert_eq!(runs(&whole), runs(&shared));
    }

    #[test]
    fn edges_inside_a_cell_take_the_shortest_step_and_latest_stop_of_its_corners() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let corners = [(0.01, 0.001), (0.01, 0.002), (0.02, 0.001), (0.02, 0.002)];
        let inside = Point::new("unit_inv", 0, 0.015, 0.0015);
        // steps 1 to 4 ps and stops 0.4 to 1.0 ns, different for every corner and edge
        for (k, (slew, load)) in corners.iter().enumerate() {
            if k == 3 {
                assert!(!planner.edges_from_corners(&mut store, &inside, &corners).unwrap());
            }
            let corner = Point::new("unit_inv", 0, *slew, *load);
            let k = k as f64;
            store.edges.insert(corner.key(), [Edge { step: (4.0 - k) * 1e-12, stop: (0.4 + 0.1 * k) * 1e-9 }, Edge { step: (1.5 + k) * 1e-12, stop: (1.0 - 0.1 * k) * 1e-9 }]);
        }
        assert!(planner.edges_from_corners(&mut store, &inside, &corners).unwrap());
        let edges = store.edges(&inside).unwrap();
        assert_eq!((edges[0].step, edges[1].step), (1e-12, 1.5e-12));
        assert!(edges[0].stop >= 0.7e-9 && edges[0].stop <= 0.7e-9 + 1.37e-12, "{:?}", edges);
        assert!(edges[1].stop >= 1.0e-9 && edges[1].stop <= 1.0e-9 + 1.37 * 1.5e-12, "{:?}", edges);
    }

    #[test]
    fn job_size_limit() {
        let (cells, populations, thresholds) = setup();
        let store = Store::default();
        for max_runs in [0, MAX_RUNS_PER_JOB + 1] {
            let planner = Planner::new(&cells, &populations, thresholds, max_runs, 1);
            assert!(planner.probe_jobs(&[(Point::new("unit_inv", 0, 0.02, 0.001), What::Sigma(Estimator::Sensitivity))], &store, "p").is_err());
        }
    }

    /// The unit inverter and a positive_unate copy of it named unit_buf.
    fn both_senses() -> BTreeMap<String, Cell> {
        let (mut cells, _, _) = setup();
        let mut buffer = cells["unit_inv"].clone();
        buffer.name = "unit_buf".into();
        buffer.arcs[0].sense = Sense::PositiveUnate;
        cells.insert(buffer.name.clone(), buffer);
        cells
    }

    fn planned(planner: &Planner, store: &Store, needs: &[(Point, What)]) -> Vec<(Purpose, [bool; 2])> {
        planner.run_jobs(needs, store, "t").unwrap().iter().flat_map(|job| job.runs.iter().map(|run| (run.purpose, run.transients))).collect()
    }

    const NOMINAL: Purpose = Purpose::Nominal { half_step: false };

    fn stepped(device: usize) -> Purpose {
        Purpose::Sensitivity { device, half_step: false }
    }

    #[test]
    fn each_estimator_plans_its_runs_and_shifts() {
        let (mut cells, populations, thresholds) = setup();
        // give the inverter's falling input its own clusters, as a cell of two stages would
        let cell = cells.get_mut("unit_inv").unwrap();
        cell.clusters[0][1] = Clusters { nmos: vec![0], pmos: vec![1], nmos_sigma: 0.003, pmos_sigma: 0.001 };
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        probed(&mut store, &point, 8e-12);
        let shifts = |what: What| -> Vec<(Purpose, [bool; 2], Vec<f64>)> {
            planner.run_jobs(&[(point.clone(), what)], &store, "t").unwrap().iter().flat_map(|job| job.runs.iter().map(|run| (run.purpose, run.transients, run.shifts.clone()))).collect()
        };

        // clusters: one transient a run, each with the clusters of its transient
        let cluster = |transient, pmos| Purpose::Cluster { transient, pmos, literal: false, half_step: false };
        assert_eq!(
            shifts(What::Sigma(Estimator::Cluster)),
            [
                (NOMINAL, BOTH, vec![0.0, 0.0]),
                (cluster(0, false), [true, false], vec![0.004, 0.0]),
                (cluster(0, true), [true, false], vec![0.0, 0.002]),
                (cluster(1, false), [false, true], vec![0.003, 0.0]),
                (cluster(1, true), [false, true], vec![0.0, 0.001]),
            ]
        );
        // the inverter's output falls while its input rises
        assert_eq!(shifts(What::EdgeSigma(Estimator::Cluster, OutputEdge::Fall)).iter().map(|run| run.0).collect::<Vec<_>>(), [NOMINAL, cluster(0, false), cluster(0, true)]);
        assert_eq!(Estimator::Cluster.runs_a_point(2), 3);

        // members alone at their cluster's sigma
        let member = |device, transient| Purpose::Member { device, transient, literal: false };
        let members = shifts(What::Members { literal: false });
        assert_eq!(members[1..].iter().map(|run| (run.0, run.2.clone())).collect::<Vec<_>>(), [(member(0, 0), vec![0.004, 0.0]), (member(1, 0), vec![0.0, 0.002]), (member(0, 1), vec![0.003, 0.0]), (member(1, 1), vec![0.0, 0.001])]);
        assert!(member_shifts(&cells["unit_inv"], 0, 2, 0, false).is_err());

        // the design: 2n points at alpha sigma on one device, alpha = sqrt(2.5)
        let alpha = 2.5f64.sqrt();
        let design = shifts(What::Sigma(Estimator::Design));
        assert_eq!(design.len(), 5);
        assert_eq!(design[1].0, Purpose::Design { axis: 0, plus: true, half_step: false });
        assert_eq!(design[1].2, vec![alpha * 0.004, 0.0]);
        assert_eq!(design[4].2, vec![0.0, -alpha * 0.002]);
        assert_eq!(Estimator::Design.runs_a_point(2), 5);

        // the tail needs its own population
        assert!(planner.run_jobs(&[(point.clone(), What::Tail { finer: false })], &store, "t").is_err());
        let tail: Vec<Vec<f64>> = (0..TAIL_SAMPLES).map(|s| vec![(s as f64 / 2000.0) - 1.0, 0.25]).collect();
        let with_tail = Planner { tail: BTreeMap::from([("unit_inv".to_string(), tail)]), ..Planner::new(&cells, &populations, thresholds, 400, 1) };
        for (finer, share) in [(false, 0.5), (true, 0.25)] {
            let jobs = with_tail.run_jobs(&[(point.clone(), What::Tail { finer })], &store, "t").unwrap();
            let all = runs(&jobs);
            assert_eq!(all.len(), TAIL_SAMPLES + 1);
            assert_eq!((all[0].0, all[0].4[0].step), (Purpose::TailNominal { finer }, 8e-12 * share));
            assert_eq!((all[1].0, all[1].3.clone()), (Purpose::Tail { sample: 0, finer }, vec![-0.004, 0.0005]));
        }
    }

    #[test]
    fn nominal_need_plans_one_run_of_both_transients() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        probed(&mut store, &point, 8e-12);
        assert_eq!(planned(&planner, &store, &[(point, What::Nominal)]), [(NOMINAL, BOTH)]);
    }

    #[test]
    fn edge_sensitivity_steps_each_device_in_the_transient_of_that_edge() {
        let cells = both_senses();
        let (_, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        // the rising input makes the inverter's output fall and the buffer's rise
        let cases = [("unit_inv", OutputEdge::Rise, [false, true]), ("unit_inv", OutputEdge::Fall, [true, false]), ("unit_buf", OutputEdge::Rise, [true, false]), ("unit_buf", OutputEdge::Fall, [false, true])];
        for (cell, edge, only) in cases {
            let mut store = Store::default();
            let point = Point::new(cell, 0, 0.02, 0.001);
            probed(&mut store, &point, 8e-12);
            assert_eq!(planned(&planner, &store, &[(point, What::EdgeSigma(Estimator::Sensitivity, edge))]), [(NOMINAL, BOTH), (stepped(0), only), (stepped(1), only)], "{} {:?}", cell, edge);
        }
    }

    #[test]
    fn needs_of_one_run_are_planned_as_one_run_of_the_missing_transients() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        let mut store = Store::default();
        probed(&mut store, &point, 8e-12);

        // both edges of one point: one nominal run and one run a device, each of both transients
        let both_edges = [(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Rise)), (point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall))];
        assert_eq!(planned(&planner, &store, &both_edges), [(NOMINAL, BOTH), (stepped(0), BOTH), (stepped(1), BOTH)]);
        let mixed = [(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall)), (point.clone(), What::Nominal), (point.clone(), What::Sigma(Estimator::Sensitivity))];
        assert_eq!(planned(&planner, &store, &mixed), [(NOMINAL, BOTH), (stepped(0), BOTH), (stepped(1), BOTH)]);

        // a held transient is not simulated again
        store.insert_transient(&point, stepped(0), 0, Values::from([("cell_fall".to_string(), 1e-11)])).unwrap();
        store.insert_transient(&point, NOMINAL, 0, Values::from([("cell_fall".to_string(), 1e-11)])).unwrap();
        store.insert_transient(&point, NOMINAL, 1, Values::from([("cell_rise".to_string(), 1e-11)])).unwrap();
        assert_eq!(planned(&planner, &store, &[(point.clone(), What::Sigma(Estimator::Sensitivity))]), [(stepped(0), [false, true]), (stepped(1), BOTH)]);
        assert_eq!(planned(&planner, &store, &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall))]), [(stepped(1), [true, false])]);
        store.insert_transient(&point, stepped(1), 0, Values::new()).unwrap();
        assert!(planned(&planner, &store, &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall)), (point, What::Nominal)]).is_empty());
    }

    #[test]
    fn store_merges_both_transients_of_a_run() {
        let mut store = Store::default();
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        store.insert_transient(&point, NOMINAL, 1, Values::from([("cell_rise".to_string(), 2e-11)])).unwrap();
        assert!(store.values(&point, NOMINAL).is_none());
        assert_eq!(store.transient_values(&point, NOMINAL, 1).unwrap()["cell_rise"], 2e-11);
        assert!(store.transient_values(&point, NOMINAL, 0).is_none());
        assert!(store.transient_values(&point, NOMINAL, 2).is_none());
        store.insert_transient(&point, NOMINAL, 0, Values::from([("cell_fall".to_string(), 1e-11)])).unwrap();
        assert_eq!(store.values(&point, NOMINAL).unwrap(), &Values::from([("cell_fall".to_string(), 1e-11), ("cell_rise".to_string(), 2e-11)]));

        // a transient simulated twice, one that does not exist, and a name both give
        assert!(store.insert_transient(&point, NOMINAL, 0, Values::new()).unwrap_err().to_string().contains("twice"));
        assert!(store.insert_transient(&point, stepped(0), 2, Values::new()).is_err());
        store.insert_transient(&point, stepped(0), 0, Values::from([("cell_fall".to_string(), 1e-11)])).unwrap();
        assert!(store.insert_transient(&point, stepped(0), 1, Values::from([("cell_fall".to_string(), 1e-11)])).is_err());
    }

    fn one_run_job(transients: [bool; 2]) -> Job {
        Job {
            id: "unit_inv.arc0.t.0".into(),
            cell: "unit_inv".into(),
            arc: 0,
            runs: vec![Run { id: 0, purpose: stepped(1), slew: 0.02, load: 0.001, shifts: vec![0.0, 0.002], edges: [Edge { step: 1e-12, stop: 1e-9 }; 2], transients }],
        }
    }

    #[test]
    fn absorb_files_the_transients_that_ran() {
        let (cells, populations, thresholds) = setup();
        let planner = Planner::new(&cells, &populations, thresholds, 400, 1);
        let point = Point::new("unit_inv", 0, 0.02, 0.001);
        let rising = Values::from([("cell_fall".to_string(), 1e-11)]);
        let result = |runs: [Option<Values>; 2]| BTreeMap::from([("unit_inv.arc0.t.0".to_string(), JobResult { job: "unit_inv.arc0.t.0".into(), runs: BTreeMap::from([(0, runs)]) })]);

        let mut store = Store::default();
        store.absorb(&planner, &[one_run_job([true, false])], &result([Some(rising.clone()), None])).unwrap();
        assert_eq!(store.transient_values(&point, stepped(1), 0), Some(&rising));
        assert!(store.values(&point, stepped(1)).is_none());
        // the same transient again
        assert!(store.absorb(&planner, &[one_run_job([true, false])], &result([Some(rising.clone()), None])).is_err());

        // a result for a transient that did not run, and none for one that did
        let mut store = Store::default();
        assert!(store.absorb(&planner, &[one_run_job([true, false])], &result([Some(rising.clone()), Some(Values::new())])).is_err());
        assert!(store.absorb(&planner, &[one_run_job(BOTH)], &result([Some(rising), None])).is_err());
    }

    #[test]
    fn probe_sets_each_edge_from_its_own_output() {
        let (cells, _, thresholds) = setup();
        let cell = &cells["unit_inv"];
        assert_eq!(cell.arcs[0].sense, Sense::NegativeUnate);
        let values = Values::from([
            ("rise_transition".to_string(), 40e-12),
            ("fall_transition".to_string(), 20e-12),
            ("rise_settle".to_string(), 300e-12),
            ("fall_settle".to_string(), 200e-12),
        ]);
        // 0.6 ns slew, 1 ns ramp: the input rise makes the output fall
        let edges = edges_from_probe(cell, 0, 0.6, &values, &thresholds).unwrap();
        assert!((edges[0].step - 1e-12).abs() < 1e-24 && (edges[1].step - 2e-12).abs() < 1e-24, "{:?}", edges);
        let mut missing = values.clone();
        missing.remove("fall_settle");
        assert!(edges_from_probe(cell, 0, 0.6, &missing, &thresholds).is_err());
    }
}
