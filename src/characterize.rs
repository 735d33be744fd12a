use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cells::{self, Cell};
use crate::estimate::check::{Check, SigmaItem};
use crate::estimate::estimators::Estimating;
use crate::estimate::refine::{self, Start};
use crate::estimate::sigma_grid::SigmaGrid;
use crate::estimate::{self, arc_label, gates, sample, ArcTables, CellEstimates, KINDS};
use crate::files::{remove_if_present, write_atomic, RunLock};
use crate::kit::{self, Mismatch};
use crate::liberty;
use crate::paths;
use crate::simulate::job::{Global, CORNER_STEP, MAX_RUNS_PER_JOB};
use crate::simulate::bench::Bench;
use crate::simulate::cache::Cache;
use crate::simulate::plan::{Estimator, Planner, Point, Store, What, SAMPLES};
use crate::simulate::pool::{JobTime, Pool};
use crate::simulate::thresholds::Thresholds;
use crate::state::State;

#[derive(Clone)]
pub struct Options {
    pub cells: Vec<String>,
    pub jobs: usize,
    pub build: PathBuf,
    pub max_runs: usize,
    pub pending: PathBuf,
    pub skip_paths: bool,
    /// sigma grids and tested points to take as they are instead of refining them
    pub sigma_grid: Option<PathBuf>,
    /// sigma grids and tested points to start from and refine further
    pub handed_grid: Option<PathBuf>,
    /// simulate every run again instead of taking cached results
    pub no_cache: bool,
    /// the estimator of the written sigma
    pub estimator: Estimator,
}

impl Options {
    pub fn new(build: PathBuf) -> Options {
        Options {
            cells: Vec::new(),
            jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
            build,
            max_runs: MAX_RUNS_PER_JOB,
            pending: PathBuf::from("signoff/pending"),
            skip_paths: false,
            sigma_grid: None,
            handed_grid: None,
            no_cache: false,
            estimator: Estimator::Sensitivity,
        }
    }
}

#[derive(Serialize)]
struct StateRecord<'a> {
    state: &'a State,
    mismatch: &'a Mismatch,
    ngspice: String,
    fingerprint: &'a kit::fingerprint::Fingerprint,
}

#[derive(Serialize, Deserialize)]
pub struct CellCheck {
    pub cell: String,
    pub devices: Vec<(String, f64)>,
    pub population_hash: String,
    pub samples: usize,
    /// tested points (slew ns, load pF) of each simulated arc
    pub tested: Vec<(String, Vec<(f64, f64)>)>,
    pub items: Vec<SigmaItem>,
    pub pass: bool,
}

#[derive(Serialize, Deserialize)]
pub struct PlannedPath {
    pub chain: String,
    pub cells: Vec<String>,
    pub report: Option<paths::PathReport>,
}

/// The timed paths and the mapping route of a run, decided from its cells before any
/// simulation: a run whose cells make up no chain, or give Yosys no route, fails here.
pub fn plan_paths(cells: &BTreeMap<String, Cell>) -> Result<(Vec<&'static paths::Chain>, paths::MapRoute)> {
    let names: Vec<String> = cells.keys().cloned().collect();
    let chains = paths::chains_of(&names);
    if chains.is_empty() {
        let needs: Vec<String> = paths::CHAINS.iter().map(|chain| format!("{} ({})", chain.name, chain.cells().join(", "))).collect();
        bail!(
            "no timed path can be built from {}: each chain needs all of its cells, {}; characterise those cells too, or pass --no-paths",
            names.join(", "),
            needs.join("; ")
        );
    }
    for cell in cells.values() {
        if !chains.iter().any(|chain| chain.cells().contains(&cell.name.as_str())) {
            bail!("{} lies on no timed path; characterise it with the cells of a chain through it, or pass --no-paths", cell.name);
        }
    }
    for chain in &chains {
        for stage in chain.stages {
            let cell = &cells[stage.cell];
            let table = cell.truth.iter().find(|(pin, _)| pin == stage.output).map(|(_, table)| table);
            let table = table.with_context(|| format!("timed path {}: {} has no output {}", chain.name, stage.cell, stage.output))?;
            let mut side = Vec::new();
            for input in cell.inputs.iter().filter(|input| *input != stage.input) {
                let (_, level) = stage.tied.iter().find(|(pin, _)| pin == input).with_context(|| format!("timed path {}: {} input {} is not tied", chain.name, stage.cell, input))?;
                side.push((input.clone(), *level));
            }
            let sense = if stage.inverts { crate::cells::Sense::NegativeUnate } else { crate::cells::Sense::PositiveUnate };
            let arc = crate::cells::Arc { input: stage.input.to_string(), output: stage.output.to_string(), side, sense };
            crate::cells::logic::check_arc(&cell.inputs, table, &arc).with_context(|| format!("timed path {} at {}", chain.name, stage.cell))?;
        }
    }
    let logic: Vec<paths::LogicCell> = cells
        .values()
        .filter(|cell| cell.outputs.len() == 1)
        .map(|cell| paths::LogicCell {
            name: cell.name.clone(),
            area: cell.area,
            inputs: cell.inputs.clone(),
            output: cell.outputs[0].clone(),
            table: cell.truth[0].1.clone(),
        })
        .collect();
    let route = paths::choose_route(&logic).with_context(|| format!("Yosys cannot map onto {}; characterise more cells, or pass --no-paths", names.join(", ")))?;
    Ok((chains, route))
}

#[derive(Serialize, Deserialize)]
pub struct CheckReport {
    pub state: String,
    pub corner: String,
    /// the estimator of the Liberty sigma tables
    pub estimator: String,
    pub cells: Vec<CellCheck>,
    pub written: Vec<String>,
    pub left_out: Vec<String>,
    /// every chain planned for the run; one whose cells were not all written has no report
    pub paths: Vec<PlannedPath>,
    pub mapping: Option<paths::MapReport>,
}

pub fn ngspice_version() -> Result<String> {
    let output = std::process::Command::new("ngspice")
        .arg("--version")
        .output()
        .context("cannot run ngspice --version (is ngspice on PATH?)")?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find(|line| line.contains("ngspice-"))
        .context("ngspice --version printed no version line")?;
    Ok(line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
}

/// Cells and corners of the pending list, from rows of the form NAME:liberty:CELL/CORNER/present.
pub fn listed_cells(pending: &Path) -> Result<Vec<(String, String)>> {
    if !pending.exists() {
        return Ok(Vec::new());
    }
    let text = std::fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
    let mut cells = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let key = line.split_whitespace().next().unwrap_or("");
        let parts: Vec<&str> = key.split(':').collect();
        let place: Vec<&str> = parts.get(2).map(|item| item.split('/').collect()).unwrap_or_default();
        if parts.len() == 3 && parts[1] == "liberty" && place.len() == 3 && place[2] == "present" {
            cells.push((place[0].to_string(), place[1].to_string()));
        }
    }
    Ok(cells)
}

/// What a characterisation writes after state.json and cells.json; removed at its
/// start, so that a run stopped part way never leaves files of an earlier run beside
/// its own.
const RUN_OUTPUTS: [&str; 7] = ["check.json", "grid.json", "lib", "report", "results", "jobs", kit::corner_step::STEP_FILE];

