use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cells::{self, Cell};
use crate::estimate::check::{self, SigmaItem};
use crate::simulate::thresholds::Thresholds;
use crate::estimate::{self, CellEstimates};
use crate::kit::{self, Mismatch};
use crate::liberty;
use crate::paths;
use crate::simulate::job::{Job, MAX_RUNS_PER_JOB};
use crate::simulate::plan::{self, SAMPLES};
use crate::files::write_atomic;
use crate::simulate::pool::Pool;
use crate::estimate::sample;
use crate::state::State;

pub struct Options {
    pub cells: Vec<String>,
    pub jobs: usize,
    pub build: PathBuf,
    pub max_runs: usize,
    pub pending: PathBuf,
    pub skip_paths: bool,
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
        }
    }
}

#[derive(Serialize)]
struct StateRecord<'a> {
    state: &'a State,
    mismatch: &'a Mismatch,
    ngspice: String,
}

#[derive(Serialize)]
pub struct CellCheck {
    pub cell: String,
    pub devices: Vec<(String, f64)>,
    pub population_hash: String,
    pub samples: usize,
    pub points: Vec<(f64, f64)>,
    pub sigma: Vec<SigmaItem>,
    pub pass: bool,
}

#[derive(Serialize)]
pub struct CheckReport {
    pub state: String,
    pub corner: String,
    pub cells: Vec<CellCheck>,
    pub written: Vec<String>,
    pub left_out: Vec<String>,
    pub paths: Option<paths::PathReport>,
    pub mapping: Option<paths::MapReport>,
}

fn count(jobs: &[Job]) -> usize {
    jobs.iter().map(|job| job.runs.len()).sum()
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

/// Cells of the pending list, from rows of the form NAME:liberty:CELL/CORNER/present.
pub fn listed_cells(pending: &Path) -> Result<Vec<String>> {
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
        if parts.len() == 3 && parts[1] == "liberty" && parts[2].ends_with("/present") {
            if let Some(cell) = parts[2].split('/').next() {
                cells.push(cell.to_string());
            }
        }
    }
    Ok(cells)
}