pub fn characterize(state: &State, options: &Options) -> Result<CheckReport> {
    let run_dir = state.run_dir(&options.build);
    let _lock = RunLock::take(&run_dir)?;
    // a grid file given may lie in this run folder, which is cleared next
    let given = match (&options.sigma_grid, &options.handed_grid) {
        (Some(_), Some(_)) => bail!("a characterisation takes its sigma grids as they are or refines them further, not both"),
        (Some(path), None) | (None, Some(path)) => Some((path.clone(), refine::read_grid_file(path)?)),
        (None, None) => None,
    };
    for name in ["state.json", "cells.json"].iter().chain(RUN_OUTPUTS.iter()) {
        let path = run_dir.join(name);
        if path.is_dir() {
            std::fs::remove_dir_all(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        } else {
            remove_if_present(&path)?;
        }
    }

    // every later stage runs on the state's own kit tree
    let state = &kit::tree::prepare_kit(state, &options.build)?;

    // state
    let mismatch = kit::read_mismatch(&state.models_dir())?;
    let version = ngspice_version()?;
    let fingerprint = kit::fingerprint::fingerprint(state, &run_dir.join("fingerprint"))?;
    let cache = Cache::open(&options.build, state, &fingerprint, !options.no_cache)?;
    write_atomic(
        &run_dir.join("state.json"),
        &serde_json::to_string_pretty(&StateRecord { state, mismatch: &mismatch, ngspice: version, fingerprint: &fingerprint })?,
    )?;
    eprintln!(
        "lavfwatch: device sigma from {}:{} '{}' and {}:{} '{}'",
        mismatch.nmos.file.display(),
        mismatch.nmos.line,
        mismatch.nmos.text.trim(),
        mismatch.pmos.file.display(),
        mismatch.pmos.line,
        mismatch.pmos.text.trim()
    );

    // cells
    let names = if options.cells.is_empty() { state.cells.clone() } else { options.cells.clone() };
    let mut cells = BTreeMap::new();
    for name in &names {
        let cell = cells::build_cell(state, name, &run_dir.join("cells").join(name))
            .with_context(|| format!("cell {} of state {}", name, state.name))?;
        cells.insert(name.clone(), cell);
    }
    write_atomic(&run_dir.join("cells.json"), &serde_json::to_string_pretty(&cells)?)?;
    let planned = if options.skip_paths { Vec::new() } else { plan_paths(&cells)?.0 };
    for chain in &planned {
        eprintln!("lavfwatch: timed path {} through {}", chain.name, chain.cells().join(", "));
    }
    let mut populations = BTreeMap::new();
    for cell in cells.values() {
        let devices: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        populations.insert(cell.name.clone(), sample::population(&cell.name, &devices, SAMPLES)?);
    }

    let header = kit::read_liberty_header(&state.header_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;

    // the corner section stepped by the corner sensitivity's step, loading the same
    // model files from the state's kit tree as the kit's own section
    let corner_step = kit::corner_step::write_corner_step(state, CORNER_STEP, &run_dir)?.text;
    let start = match given {
        Some((path, file)) => {
            let file = refine::grids_for(&file, &path, &cells)?;
            if options.sigma_grid.is_some() {
                Start::Given(file)
            } else {
                Start::Handed(file)
            }
        }
        None => Start::Nominal,
    };
    std::fs::create_dir_all(run_dir.join("jobs"))?;
    let mut bench = Bench::new(
        Pool { state, cells: &cells, thresholds, run_dir: run_dir.clone(), workers: options.jobs, cache: Some(&cache), corner_step: Some(&corner_step) },
        Planner { estimator: options.estimator, ..Planner::new(&cells, &populations, thresholds, options.max_runs, options.jobs) },
    );
    let begun = std::time::Instant::now();
    let progress_dir = run_dir.clone();
    let workers = options.jobs;
    bench.progress = Some(Box::new(move |stage: &str, store: &Store, times: &[JobTime]| {
        write_benchmark(&progress_dir, stage, store, times, begun.elapsed().as_secs_f64(), workers)
    }));

    // sigma grids
    let mut grids = refine::sigma_grids(&mut bench, &cells, &start)?;
    // nominal refinement: every cell of the grid whose nominal centre misses is split;
    // a grid taken as it is was refined by the run that decided it
    if !matches!(start, Start::Given(_)) {
        refine::nominal_grids(&mut bench, &cells, &mut grids)?;
    }
    write_atomic(&run_dir.join("grid.json"), &serde_json::to_string_pretty(&grids)?)?;

    // supply, temperature and corner sensitivities at every nominal entry
    let mut needs = Vec::new();
    for cell in cells.values() {
        for (index, arc) in cell.arcs.iter().enumerate() {
            let input = grids[&cell.name].inputs.get(&arc.input).with_context(|| format!("{}: input {} has no sigma grid", cell.name, arc.input))?;
            for slew in &input.sigma.grid.slews {
                for load in &input.sigma.grid.loads {
                    for global in Global::ALL {
                        needs.push((Point::new(&cell.name, index, *slew, *load), What::Global(global)));
                    }
                }
            }
        }
    }
    bench.ensure("global sensitivities", &needs)?;

    // unseen points, and the inside and last-interval points
    let decide = !start.tested_given();
    let mut needs = Vec::new();
    for cell in cells.values() {
        needs.extend(gates::unseen_needs(cell, &grids[&cell.name], decide, options.estimator)?);
    }
    gates::edges_inside(&mut bench, &cells, &grids, &needs)?;
    bench.ensure("unseen points", &needs)?;

    // tables, written and read back, and the unseen-point gate
    let lib_dir = run_dir.join("lib");
    let corner_dir = lib_dir.join(&state.liberty_corner);
    std::fs::create_dir_all(&corner_dir)?;
    let mut estimates: BTreeMap<String, CellEstimates> = BTreeMap::new();
    let mut items: BTreeMap<String, Vec<SigmaItem>> = BTreeMap::new();
    let mut read: BTreeMap<String, Vec<ArcTables>> = BTreeMap::new();
    for cell in cells.values() {
        let sigma: BTreeMap<String, SigmaGrid> = grids[&cell.name].inputs.iter().map(|(input, grid)| (input.clone(), grid.sigma.clone())).collect();
        let mut estimate = estimate::estimate_cell(&bench.store, Estimating::of(&bench.planner), cell, &sigma, state.vdd)?;
        estimate::add_global(&bench.store, cell, &sigma, state.vdd, &mut estimate)?;
        let path = corner_dir.join(format!("{}.lib", cell.name));
        let name = liberty::library_name_for_cell(&cell.name, &state.liberty_corner);
        write_atomic(&path, &liberty::write_library(&header, state, &name, &[(cell, &estimate)])?)?;
        let written = read_back(cell, &path)?;
        items.insert(cell.name.clone(), gates::unseen_items(&bench.store, Estimating::of(&bench.planner), cell, &grids[&cell.name], &written)?);
        estimates.insert(cell.name.clone(), estimate);
        read.insert(cell.name.clone(), written);
    }

    // tested points: decided here from the worst unseen items, or taken as given
    let mut tested: BTreeMap<String, Vec<Vec<(f64, f64)>>> = BTreeMap::new();
    if decide {
        let mut worst = BTreeMap::new();
        let mut needs = Vec::new();
        for cell in cells.values() {
            let points = gates::worst_unseen_points(cell, &grids[&cell.name], &items[&cell.name])?;
            needs.extend(gates::worst_unseen_needs(cell, &points, options.estimator));
            worst.insert(cell.name.clone(), points);
        }
        gates::edges_inside(&mut bench, &cells, &grids, &needs)?;
        bench.ensure("worst unseen points", &needs)?;
        for cell in cells.values() {
            let points = gates::decide_tested(&bench.store, Estimating::of(&bench.planner), cell, &grids[&cell.name], &worst[&cell.name])?;
            let entry = grids.get_mut(&cell.name).expect("every cell has grids");
            entry.tested = cell.arcs.iter().map(arc_label).zip(points.iter().cloned()).collect();
            tested.insert(cell.name.clone(), points);
        }
        write_atomic(&run_dir.join("grid.json"), &serde_json::to_string_pretty(&grids)?)?;
    } else {
        let mut added = false;
        for cell in cells.values() {
            let mut points = gates::tested_by_arc(cell, &grids[&cell.name])?;
            if matches!(start, Start::Handed(_)) && gates::add_own_last_interval(cell, &grids[&cell.name], &mut points)? {
                let entry = grids.get_mut(&cell.name).expect("every cell has grids");
                entry.tested = cell.arcs.iter().map(arc_label).zip(points.iter().cloned()).collect();
                added = true;
            }
            tested.insert(cell.name.clone(), points);
        }
        if added {
            write_atomic(&run_dir.join("grid.json"), &serde_json::to_string_pretty(&grids)?)?;
        }
    }
    for cell in cells.values() {
        gates::last_interval_tested(cell, &grids[&cell.name], &tested[&cell.name])?;
    }

    // Monte Carlo and half-step runs at the tested points
    let mut needs = Vec::new();
    for cell in cells.values() {
        needs.extend(gates::tested_needs(cell, &tested[&cell.name], options.estimator));
    }
    gates::edges_inside(&mut bench, &cells, &grids, &needs)?;
    bench.ensure("tested points", &needs)?;
    write_benchmark(&run_dir, "done", &bench.store, &bench.times, begun.elapsed().as_secs_f64(), options.jobs)?;

    let mut report = CheckReport {
        state: state.name.clone(),
        corner: state.liberty_corner.clone(),
        estimator: options.estimator.name().to_string(),
        cells: Vec::new(),
        written: Vec::new(),
        left_out: Vec::new(),
        paths: planned
            .iter()
            .map(|chain| PlannedPath { chain: chain.name.to_string(), cells: chain.cells().iter().map(|c| c.to_string()).collect(), report: None })
            .collect(),
        mapping: None,
    };
    for cell in cells.values() {
        let points = &tested[&cell.name];
        let mut cell_items = items.remove(&cell.name).unwrap_or_default();
        cell_items.extend(gates::tested_items(&bench.store, Estimating::of(&bench.planner), cell, points, &read[&cell.name])?);
        if matches!(options.estimator, Estimator::Cluster | Estimator::ClusterLiteral) {
            // a cluster step that does not move its whole cluster gives no sigma to write
            let mut misses = Vec::new();
            for (arc, at) in points.iter().enumerate() {
                for point in at {
                    let place = crate::simulate::plan::Point::new(&cell.name, arc, point.0, point.1);
                    let items = estimate::study::additivity_items(&bench.store, cell, &place, &[options.estimator == Estimator::ClusterLiteral])?;
                    misses.extend(items.iter().filter(|item| !item.pass).map(|item| item.describe()));
                }
            }
            if !misses.is_empty() {
                bail!("cluster additivity failed on {}:\n{}", cell.name, misses.join("\n"));
            }
        }
        let pass = cell_passes(&cell_items);
        if pass {
            report.written.push(cell.name.clone());
        } else {
            remove_if_present(&corner_dir.join(format!("{}.lib", cell.name)))?;
            remove_if_present(&corner_dir.join(format!("{}.sens.csv", cell.name)))?;
            report.left_out.push(cell.name.clone());
        }
        report.cells.push(CellCheck {
            cell: cell.name.clone(),
            devices: cell.devices.iter().map(|d| (d.name.clone(), d.sigma)).collect(),
            population_hash: sample::population_hash(&populations[&cell.name]),
            samples: SAMPLES,
            tested: cell.arcs.iter().zip(points).map(|(arc, at)| (arc_label(arc), at.clone())).collect(),
            items: cell_items,
            pass,
        });
    }

    // merged library and sensitivity tables
    let written: Vec<(&Cell, &CellEstimates)> = report.written.iter().map(|name| (&cells[name], &estimates[name])).collect();
    let merged = lib_dir.join(format!("{}.lib", state.liberty_corner));
    if written.is_empty() {
        remove_if_present(&merged)?;
    } else {
        let name = format!("lavfwatch_{}_{}", state.name, state.liberty_corner);
        write_atomic(&merged, &liberty::write_library(&header, state, &name, &written)?)?;
    }
    for (cell, estimate) in &written {
        write_atomic(&corner_dir.join(format!("{}.sens.csv", cell.name)), &sens_csv(cell, estimate)?)?;
    }
    write_atomic(&run_dir.join("check.json"), &serde_json::to_string_pretty(&report)?)?;

    // timed path and mapping
    if !options.skip_paths && !written.is_empty() {
        time_paths(state, &mut report, &merged, &run_dir)?;
    }
    Ok(report)
}

/// Characterises the before state, then the after state from the before state's sigma
/// grids and tested points, which it refines further where its own centres miss. Either
/// verdict failing stops the watch.
pub fn watch(before: &State, after: &State, options: &Options) -> Result<(PathBuf, PathBuf)> {
    if before.name == after.name {
        bail!("the before and after states are both named {}, so they would share one run folder", before.name);
    }
    if options.sigma_grid.is_some() || options.handed_grid.is_some() {
        bail!("a watch takes its sigma grids from the before state, so --sigma-grid cannot be given");
    }

    // one cell list for both states, so that the after state finds a grid for every cell
    let mut options = options.clone();
    if options.cells.is_empty() {
        options.cells = before.cells.clone();
    }
    let options = &options;
    let report = characterize(before, options)?;
    verdict(&report, &options.pending).with_context(|| format!("before state {}", before.name))?;
    let before_dir = before.run_dir(&options.build);
    let after_options = Options { handed_grid: Some(before_dir.join("grid.json")), ..options.clone() };
    let report = characterize(after, &after_options)?;
    verdict(&report, &options.pending).with_context(|| format!("after state {}", after.name))?;
    let after_dir = after.run_dir(&options.build);
    refine::holds_handed(&refine::read_grid_file(&before_dir.join("grid.json"))?, &refine::read_grid_file(&after_dir.join("grid.json"))?)?;
    Ok((before_dir, after_dir))
}

/// Times every planned chain whose cells were all written, and maps the merged library,
/// writing check.json after each so that a failure loses nothing before it.
pub fn time_paths(state: &State, report: &mut CheckReport, merged: &Path, run_dir: &Path) -> Result<()> {
    let report_dir = run_dir.join("report");
    for planned in report.paths.iter_mut() {
        if !planned.cells.iter().all(|cell| report.written.contains(cell)) {
            continue;
        }
        let chain = paths::CHAINS.iter().find(|chain| chain.name == planned.chain).with_context(|| format!("no chain {}", planned.chain))?;
        planned.report = Some(paths::timed_path(state, chain, merged, &report_dir.join("path").join(chain.name))?);
    }
    write_atomic(&run_dir.join("check.json"), &serde_json::to_string_pretty(&report)?)?;
    report.mapping = Some(paths::mapping(merged, &report_dir.join("map"))?);
    write_atomic(&run_dir.join("check.json"), &serde_json::to_string_pretty(&report)?)?;
    Ok(())
}

/// The timed paths and the mapping of a finished characterisation, for a run made with
/// --no-paths: the chains are planned from its cells.json and check.json takes the results.
pub fn paths_on_run(state: &State, run_dir: &Path) -> Result<CheckReport> {
    let read = |name: &str| {
        let path = run_dir.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; characterise the state first", path.display()))
    };
    let cells: BTreeMap<String, Cell> = serde_json::from_str(&read("cells.json")?).with_context(|| format!("{} is garbled", run_dir.join("cells.json").display()))?;
    let mut report: CheckReport = serde_json::from_str(&read("check.json")?).with_context(|| format!("{} is garbled", run_dir.join("check.json").display()))?;
    let (planned, _) = plan_paths(&cells)?;
    report.paths = planned
        .iter()
        .map(|chain| PlannedPath { chain: chain.name.to_string(), cells: chain.cells().iter().map(|c| c.to_string()).collect(), report: None })
        .collect();
    report.mapping = None;
    let merged = run_dir.join("lib").join(format!("{}.lib", state.liberty_corner));
    if !report.written.is_empty() {
        time_paths(state, &mut report, &merged, run_dir)?;
    }
    Ok(report)
}

/// The tables of every written arc, in Cell::written_arcs order, as read back from
/// the written library, so that every check judges the file as OpenSTA reads it.
pub fn read_back(cell: &Cell, library: &Path) -> Result<Vec<ArcTables>> {
    let groups = kit::read_timing_groups(library, &cell.name)?;
    let mut written = Vec::new();
    for arc in cell.written_arcs() {
        let label = cell.written_label(&arc);
        let when = arc.condition.map(|index| cell.arcs[index].when());
        let mut found = groups.iter().filter(|g| g.pin == arc.output && g.related_pin == arc.input && g.when == when);
        let group = found.next().with_context(|| format!("{}: no timing group {}", library.display(), label))?;
        if found.next().is_some() {
            bail!("{}: more than one timing group {}", library.display(), label);
        }
        let table = |name: String| group.tables.get(&name).cloned().with_context(|| format!("{}: {} has no {}", library.display(), label, name));
        written.push(ArcTables {
            nominal: KINDS.iter().map(|kind| table(kind.to_string())).collect::<Result<_>>()?,
            sigma: KINDS.iter().map(|kind| table(format!("ocv_sigma_{}", kind))).collect::<Result<_>>()?,
        });
    }
    let expected = cell.written_arcs().len();
    let present = groups.iter().filter(|g| cell.outputs.contains(&g.pin)).count();
    if present != expected {
        bail!("{}: {} holds {} timing groups where {} are written", library.display(), cell.name, present, expected);
    }
    Ok(written)
}

/// One row an entry of every written arc, with the nominal value, the local sigma and
/// the supply, temperature and corner sensitivities. The `when` column is empty for a
/// default arc.
pub fn sens_csv(cell: &Cell, estimate: &CellEstimates) -> Result<String> {
    let mut text = format!("{}\n", SENS_HEADER);
    for arc in cell.written_arcs() {
        let (tables, global, when) = match arc.condition {
            Some(index) => (estimate.arcs.get(index), estimate.global.get(index), cell.arcs[index].when()),
            None => (estimate.defaults.get(arc.default), estimate.global_defaults.get(arc.default), String::new()),
        };
        let tables = tables.with_context(|| format!("{}: no tables for {}", cell.name, cell.written_label(&arc)))?;
        let global = global.with_context(|| format!("{}: no global sensitivities for {}", cell.name, cell.written_label(&arc)))?;
        for (k, kind) in KINDS.iter().enumerate() {
            let (nominal, sigma) = (&tables.nominal[k], &tables.sigma[k]);
            let [supply, temperature, corner] = Global::ALL.map(|g| global.of(g).get(k));
            let (Some(supply), Some(temperature), Some(corner)) = (supply, temperature, corner) else {
                bail!("{} {} {}: a global sensitivity table is missing", cell.name, cell.written_label(&arc), kind);
            };
            if [sigma, supply, temperature, corner].iter().any(|table| !nominal.same_axes(table)) {
                bail!("{} {} {}: the nominal, sigma and sensitivity tables are on different indices", cell.name, cell.written_label(&arc), kind);
            }
            for (i, slew) in nominal.index_1.iter().enumerate() {
                for (j, load) in nominal.index_2.iter().enumerate() {
                    let values = [nominal, sigma, supply, temperature, corner].map(|table| format!("{:.6e}", table.values[i][j]));
                    text.push_str(&format!("{},{},{},{},{},{},{}\n", arc.input, arc.output, when, kind, slew, load, values.join(",")));
                }
            }
        }
    }
    Ok(text)
}

/// Header of CELL.sens.csv.
pub const SENS_HEADER: &str = "related_pin,pin,when,table,slew_ns,load_pf,nominal_ns,local_sigma_ns,supply_ps_per_10mv,temperature_ps_per_k,corner_ps_per_c";

const CHECKS: [(Check, &str); 3] = [(Check::MonteCarlo, "against Monte Carlo"), (Check::Unseen, "at unseen points"), (Check::HalfStep, "at half step")];

/// The checks that judged no item of a cell: such a check did not run.
fn missing_checks(items: &[SigmaItem]) -> Vec<&'static str> {
    CHECKS.iter().filter(|(check, _)| !items.iter().any(|item| item.check == *check)).map(|(_, name)| *name).collect()
}

/// A cell passes when every check judged it and every item passed.
fn cell_passes(items: &[SigmaItem]) -> bool {
    missing_checks(items).is_empty() && items.iter().all(|item| item.pass)
}

/// Prints the outcome and decides the exit: a missed gate fails unless its cell
/// stands on the pending list.
pub fn verdict(report: &CheckReport, pending: &Path) -> Result<()> {
    let listed = listed_cells(pending)?;
    let mut failures = Vec::new();
    for cell in &report.cells {
        for (check, name) in CHECKS {
            let judged: Vec<&SigmaItem> = cell.items.iter().filter(|item| item.check == check).collect();
            let passed = judged.iter().filter(|item| item.pass).count();
            let worst = judged.iter().map(|item| item.ratio()).fold(0.0, f64::max);
            println!("sigma {} {}: {} of {} pass, worst error {:.2} of its limit", name, cell.cell, passed, judged.len(), worst);
        }
        let misses: Vec<&SigmaItem> = cell.items.iter().filter(|item| !item.pass).collect();
        for item in &misses {
            println!("  miss: {}", item.describe());
        }
        for name in missing_checks(&cell.items) {
            failures.push(format!("the sigma check {} judged no item of {}", name, cell.cell));
        }
        if !misses.is_empty() && !listed.contains(&(cell.cell.clone(), report.corner.clone())) {
            failures.push(format!("sigma check failed on {} ({} items missed)", cell.cell, misses.len()));
        }
    }
    for planned in &report.paths {
        match &planned.report {
            Some(path) => {
                println!("{}", path_summary(path));
                if !path.pass {
                    failures.push(format!("timed path {} check failed", planned.chain));
                }
            }
            None => {
                let out: Vec<&str> = planned.cells.iter().filter(|cell| !report.written.contains(cell)).map(|cell| cell.as_str()).collect();
                println!("timed path {} not timed: {} left out", planned.chain, out.join(", "));
                if out.is_empty() {
                    failures.push(format!("timed path {} was not timed although its cells were written", planned.chain));
                }
            }
        }
    }
    if !report.paths.is_empty() {
        for cell in &report.written {
            let timed = report.paths.iter().any(|planned| planned.report.is_some() && planned.cells.contains(cell));
            if !timed {
                failures.push(format!("{} was written but no timed path through it was timed", cell));
            }
        }
        if report.written.is_empty() {
            failures.push("no cell was written, so no timed path and no mapping ran".to_string());
        } else if report.mapping.is_none() {
            failures.push("the mapping did not run".to_string());
        }
    }
    if let Some(mapping) = &report.mapping {
        println!("{}", mapping_summary(mapping));
        if !mapping.pass {
            failures.push("mapping check failed".to_string());
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}

#[derive(Serialize)]
struct CellBenchmark {
    cell: String,
    jobs: usize,
    transients: usize,
    /// transients answered by the cache, which cost no simulation
    cached_transients: usize,
    core_seconds: f64,
    core_seconds_per_transient: f64,
    /// time during which at least one job of the cell ran; cells share the workers,
    /// so these overlap and add up to more than the run's wall time
    wall_seconds: f64,
    /// transients and core-seconds by stage, the rounds of the refinement taken together
    stages: BTreeMap<String, StageCost>,
}

#[derive(Serialize, Default)]
struct StageCost {
    transients: usize,
    core_seconds: f64,
}

/// A stage's name without its round number, so that the rounds of the refinement add
/// up: "centres of round 2, table" becomes "centres of round, table".
fn stage_group(stage: &str) -> String {
    let (name, what) = stage.split_once(", ").unwrap_or((stage, ""));
    let name = match name.rsplit_once(' ') {
        Some((head, tail)) if tail.chars().all(|c| c.is_ascii_digit()) => head,
        _ => name,
    };
    if what.is_empty() {
        name.to_string()
    } else {
        format!("{}, {}", name, what)
    }
}

/// Length of the union of the intervals (start, length), seconds.
pub fn busy_seconds(intervals: &[(f64, f64)]) -> f64 {
    let mut sorted: Vec<(f64, f64)> = intervals.iter().map(|(start, length)| (*start, start + length)).collect();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut total = 0.0;
    let mut open: Option<(f64, f64)> = None;
    for (start, end) in sorted {
        open = match open {
            Some((from, to)) if start <= to => Some((from, to.max(end))),
            Some((from, to)) => {
                total += to - from;
                Some((start, end))
            }
            None => Some((start, end)),
        };
    }
    total + open.map_or(0.0, |(from, to)| to - from)
}

#[derive(Serialize)]
struct Benchmark {
    /// the last stage simulated; "done" once every stage has run
    stage: String,
    workers: usize,
    cores: usize,
    wall_seconds: f64,
    transients: usize,
    cells: Vec<CellBenchmark>,
}

/// The committed benchmark: the report/benchmark.json of each named run folder, as
/// the runs wrote it, under the name given, with the command that gathered them.
/// The name says which run it was, because run folders lie outside the repository.
/// `kept` is the text of an earlier gathered file whose runs are kept, for runs whose
/// folders are gone; its commands are kept in `generated_by` before this one.
pub fn gather_benchmarks(runs: &[(String, PathBuf)], command: &str, kept: Option<&str>) -> Result<String> {
    let mut gathered = serde_json::Map::new();
    let mut commands = Vec::new();
    if let Some(text) = kept {
        let earlier: serde_json::Map<String, serde_json::Value> = serde_json::from_str(text).context("the benchmark file to keep is garbled")?;
        for (name, value) in earlier {
            match (name.as_str(), value) {
                ("generated_by", serde_json::Value::String(command)) => commands.push(command),
                ("generated_by", serde_json::Value::Array(earlier)) => {
                    for command in earlier {
                        commands.push(command.as_str().context("the benchmark file to keep gives a command that is not text")?.to_string());
                    }
                }
                ("generated_by", _) => bail!("the benchmark file to keep gives generated_by that is not text"),
                (_, value) => {
                    gathered.insert(name, value);
                }
            }
        }
        if commands.is_empty() {
            bail!("the benchmark file to keep names no command that made it");
        }
    }
    commands.push(command.to_string());
    let generated = if commands.len() == 1 {
        serde_json::Value::String(commands.remove(0))
    } else {
        serde_json::Value::Array(commands.into_iter().map(serde_json::Value::String).collect())
    };
    for (name, run_dir) in runs {
        let path = run_dir.join("report").join("benchmark.json");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut value: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        let check = run_dir.join("check.json");
        if check.exists() {
            let report: CheckReport = serde_json::from_str(&std::fs::read_to_string(&check).with_context(|| format!("cannot read {}", check.display()))?)
                .with_context(|| format!("{} is garbled", check.display()))?;
            value.as_object_mut().with_context(|| format!("{} is not an object", path.display()))?.insert("gates".to_string(), gate_summary(&report));
        }
        let stage = value.get("stage").and_then(|stage| stage.as_str()).with_context(|| format!("{} has no stage", path.display()))?;
        if stage != "done" {
            bail!("{} is the benchmark of a run stopped at stage '{}'", path.display(), stage);
        }
        let cells = value.get("cells").and_then(|cells| cells.as_array()).with_context(|| format!("{} has no cells", path.display()))?;
        // A benchmark written before the cache existed has no cached count and simulated
        // every run; one written before runs of one transient counts cached runs. A cell
        // whose every transient came from the cache, such as a cell of a release run that
        // an earlier run simulated, has no cost in this run: it is left out and named. A
        // cell that took only some of its transients from the cache fails the gathering.
        let mut simulated = Vec::new();
        let mut from_cache = Vec::new();
        for cell in cells {
            let cell_name = cell.get("cell").and_then(|cell_name| cell_name.as_str()).with_context(|| format!("{} gives a cell without a name", path.display()))?;
            let mut cached = 0;
            for key in ["cached_transients", "cached_runs"] {
                cached += match cell.get(key) {
                    None => 0,
                    Some(count) => count.as_u64().with_context(|| format!("{} gives {} a {} that is not a count", path.display(), cell_name, key))?,
                };
            }
            let transients = match cell.get("transients") {
                None => None,
                Some(count) => Some(count.as_u64().with_context(|| format!("{} gives {} transients that are not a count", path.display(), cell_name))?),
            };
            match (cached, transients) {
                (0, _) => simulated.push(cell.clone()),
                (_, Some(0)) => from_cache.push(serde_json::Value::String(cell_name.to_string())),
                (cached, _) => bail!(
                    "{} took {} transients or runs of {} from the cache, so its cost is not the cost of a characterisation",
                    path.display(),
                    cached,
                    cell_name
                ),
            }
        }
        if !from_cache.is_empty() {
            if simulated.is_empty() {
                bail!("{} took every cell from the cache, so it has no cost to gather", path.display());
            }
            let object = value.as_object_mut().with_context(|| format!("{} is not an object", path.display()))?;
            object.insert("cells".to_string(), serde_json::Value::Array(simulated));
            object.insert("cells_from_cache".to_string(), serde_json::Value::Array(from_cache));
        }
        if gathered.insert(name.clone(), value).is_some() || name == "generated_by" {
            bail!("run name {} is given twice", name);
        }
    }
    gathered.insert("generated_by".to_string(), generated);
    Ok(serde_json::to_string_pretty(&serde_json::Value::Object(gathered))? + "\n")
}

/// Items judged and passed and the worst error against its limit, by cell and check,
/// with the cells written and left out.
fn gate_summary(report: &CheckReport) -> serde_json::Value {
    let mut cells = serde_json::Map::new();
    for cell in &report.cells {
        let mut checks = serde_json::Map::new();
        for (check, name) in CHECKS {
            let judged: Vec<&SigmaItem> = cell.items.iter().filter(|item| item.check == check).collect();
            let worst = judged.iter().map(|item| item.ratio()).fold(0.0, f64::max);
            checks.insert(
                name.to_string(),
                serde_json::json!({ "judged": judged.len(), "passed": judged.iter().filter(|item| item.pass).count(), "worst_of_limit": worst }),
            );
        }
        cells.insert(cell.cell.clone(), serde_json::Value::Object(checks));
    }
    serde_json::json!({ "cells": cells, "written": report.written, "left_out": report.left_out })
}

/// Transients and core time per cell, with the simulation's wall time. A run is two
/// transients, each from its own operating point.
pub fn write_benchmark(run_dir: &Path, stage: &str, store: &Store, times: &[JobTime], wall: f64, workers: usize) -> Result<()> {
    let mut cells: BTreeMap<String, CellBenchmark> = BTreeMap::new();
    let names = times.iter().map(|time| &time.cell).chain(store.cached.keys());
    for name in names {
        cells.entry(name.clone()).or_insert(CellBenchmark {
            cell: name.clone(),
            jobs: 0,
            transients: store.transients.get(name).copied().unwrap_or(0),
            cached_transients: store.cached.get(name).copied().unwrap_or(0),
            core_seconds: 0.0,
            core_seconds_per_transient: 0.0,
            wall_seconds: 0.0,
            stages: BTreeMap::new(),
        });
    }
    for time in times {
        let entry = cells.get_mut(&time.cell).expect("every timed cell has an entry");
        entry.jobs += 1;
        entry.core_seconds += time.seconds;
        let stage = entry.stages.entry(stage_group(&time.stage)).or_default();
        stage.transients += time.transients;
        stage.core_seconds += time.seconds;
    }
    for entry in cells.values_mut() {
        entry.core_seconds_per_transient = entry.core_seconds / entry.transients.max(1) as f64;
        let spans: Vec<(f64, f64)> = times.iter().filter(|time| time.cell == entry.cell).map(|time| (time.started, time.seconds)).collect();
        entry.wall_seconds = busy_seconds(&spans);
    }
    let benchmark = Benchmark {
        stage: stage.to_string(),
        workers,
        cores: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        wall_seconds: wall,
        transients: cells.values().map(|cell| cell.transients).sum(),
        cells: cells.into_values().collect(),
    };
    let dir = run_dir.join("report");
    std::fs::create_dir_all(&dir)?;
    write_atomic(&dir.join("benchmark.json"), &serde_json::to_string_pretty(&benchmark)?)?;
    if stage != "done" {
        return Ok(());
    }
    for cell in &benchmark.cells {
        eprintln!(
            "lavfwatch: {}: {} transients, {:.1} core-seconds, {:.4} core-seconds a transient, {:.1} s wall, {} transients from the cache",
            cell.cell, cell.transients, cell.core_seconds, cell.core_seconds_per_transient, cell.wall_seconds, cell.cached_transients
        );
    }
    eprintln!(
        "lavfwatch: {} transients in {:.1} s wall time on {} workers, {} cores",
        benchmark.transients, benchmark.wall_seconds, benchmark.workers, benchmark.cores
    );
    Ok(())
}

pub fn path_summary(path: &paths::PathReport) -> String {
    let edge = |name: &str, edge: &paths::EdgeComparison| {
        format!(
            "{} path: OpenSTA {:.4} ns, ngspice {:.4} ns, {:+.2}% ({})",
            name,
            edge.sta,
            edge.spice,
            edge.error_percent,
            if edge.pass { "pass" } else { "MISS" }
        )
    };
    format!("timed path {}: {}\n  {}\n  {}", path.chain, path.stages.join(" -> "), edge("rising", &path.rise), edge("falling", &path.fall))
}

pub fn mapping_summary(mapping: &paths::MapReport) -> String {
    let cells = mapping.cells.iter().map(|(cell, count)| format!("{} {}", count, cell)).collect::<Vec<_>>().join(", ");
    format!(
        "mapping by {}: {}; worst path {:.4} ns; {}",
        mapping.route,
        cells,
        mapping.worst,
        if mapping.pass { "pass" } else { "FAIL" }
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Table;

    #[test]
    fn benchmarks_gather_only_finished_runs() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-gather-{}", std::process::id()));
        let write = |name: &str, text: &str| {
            let folder = dir.join(name);
            std::fs::create_dir_all(folder.join("report")).unwrap();
            std::fs::write(folder.join("report/benchmark.json"), text).unwrap();
            folder
        };
        let done = write("ci", r#"{"stage": "done", "transients": 42, "cells": [{"cell": "sg13g2_inv_8", "cached_runs": 0}]}"#);
        let stopped = write("stopped", r#"{"stage": "unseen points", "transients": 7, "cells": []}"#);
        let garbled = write("garbled", "{ stage");
        let cached = write("cached", r#"{"stage": "done", "transients": 1, "cells": [{"cell": "sg13g2_inv_8", "transients": 1, "cached_transients": 1}]}"#);
        let cached_runs = write("cached_runs", r#"{"stage": "done", "transients": 1, "cells": [{"cell": "sg13g2_inv_8", "transients": 1, "cached_runs": 1}]}"#);
        assert!(gather_benchmarks(&[("cached_runs".to_string(), cached_runs)], "", None).unwrap_err().to_string().contains("from the cache"));
        // a cell wholly from the cache is left out and named, in either place of the list
        for cells in [
            r#"[{"cell": "sg13g2_inv_8", "transients": 0, "cached_transients": 5}, {"cell": "sg13g2_xor2_1", "transients": 9, "cached_transients": 0}]"#,
            r#"[{"cell": "sg13g2_xor2_1", "transients": 9, "cached_transients": 0}, {"cell": "sg13g2_inv_8", "transients": 0, "cached_transients": 5}]"#,
        ] {
            let mixed = write("mixed", &format!(r#"{{"stage": "done", "transients": 9, "cells": {}}}"#, cells));
            let value: serde_json::Value = serde_json::from_str(&gather_benchmarks(&[("mixed".to_string(), mixed)], "", None).unwrap()).unwrap();
            assert_eq!(value["mixed"]["cells"].as_array().unwrap().len(), 1);
            assert_eq!(value["mixed"]["cells"][0]["cell"], "sg13g2_xor2_1");
            assert_eq!(value["mixed"]["cells_from_cache"], serde_json::json!(["sg13g2_inv_8"]));
        }
        // every cell from the cache, one transient short of it, or a garbled count fails
        let all = write("all", r#"{"stage": "done", "transients": 0, "cells": [{"cell": "sg13g2_inv_8", "transients": 0, "cached_transients": 5}]}"#);
        assert!(gather_benchmarks(&[("all".to_string(), all)], "", None).unwrap_err().to_string().contains("every cell"));
        let part = write("part", r#"{"stage": "done", "transients": 1, "cells": [{"cell": "sg13g2_inv_8", "transients": 1, "cached_transients": 4}, {"cell": "sg13g2_xor2_1", "transients": 9, "cached_transients": 0}]}"#);
        assert!(gather_benchmarks(&[("part".to_string(), part)], "", None).unwrap_err().to_string().contains("sg13g2_inv_8 from the cache"));
        let garbled_count = write("garbled_count", r#"{"stage": "done", "transients": 0, "cells": [{"cell": "sg13g2_inv_8", "transients": "none", "cached_transients": 5}]}"#);
        assert!(gather_benchmarks(&[("garbled_count".to_string(), garbled_count)], "", None).is_err());
        let unnamed = write("unnamed", r#"{"stage": "done", "transients": 0, "cells": [{"transients": 3, "cached_transients": 0}]}"#);
        assert!(gather_benchmarks(&[("unnamed".to_string(), unnamed)], "", None).is_err());
        let older = write("older", r#"{"stage": "done", "transients": 42, "cells": [{"cell": "sg13g2_inv_8"}]}"#);
        let no_cells = write("no_cells", r#"{"stage": "done", "transients": 42}"#);
        assert!(gather_benchmarks(&[("cached".to_string(), cached)], "", None).unwrap_err().to_string().contains("from the cache"));
        gather_benchmarks(&[("older".to_string(), older)], "", None).unwrap();
        assert!(gather_benchmarks(&[("no_cells".to_string(), no_cells)], "", None).is_err());
        let text = gather_benchmarks(&[("ci".to_string(), done.clone())], "lavfwatch benchmark ci=X", None).unwrap();
        let value: serde_json::Value = serde_json::from_str(&text).unwrap();
        assert_eq!(value["ci"]["transients"], 42);
        assert_eq!(value["generated_by"], "lavfwatch benchmark ci=X");
        assert!(gather_benchmarks(&[("ci".to_string(), stopped)], "", None).is_err());
        assert!(gather_benchmarks(&[("ci".to_string(), garbled)], "", None).is_err());
        assert!(gather_benchmarks(&[("ci".to_string(), dir.join("missing"))], "", None).is_err());
        assert!(gather_benchmarks(&[("ci".to_string(), done.clone()), ("ci".to_string(), done.clone())], "", None).is_err());

        // the runs of an earlier file are kept with its command, and a run's gates come from its check.json
        let checked = write("checked", r#"{"stage": "done", "transients": 42, "cells": [{"cell": "unit_inv", "cached_transients": 0}]}"#);
        let items = vec![item(Check::MonteCarlo, true), item(Check::Unseen, false), item(Check::HalfStep, true)];
        std::fs::write(checked.join("check.json"), serde_json::to_string(&report(items)).unwrap()).unwrap();
        let kept = gather_benchmarks(&[("checked".to_string(), checked)], "lavfwatch benchmark checked=X --keep", Some(&text)).unwrap();
        let value: serde_json::Value = serde_json::from_str(&kept).unwrap();
        assert_eq!(value["ci"]["transients"], 42);
        assert_eq!(value["generated_by"], serde_json::json!(["lavfwatch benchmark ci=X", "lavfwatch benchmark checked=X --keep"]));
        let unseen = &value["checked"]["gates"]["cells"]["unit_inv"]["at unseen points"];
        assert_eq!((unseen["judged"].as_u64(), unseen["passed"].as_u64()), (Some(1), Some(0)));
        assert_eq!(unseen["worst_of_limit"].as_f64(), Some(1.0 / 0.3));
        assert!(gather_benchmarks(&[("ci".to_string(), done.clone())], "", Some("{ not json")).is_err());
        assert!(gather_benchmarks(&[("ci".to_string(), done.clone())], "", Some(r#"{"ci": {}}"#)).unwrap_err().to_string().contains("no command"));
        // a run already kept cannot be gathered again under its name
        assert!(gather_benchmarks(&[("ci".to_string(), done)], "", Some(&text)).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn stages_of_every_round_are_counted_together() {
        assert_eq!(stage_group("centres of round 2, table"), "centres of round, table");
        assert_eq!(stage_group("refinement round 12, probe"), "refinement round, probe");
        assert_eq!(stage_group("unseen points, table"), "unseen points, table");
        assert_eq!(stage_group("sigma grid"), "sigma grid");
    }

    #[test]
    fn busy_time_counts_overlaps_once_in_any_order() {
        // 0-3 and 2-5 overlap into 0-5, 7-8 stands alone, 8-9 touches it
        let spans = [(0.0, 3.0), (2.0, 3.0), (7.0, 1.0), (8.0, 1.0)];
        assert_eq!(busy_seconds(&spans), 7.0);
        let mut reversed = spans;
        reversed.reverse();
        assert_eq!(busy_seconds(&reversed), 7.0);
        // one span inside another
        assert_eq!(busy_seconds(&[(1.0, 0.5), (0.0, 4.0)]), 4.0);
        assert_eq!(busy_seconds(&[]), 0.0);
    }

    #[test]
    fn sens_csv_pairs_each_entry_with_its_sigma() {
        let table = |values: [[f64; 2]; 2]| Table::new(vec![0.1, 0.4], vec![0.01, 0.04], values.iter().map(|row| row.to_vec()).collect()).unwrap();
        let nominal = table([[1.0, 2.0], [3.0, 4.0]]);
        let sigma = table([[0.001, 0.002], [0.003, 0.033]]);
        let global = crate::estimate::GlobalTables {
            supply: vec![table([[-1.5, -2.5], [-3.5, -4.5]]); 4],
            temperature: vec![table([[0.25, 0.5], [0.75, 1.25]]); 4],
            corner: vec![table([[10.0, 20.0], [30.0, 40.0]]); 4],
        };
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let estimate = CellEstimates {
            cell: cell.name.clone(),
            arcs: vec![],
            defaults: vec![ArcTables { nominal: vec![nominal.clone(); 4], sigma: vec![sigma.clone(); 4] }],
            capacitance: vec![],
            global: vec![],
            global_defaults: vec![global],
        };
        let text = sens_csv(&cell, &estimate).unwrap();
        assert_eq!(text.lines().next().unwrap(), SENS_HEADER);
        let first: Vec<&str> = text.lines().nth(1).unwrap().split(',').collect();
        assert_eq!(first[..6], ["A", "Y", "", "cell_rise", "0.1", "0.01"]);
        assert_eq!(first[7..], ["1.000000e-3", "-1.500000e0", "2.500000e-1", "1.000000e1"]);
        let last: Vec<&str> = text.lines().nth(4).unwrap().split(',').collect();
        assert_eq!(last[4..], ["0.4", "0.04", "4.000000e0", "3.300000e-2", "-4.500000e0", "1.250000e0", "4.000000e1"]);

        // tables off each other's axes, or a missing sensitivity table, fail
        let mut off = estimate.clone();
        off.defaults[0].sigma[0].index_2[1] = 0.05;
        assert!(sens_csv(&cell, &off).is_err());
        let mut off = estimate.clone();
        off.global_defaults[0].corner[2].index_1[0] = 0.2;
        assert!(sens_csv(&cell, &off).is_err());
        let mut short = estimate.clone();
        short.global_defaults[0].temperature.pop();
        assert!(sens_csv(&cell, &short).is_err());
        let mut none = estimate;
        none.global_defaults.clear();
        assert!(sens_csv(&cell, &none).unwrap_err().to_string().contains("no global sensitivities"));
    }

    fn item(check: Check, pass: bool) -> SigmaItem {
        SigmaItem {
            check,
            cell: "unit_inv".into(),
            arc: "A->Y".into(),
            state: "A->Y".into(),
            kind: "cell_rise".into(),
            point: (0.1, 0.01),
            sigma_ps: 1.0,
            reference_ps: if pass { 1.0 } else { 2.0 },
            limit_ps: 0.3,
            error_ps: if pass { 0.0 } else { 1.0 },
            pass,
        }
    }

    fn report(items: Vec<SigmaItem>) -> CheckReport {
        CheckReport {
            state: "baseline".into(),
            corner: "tt".into(),
            estimator: "sensitivity".into(),
            cells: vec![CellCheck {
                cell: "unit_inv".into(),
                devices: vec![],
                population_hash: String::new(),
                samples: SAMPLES,
                tested: vec![],
                pass: cell_passes(&items),
                items,
            }],
            written: vec![],
            left_out: vec![],
            paths: vec![],
            mapping: None,
        }
    }

    fn pending(dir: &Path, rows: &str) -> PathBuf {
        std::fs::create_dir_all(dir).unwrap();
        let path = dir.join("pending");
        std::fs::write(&path, rows).unwrap();
        path
    }

    #[test]
    fn a_miss_fails_the_run_unless_its_cell_and_corner_are_listed() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-verdict-{}", std::process::id()));
        let all = |pass: bool| vec![item(Check::MonteCarlo, true), item(Check::Unseen, pass), item(Check::HalfStep, true)];
        let none = pending(&dir, "# nothing\n");
        assert!(verdict(&report(all(true)), &none).is_ok());
        let result = verdict(&report(all(false)), &none);
        assert!(result.is_err(), "verdict passed a cell with a missed item");
        assert!(format!("{:#}", result.unwrap_err()).contains("sigma check failed on unit_inv"));
        assert!(!report(all(false)).cells[0].pass);

        let listed = pending(&dir, "lavfwatch:liberty:unit_inv/tt/present  misses the unseen-point gate by 0.2 ps\n");
        assert!(verdict(&report(all(false)), &listed).is_ok());
        let other_corner = pending(&dir, "lavfwatch:liberty:unit_inv/ss/present  misses at the slow corner\n");
        assert!(verdict(&report(all(false)), &other_corner).is_err());
        let other_cell = pending(&dir, "lavfwatch:liberty:unit_nand/tt/present  misses\n");
        assert!(verdict(&report(all(false)), &other_cell).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    fn planned(chain: &str, cells: &[&str], timed: bool) -> PlannedPath {
        let edge = paths::EdgeComparison { sta: 0.1, spice: 0.1, error_percent: 0.0, pass: true };
        PlannedPath {
            chain: chain.into(),
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
            report: timed.then(|| paths::PathReport {
                chain: chain.into(),
                state: "baseline".into(),
                library: PathBuf::from("tt.lib"),
                stages: vec![],
                slew: 0.1,
                load: 0.05,
                rise: edge.clone(),
                fall: edge.clone(),
                pass: true,
            }),
        }
    }

    fn mapped() -> paths::MapReport {
        paths::MapReport { library: PathBuf::from("tt.lib"), route: "abc -liberty".into(), cells: BTreeMap::new(), foreign: vec![], worst: 0.2, pass: true }
    }

    #[test]
    fn a_written_cell_on_no_timed_path_fails_the_run() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-verdict-paths-{}", std::process::id()));
        let none = pending(&dir, "# nothing\n");
        let passing = || report(vec![item(Check::MonteCarlo, true), item(Check::Unseen, true), item(Check::HalfStep, true)]);

        let mut timed = passing();
        timed.written = vec!["unit_inv".into()];
        timed.paths = vec![planned("inv", &["unit_inv"], true)];
        timed.mapping = Some(mapped());
        assert!(verdict(&timed, &none).is_ok());

        // the chain through the cell was planned and not timed
        let mut untimed = passing();
        untimed.written = vec!["unit_inv".into()];
        untimed.paths = vec![planned("inv", &["unit_inv"], false)];
        untimed.mapping = Some(mapped());
        let error = format!("{:#}", verdict(&untimed, &none).unwrap_err());
        assert!(error.contains("unit_inv was written but no timed path") && error.contains("was not timed although"), "{}", error);

        // a listed cell left out takes the only chain with it, and the written one has none
        let mut left = passing();
        left.written = vec!["unit_inv".into()];
        left.left_out = vec!["unit_nor".into()];
        left.paths = vec![planned("inv_nor", &["unit_inv", "unit_nor"], false)];
        left.mapping = Some(mapped());
        let listed = pending(&dir, "lavfwatch:liberty:unit_nor/tt/present  misses\n");
        assert!(format!("{:#}", verdict(&left, &listed).unwrap_err()).contains("unit_inv was written but no timed path"));

        // nothing written: no path and no mapping ran
        let mut nothing = passing();
        nothing.left_out = vec!["unit_inv".into()];
        nothing.paths = vec![planned("inv", &["unit_inv"], false)];
        assert!(format!("{:#}", verdict(&nothing, &none).unwrap_err()).contains("no cell was written"));

        // paths left out on the command line plan nothing and judge nothing
        let mut skipped = passing();
        skipped.written = vec!["unit_inv".into()];
        assert!(verdict(&skipped, &none).is_ok());
        let mut unmapped = timed;
        unmapped.mapping = None;
        assert!(format!("{:#}", verdict(&unmapped, &none).unwrap_err()).contains("the mapping did not run"));
        std::fs::remove_dir_all(&dir).ok();
    }

    fn sample_cell(name: &str, inputs: &[&str], truth: Vec<bool>) -> Cell {
        let mut cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        cell.name = name.into();
        cell.inputs = inputs.iter().map(|input| input.to_string()).collect();
        cell.truth = vec![("Y".into(), truth)];
        cell
    }

    #[test]
    fn paths_are_planned_from_the_cells_and_their_truth_tables() {
        use crate::cells::testing::{inv, nor2, table};
        let cells = |nor: Vec<bool>| {
            BTreeMap::from([
                ("sg13g2_inv_8".to_string(), sample_cell("sg13g2_inv_8", &["A"], inv())),
                ("sg13g2_nor2_2".to_string(), sample_cell("sg13g2_nor2_2", &["A", "B"], nor)),
            ])
        };
        let (chains, route) = plan_paths(&cells(nor2())).unwrap();
        assert_eq!(chains.iter().map(|chain| chain.name).collect::<Vec<_>>(), ["inv_nor"]);
        assert!(matches!(route, paths::MapRoute::Gates { .. }));

        // a nand in place of the nor: with B low, A no longer switches Y
        let error = format!("{:#}", plan_paths(&cells(table(2, |x| !(x[0] && x[1])))).unwrap_err());
        assert!(error.contains("timed path inv_nor at sg13g2_nor2_2") && error.contains("toggling A leaves Y at 1"), "{}", error);

        // a cell on no chain of the run, and a run that makes up no chain
        let mut extra = cells(nor2());
        extra.insert("sg13g2_a22oi_1".into(), sample_cell("sg13g2_a22oi_1", &["A1", "A2", "B1", "B2"], crate::cells::testing::a22oi()));
        assert!(format!("{:#}", plan_paths(&extra).unwrap_err()).contains("sg13g2_a22oi_1 lies on no timed path"));
        let alone = BTreeMap::from([("sg13g2_inv_8".to_string(), sample_cell("sg13g2_inv_8", &["A"], inv()))]);
        let error = format!("{:#}", plan_paths(&alone).unwrap_err());
        assert!(error.contains("no timed path can be built from sg13g2_inv_8") && error.contains("--no-paths"), "{}", error);
    }

    /// The release sample plans all four chains, and without sg13g2_mux2_1 the chain
    /// through sg13g2_a22oi_1 and sg13g2_xor2_1 alone still times both.
    #[test]
    fn release_sample_with_and_without_mux2_1_plans_its_chains() {
        use crate::cells::testing::{a22oi, inv, mux2, nor2, o21ai, xor2};
        let with_output = |name: &str, inputs: &[&str], output: &str, truth: Vec<bool>| {
            let mut cell = sample_cell(name, inputs, truth);
            cell.outputs = vec![output.to_string()];
            cell.truth[0].0 = output.to_string();
            (name.to_string(), cell)
        };
        let mut cells = BTreeMap::from([
            with_output("sg13g2_inv_8", &["A"], "Y", inv()),
            with_output("sg13g2_nor2_2", &["A", "B"], "Y", nor2()),
            with_output("sg13g2_o21ai_1", &["A1", "A2", "B1"], "Y", o21ai()),
            with_output("sg13g2_xor2_1", &["A", "B"], "X", xor2()),
            with_output("sg13g2_a22oi_1", &["A1", "A2", "B1", "B2"], "Y", a22oi()),
            with_output("sg13g2_mux2_1", &["A0", "A1", "S"], "X", mux2()),
        ]);
        let (chains, route) = plan_paths(&cells).unwrap();
        assert_eq!(chains.iter().map(|chain| chain.name).collect::<Vec<_>>(), ["inv_nor", "o21ai", "complex", "a22oi_xor2"]);
        assert_eq!(route, paths::MapRoute::Liberty);
        cells.remove("sg13g2_mux2_1");
        let (chains, route) = plan_paths(&cells).unwrap();
        assert_eq!(chains.iter().map(|chain| chain.name).collect::<Vec<_>>(), ["inv_nor", "o21ai", "a22oi_xor2"]);
        assert_eq!(route, paths::MapRoute::Liberty);
        // without sg13g2_xor2_1 no chain passes through sg13g2_a22oi_1
        cells.remove("sg13g2_xor2_1");
        assert!(format!("{:#}", plan_paths(&cells).unwrap_err()).contains("sg13g2_a22oi_1 lies on no timed path"));
    }

    #[test]
    fn a_check_that_judged_nothing_fails_even_when_listed() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-verdict-empty-{}", std::process::id()));
        let listed = pending(&dir, "lavfwatch:liberty:unit_inv/tt/present  misses\n");
        let without_half_step = report(vec![item(Check::MonteCarlo, true), item(Check::Unseen, true)]);
        assert!(!without_half_step.cells[0].pass);
        let error = format!("{:#}", verdict(&without_half_step, &listed).unwrap_err());
        assert!(error.contains("at half step judged no item of unit_inv"), "{}", error);
        assert!(verdict(&report(vec![]), &listed).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