pub fn characterize(state: &State, options: &Options) -> Result<CheckReport> {
    let run_dir = state.run_dir(&options.build);
    std::fs::create_dir_all(&run_dir).with_context(|| format!("cannot create {}", run_dir.display()))?;

    // state
    let mismatch = kit::read_mismatch(&state.models_dir())?;
    let version = ngspice_version()?;
    write_atomic(
        &run_dir.join("state.json"),
        &serde_json::to_string_pretty(&StateRecord { state, mismatch: &mismatch, ngspice: version })?,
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

    // probe
    let header = kit::read_liberty_header(&state.header_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;
    let pool = Pool { state, cells: &cells, thresholds, run_dir: run_dir.clone(), workers: options.jobs };
    let mut points = BTreeMap::new();
    let mut probes: Vec<Job> = Vec::new();
    for cell in cells.values() {
        let tested = estimate::tested_points(cell)?;
        probes.extend(plan::probe_jobs(cell, &plan::probe_entries(cell, &tested), &thresholds, options.max_runs)?);
        points.insert(cell.name.clone(), tested);
    }
    eprintln!("lavfwatch: {} probe jobs, {} transients, {} workers", probes.len(), count(&probes), options.jobs);
    let begun = std::time::Instant::now();
    let (probe_results, mut times) = pool.run(&probes)?;

    // plan
    let mut jobs: Vec<Job> = Vec::new();
    let mut populations = BTreeMap::new();
    for cell in cells.values() {
        let steps = plan::steps_from_probes(cell, &probes, &probe_results, &thresholds)?;
        let devices: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        let population = sample::population(&cell.name, &devices, SAMPLES)?;
        jobs.extend(plan::grid_jobs(cell, &steps, options.max_runs)?);
        jobs.extend(plan::monte_carlo_jobs(cell, &points[&cell.name], &population, &steps, options.max_runs)?);
        populations.insert(cell.name.clone(), population);
    }
    std::fs::create_dir_all(run_dir.join("jobs"))?;
    write_atomic(&run_dir.join("jobs").join("plan.json"), &serde_json::to_string(&jobs)?)?;
    eprintln!("lavfwatch: {} jobs, {} transients, {} workers", jobs.len(), count(&jobs), options.jobs);

    // simulate
    let (results, more) = pool.run(&jobs)?;
    times.extend(more);
    write_benchmark(&run_dir, &times, begun.elapsed().as_secs_f64(), options.jobs)?;

    // estimate, write and check
    let mut estimates: BTreeMap<String, CellEstimates> = BTreeMap::new();
    let mut report = CheckReport {
        state: state.name.clone(),
        corner: state.liberty_corner.clone(),
        cells: Vec::new(),
        written: Vec::new(),
        left_out: Vec::new(),
        paths: None,
        mapping: None,
    };
    let lib_dir = run_dir.join("lib");
    let corner_dir = lib_dir.join(&state.liberty_corner);
    std::fs::create_dir_all(&corner_dir)?;
    for cell in cells.values() {
        let cell_jobs: Vec<Job> = jobs.iter().filter(|job| job.cell == cell.name).cloned().collect();
        let estimate = estimate::estimate_cell(cell, &cell_jobs, &results, state.vdd)?;
        let path = corner_dir.join(format!("{}.lib", cell.name));
        let name = liberty::library_name_for_cell(&cell.name, &state.liberty_corner);
        write_atomic(&path, &liberty::write_library(&header, state, &name, &[(cell, &estimate)])?)?;
        let written = as_written(cell, &estimate, &path)?;
        let items = check::sigma_check(cell, &written)?;
        let pass = items.iter().all(|item| item.pass);
        if pass {
            report.written.push(cell.name.clone());
        } else {
            std::fs::remove_file(&path)?;
            let table = corner_dir.join(format!("{}.sens.csv", cell.name));
            if table.exists() {
                std::fs::remove_file(&table)?;
            }
            report.left_out.push(cell.name.clone());
        }
        report.cells.push(CellCheck {
            cell: cell.name.clone(),
            devices: cell.devices.iter().map(|d| (d.name.clone(), d.sigma)).collect(),
            population_hash: sample::population_hash(&populations[&cell.name]),
            samples: SAMPLES,
            points: points[&cell.name].clone(),
            sigma: items,
            pass,
        });
        estimates.insert(cell.name.clone(), estimate);
    }
    let written: Vec<(&Cell, &CellEstimates)> =
        report.written.iter().map(|name| (&cells[name], &estimates[name])).collect();
    let merged = lib_dir.join(format!("{}.lib", state.liberty_corner));
    if written.is_empty() {
        if merged.exists() {
            std::fs::remove_file(&merged)?;
        }
    } else {
        let name = format!("lavfwatch_{}_{}", state.name, state.liberty_corner);
        write_atomic(&merged, &liberty::write_library(&header, state, &name, &written)?)?;
    }
    for (cell, estimate) in &written {
        write_atomic(&corner_dir.join(format!("{}.sens.csv", cell.name)), &sens_csv(cell, estimate)?)?;
    }

    // timed path and mapping
    if !options.skip_paths && !written.is_empty() {
        let report_dir = run_dir.join("report");
        report.paths = Some(paths::timed_path(state, &merged, &report_dir.join("path"))?);
        report.mapping = Some(paths::mapping(&merged, &report_dir.join("map"))?);
    }
    write_atomic(&run_dir.join("check.json"), &serde_json::to_string_pretty(&report)?)?;
    Ok(report)
}

/// The estimates with every default arc's sigma tables replaced by those read back
/// from the written library, so that the sigma check judges the file as OpenSTA reads it.
fn as_written(cell: &Cell, estimate: &CellEstimates, library: &Path) -> Result<CellEstimates> {
    let groups = kit::read_timing_groups(library, &cell.name)?;
    let mut written = estimate.clone();
    for (default, tables) in cell.default_arcs.iter().zip(written.defaults.iter_mut()) {
        let mut found = groups.iter().filter(|g| g.pin == default.output && g.related_pin == default.input);
        let group = found
            .next()
            .with_context(|| format!("{}: no timing group {} to {}", library.display(), default.input, default.output))?;
        if found.next().is_some() {
            bail!("{}: more than one timing group {} to {}", library.display(), default.input, default.output);
        }
        for (k, kind) in estimate::KINDS.iter().enumerate() {
            let name = format!("ocv_sigma_{}", kind);
            tables.sigma[k] = group
                .tables
                .get(&name)
                .with_context(|| format!("{}: {} to {} has no {}", library.display(), default.input, default.output, name))?
                .clone();
        }
    }
    Ok(written)
}

/// One row an entry of every nominal table of every default arc, with the local
/// sigma beside it, taken from the sigma table at that entry.
pub fn sens_csv(cell: &Cell, estimate: &CellEstimates) -> Result<String> {
    let mut text = String::from("related_pin,pin,table,slew_ns,load_pf,nominal_ns,local_sigma_ns\n");
    for (default, tables) in cell.default_arcs.iter().zip(&estimate.defaults) {
        for (k, kind) in estimate::KINDS.iter().enumerate() {
            let nominal = &tables.nominal[k];
            let sigma = &tables.sigma[k];
            for (i, slew) in nominal.index_1.iter().enumerate() {
                for (j, load) in nominal.index_2.iter().enumerate() {
                    let row = sigma.index_1.iter().position(|v| v == slew);
                    let column = sigma.index_2.iter().position(|v| v == load);
                    let (Some(row), Some(column)) = (row, column) else {
                        bail!("{}: nominal entry {} ns, {} pF is not on the sigma grid", cell.name, slew, load);
                    };
                    text.push_str(&format!(
                        "{},{},{},{},{},{:.6e},{:.6e}\n",
                        default.input, default.output, kind, slew, load, nominal.values[i][j], sigma.values[row][column]
                    ));
                }
            }
        }
    }
    Ok(text)
}

/// Prints the outcome and decides the exit: a missed gate fails unless its cell
/// stands on the pending list.
pub fn verdict(report: &CheckReport, pending: &Path) -> Result<()> {
    let listed = listed_cells(pending)?;
    let mut failures = Vec::new();
    for cell in &report.cells {
        let misses: Vec<&SigmaItem> = cell.sigma.iter().filter(|item| !item.pass).collect();
        println!(
            "sigma check {}: {} of {} points pass",
            cell.cell,
            cell.sigma.len() - misses.len(),
            cell.sigma.len()
        );
        for item in &misses {
            println!("  miss: {}", item.describe());
        }
        if !misses.is_empty() && !listed.contains(&cell.cell) {
            failures.push(format!("sigma check failed on {} ({} points missed)", cell.cell, misses.len()));
        }
    }
    if let Some(path) = &report.paths {
        println!("{}", path_summary(path));
        if !path.pass {
            failures.push("timed path check failed".to_string());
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
    core_seconds: f64,
    core_seconds_per_transient: f64,
}

#[derive(Serialize)]
struct Benchmark {
    workers: usize,
    cores: usize,
    wall_seconds: f64,
    transients: usize,
    cells: Vec<CellBenchmark>,
}

/// Transients and core time per cell, with the simulation's wall time.
fn write_benchmark(run_dir: &Path, times: &[crate::simulate::pool::JobTime], wall: f64, workers: usize) -> Result<()> {
    let mut cells: BTreeMap<String, CellBenchmark> = BTreeMap::new();
    for time in times {
        let entry = cells.entry(time.cell.clone()).or_insert(CellBenchmark {
            cell: time.cell.clone(),
            jobs: 0,
            transients: 0,
            core_seconds: 0.0,
            core_seconds_per_transient: 0.0,
        });
        entry.jobs += 1;
        entry.transients += time.runs;
        entry.core_seconds += time.seconds;
    }
    for entry in cells.values_mut() {
        entry.core_seconds_per_transient = entry.core_seconds / entry.transients.max(1) as f64;
    }
    let benchmark = Benchmark {
        workers,
        cores: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        wall_seconds: wall,
        transients: times.iter().map(|t| t.runs).sum(),
        cells: cells.into_values().collect(),
    };
    for cell in &benchmark.cells {
        eprintln!(
            "lavfwatch: {}: {} transients, {:.4} core-seconds a transient",
            cell.cell, cell.transients, cell.core_seconds_per_transient
        );
    }
    eprintln!(
        "lavfwatch: {} transients in {:.1} s wall time on {} workers, {} cores",
        benchmark.transients, benchmark.wall_seconds, benchmark.workers, benchmark.cores
    );
    let dir = run_dir.join("report");
    std::fs::create_dir_all(&dir)?;
    write_atomic(&dir.join("benchmark.json"), &serde_json::to_string_pretty(&benchmark)?)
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
    format!("timed path {}\n  {}\n  {}", path.stages.join(" -> "), edge("rising", &path.rise), edge("falling", &path.fall))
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
    use crate::estimate::ArcTables;
    use crate::table::Table;

    #[test]
    fn sens_csv_takes_sigma_at_the_nominal_entry() {
        // nominal grid 2 by 2 inside a 4 by 3 sigma grid; every sigma entry differs
        let nominal = Table::new(vec![0.1, 0.4], vec![0.01, 0.04], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).unwrap();
        let sigma_values: Vec<Vec<f64>> = (0..4).map(|i| (0..3).map(|j| 0.001 * (10 * i + j + 1) as f64).collect()).collect();
        let sigma = Table::new(vec![0.1, 0.2, 0.3, 0.4], vec![0.01, 0.02, 0.04], sigma_values).unwrap();
        let mut cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        cell.sigma_slews = vec![0.1, 0.2, 0.3, 0.4];
        cell.sigma_loads = vec![0.01, 0.02, 0.04];
        let estimate = CellEstimates {
            cell: cell.name.clone(),
            arcs: vec![],
            defaults: vec![ArcTables { nominal: vec![nominal.clone(); 4], sigma: vec![sigma.clone(); 4] }],
            points: vec![],
            monte_carlo: vec![],
            capacitance: vec![],
        };
        let text = sens_csv(&cell, &estimate).unwrap();
        let first: Vec<&str> = text.lines().nth(1).unwrap().split(',').collect();
        assert_eq!(first[..5], ["A", "Y", "cell_rise", "0.1", "0.01"]);
        assert_eq!(first[6], "1.000000e-3");
        // slew 0.4 is sigma row 3, load 0.04 sigma column 2
        let last: Vec<&str> = text.lines().nth(4).unwrap().split(',').collect();
        assert_eq!(last[3..], ["0.4", "0.04", "4.000000e0", "3.300000e-2"]);

        let mut off = estimate.clone();
        off.defaults[0].sigma[0].index_2[2] = 0.05;
        assert!(sens_csv(&cell, &off).is_err());
    }
}
