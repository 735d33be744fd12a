use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::cells::{self, Arc, Device};
use crate::estimate::grid::inside_point;
use crate::estimate::refine;
use crate::estimate::study::{self, AdditivityItem, Claim, EstimateItem, MonteCarloItem, Summary, TailItem};
use crate::estimate::{arc_label, gates, sample};
use crate::files::{write_atomic, RunLock};
use crate::kit;
use crate::simulate::bench::Bench;
use crate::simulate::cache::Cache;
use crate::simulate::plan::{Estimator, Planner, Point, What, SAMPLES, TAIL_SAMPLES};
use crate::simulate::pool::Pool;
use crate::simulate::thresholds::Thresholds;
use crate::state::State;
use crate::units::significant;

/// The cell and input of the tail point, at the inside point of the input's arc.
pub const TAIL_CELL: &str = "sg13g2_nor2_2";
pub const TAIL_INPUT: &str = "A";

/// The part of a run's cells.json that the study holds the cells built again against.
#[derive(Deserialize)]
struct RecordedCell {
    devices: Vec<Device>,
    arcs: Vec<Arc>,
}

pub struct StudyOptions {
    pub build: PathBuf,
    pub jobs: usize,
    pub max_runs: usize,
    /// cells of the run folder to study; all of them when empty
    pub cells: Vec<String>,
    /// run the 4000 samples of the tail point
    pub tail_point: bool,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct CellStudy {
    pub cell: String,
    pub devices: Vec<String>,
    pub tested: Vec<(String, Vec<(f64, f64)>)>,
    pub items: Vec<EstimateItem>,
    pub monte_carlo: Vec<MonteCarloItem>,
    pub additivity: Vec<AdditivityItem>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct TailStudy {
    pub cell: String,
    pub arc: String,
    pub point: (f64, f64),
    pub samples: usize,
    pub items: Vec<TailItem>,
    pub claims: Vec<Claim>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct StudyReport {
    pub state: String,
    pub cells: Vec<CellStudy>,
    pub summaries: Vec<Summary>,
    pub claims: Vec<Claim>,
    pub tail: Option<TailStudy>,
    /// parts of the study that were not run, with the reason
    pub not_run: Vec<String>,
    /// transients simulated and answered by the cache, by cell
    pub transients: BTreeMap<String, usize>,
    pub cached: BTreeMap<String, usize>,
}

/// Every estimator at every tested point of every cell of a characterised state, against
/// the Monte Carlo runs there, and the tail point where asked. The runs of the
/// characterisation come from the cache. The report is written before an additivity
/// miss fails the study.
pub fn study(state: &State, options: &StudyOptions) -> Result<StudyReport> {
    let run_dir = state.run_dir(&options.build);
    let _lock = RunLock::take(&run_dir)?;
    let grid_path = run_dir.join("grid.json");
    let grid_file = refine::read_grid_file(&grid_path).with_context(|| format!("the study of {} needs a characterised run folder", state.name))?;
    let names: Vec<String> = if options.cells.is_empty() { grid_file.keys().cloned().collect() } else { options.cells.clone() };
    if names.is_empty() {
        bail!("{} holds no characterised cell", grid_path.display());
    }
    let study_dir = run_dir.join("study");
    if study_dir.exists() {
        std::fs::remove_dir_all(&study_dir).with_context(|| format!("cannot remove {}", study_dir.display()))?;
    }
    std::fs::create_dir_all(study_dir.join("jobs"))?;

    let state = &kit::tree::prepare_kit(state, &options.build)?;
    let fingerprint = kit::fingerprint::fingerprint(state, &study_dir.join("fingerprint"))?;
    let cache = Cache::open(&options.build, state, &fingerprint, true)?;

    // cells, built again, which must have the devices and arcs of the characterisation
    let recorded: BTreeMap<String, RecordedCell> = serde_json::from_str(&std::fs::read_to_string(run_dir.join("cells.json")).with_context(|| format!("cannot read {}", run_dir.join("cells.json").display()))?)
        .with_context(|| format!("cannot parse {}", run_dir.join("cells.json").display()))?;
    let mut cells = BTreeMap::new();
    for name in &names {
        let cell = cells::build_cell(state, name, &study_dir.join("cells").join(name)).with_context(|| format!("cell {} of state {}", name, state.name))?;
        let earlier = recorded.get(name).with_context(|| format!("{} was not characterised in {}", name, run_dir.display()))?;
        let devices = |devices: &[Device]| devices.iter().map(|device| (device.name.clone(), device.sigma)).collect::<Vec<_>>();
        let arcs = |arcs: &[Arc]| arcs.iter().map(arc_label).collect::<Vec<_>>();
        if devices(&cell.devices) != devices(&earlier.devices) || arcs(&cell.arcs) != arcs(&earlier.arcs) {
            bail!("{}: its devices or arcs differ from those of the characterisation in {}", name, run_dir.display());
        }
        cells.insert(name.clone(), cell);
    }
    let grids = refine::grids_for(&grid_file, &grid_path, &cells)?;

    let mut populations = BTreeMap::new();
    let mut tail = BTreeMap::new();
    for cell in cells.values() {
        let devices: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        populations.insert(cell.name.clone(), sample::population(&cell.name, &devices, SAMPLES)?);
        if options.tail_point && cell.name == TAIL_CELL {
            tail.insert(cell.name.clone(), sample::population(&cell.name, &devices, TAIL_SAMPLES)?);
        }
    }
    if options.tail_point && tail.is_empty() {
        bail!("the tail point lies on {} input {}, which this study does not hold; leave it out with --no-tail-point", TAIL_CELL, TAIL_INPUT);
    }

    let header = kit::read_liberty_header(&state.header_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;
    let mut bench = Bench::new(
        Pool { state, cells: &cells, thresholds, run_dir: study_dir.clone(), workers: options.jobs, cache: Some(&cache), corner_step: None },
        Planner { tail, ..Planner::new(&cells, &populations, thresholds, options.max_runs, options.jobs) },
    );

    // the probes that the tested points take their edges from, then every estimator's runs
    let mut tested = BTreeMap::new();
    let mut corners = Vec::new();
    let mut needs = Vec::new();
    for cell in cells.values() {
        let points = gates::tested_by_arc(cell, &grids[&cell.name])?;
        for (arc, at) in points.iter().enumerate() {
            let grid = &grids[&cell.name].inputs[&cell.arcs[arc].input].sigma.grid;
            for point in at {
                let place = Point::new(&cell.name, arc, point.0, point.1);
                if grid.slews.contains(&point.0) && grid.loads.contains(&point.1) {
                    corners.push((place.clone(), What::Nominal));
                } else {
                    let around = grid.cell_of(point.0, point.1)?;
                    for slew in around.slews {
                        for load in around.loads {
                            corners.push((Point::new(&cell.name, arc, slew, load), What::Nominal));
                        }
                    }
                }
                for estimator in Estimator::ALL {
                    needs.push((place.clone(), What::Sigma(estimator)));
                }
                for estimator in [Estimator::Sensitivity, Estimator::Design] {
                    needs.push((place.clone(), What::HalfStep(estimator)));
                }
                for literal in [false, true] {
                    needs.push((place.clone(), What::Members { literal }));
                }
                needs.push((place, What::MonteCarlo));
            }
        }
        tested.insert(cell.name.clone(), points);
    }
    bench.ensure("study corners", &corners)?;
    gates::edges_inside(&mut bench, &cells, &grids, &needs)?;
    bench.ensure("study", &needs)?;

    let mut not_run = Vec::new();
    let tail_place = if options.tail_point {
        let cell = &cells[TAIL_CELL];
        let arc = cell.arcs.iter().position(|arc| arc.input == TAIL_INPUT).with_context(|| format!("{} has no arc of input {}", TAIL_CELL, TAIL_INPUT))?;
        let inside = inside_point(&cell.kit_slews, &cell.kit_loads)?;
        let place = Point::new(TAIL_CELL, arc, inside.0, inside.1);
        let mut needs = vec![(place.clone(), What::Tail { finer: false }), (place.clone(), What::Tail { finer: true })];
        needs.extend(Estimator::ALL.iter().map(|estimator| (place.clone(), What::HalfStep(*estimator))));
        gates::edges_inside(&mut bench, &cells, &grids, &needs)?;
        bench.ensure("tail point", &needs)?;
        Some(place)
    } else {
        not_run.push(format!("the tail point of {} samples on {} {} (--no-tail-point)", TAIL_SAMPLES, TAIL_CELL, TAIL_INPUT));
        None
    };

    // figures
    let mut report = StudyReport {
        state: state.name.clone(),
        cells: Vec::new(),
        summaries: Vec::new(),
        claims: Vec::new(),
        tail: None,
        not_run,
        transients: bench.store.transients.clone(),
        cached: bench.store.cached.clone(),
    };
    for cell in cells.values() {
        let points = &tested[&cell.name];
        let mut entry = CellStudy {
            cell: cell.name.clone(),
            devices: cell.devices.iter().map(|device| device.name.clone()).collect(),
            tested: cell.arcs.iter().map(arc_label).zip(points.iter().cloned()).collect(),
            items: Vec::new(),
            monte_carlo: Vec::new(),
            additivity: Vec::new(),
        };
        for (arc, at) in points.iter().enumerate() {
            for point in at {
                let place = Point::new(&cell.name, arc, point.0, point.1);
                let (items, carlo) = study::point_items(&bench.store, cell, &place, &populations[&cell.name])?;
                entry.items.extend(items);
                entry.monte_carlo.extend(carlo);
                entry.additivity.extend(study::additivity_items(&bench.store, cell, &place, &[false, true])?);
            }
        }
        let count: usize = points.iter().map(Vec::len).sum();
        report.summaries.extend(study::summaries(cell, count, &entry.items)?);
        report.cells.push(entry);
    }
    let cell_items: Vec<study::CellItem> = report.cells.iter().flat_map(|cell| cell.items.iter().map(|item| study::CellItem { cell: cell.cell.clone(), item })).collect();
    report.claims = study::claims(&report.summaries, &cell_items, &names)?;
    if let Some(place) = tail_place {
        let cell = &cells[TAIL_CELL];
        let items = study::tail_items(&bench.store, cell, &place, &bench.planner.tail[TAIL_CELL])?;
        let claims = study::tail_claims(TAIL_CELL, &items)?;
        report.tail = Some(TailStudy { cell: TAIL_CELL.to_string(), arc: arc_label(&cell.arcs[place.arc]), point: (place.slew, place.load), samples: TAIL_SAMPLES, items, claims });
    }
    report.transients = bench.store.transients.clone();
    report.cached = bench.store.cached.clone();

    write_atomic(&study_dir.join("study.json"), &serde_json::to_string_pretty(&report)?)?;
    write_atomic(&study_dir.join("study.md"), &markdown(&report)?)?;
    let misses: Vec<String> = report.cells.iter().flat_map(|cell| &cell.additivity).filter(|item| !item.pass).map(AdditivityItem::describe).collect();
    if !misses.is_empty() {
        bail!("cluster additivity failed on {} items, the report is in {}:\n{}", misses.len(), study_dir.display(), misses.join("\n"));
    }
    Ok(report)
}

fn point_text(point: (f64, f64)) -> String {
    format!("{} ns, {} pF", significant(point.0, 5), significant(point.1, 5))
}

/// The study report as Markdown.
pub fn markdown(report: &StudyReport) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Estimator study of state {}\n", report.state)?;
    writeln!(out, "Every estimator runs at every tested point of each cell and is compared with the {} Monte Carlo samples there. Errors are absolute, in ps. The tail error is the largest difference of predicted and simulated value over the samples beyond {} sigma, each taken from its own nominal run.\n", SAMPLES, study::TAIL_SIGMAS)?;
    for part in &report.not_run {
        writeln!(out, "Not run: {}.\n", part)?;
    }

    writeln!(out, "## Estimators\n")?;
    writeln!(out, "| cell | estimator | runs a point | tested points | runs | within the sigma bound | median error | largest error | largest relative error | largest tail error |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|")?;
    for summary in &report.summaries {
        writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} of {} | {:.3} | {:.3} ({} {} at {}) | {:.1}% | {:.3} |",
            summary.cell,
            summary.estimator,
            summary.runs_a_point,
            summary.points,
            summary.runs,
            summary.within_gate,
            summary.items,
            summary.median_error_ps,
            summary.largest_error.error_ps,
            summary.largest_error.arc,
            summary.largest_error.kind,
            point_text(summary.largest_error.point),
            summary.largest_relative.relative * 100.0,
            summary.largest_tail.tail_error_ps
        )?;
    }
    for cell in &report.cells {
        let runs = cell.tested.iter().map(|(_, points)| points.len()).sum::<usize>() * SAMPLES;
        writeln!(out, "\nMonte Carlo on {}: {} runs a point, {} runs.", cell.cell, SAMPLES, runs)?;
    }

    writeln!(out, "\n## The survey's claims\n")?;
    writeln!(out, "| claim | cell | measured | result |")?;
    writeln!(out, "|---|---|---|---|")?;
    for claim in report.claims.iter().chain(report.tail.iter().flat_map(|tail| &tail.claims)) {
        writeln!(out, "| {} | {} | {} | {} |", claim.claim, claim.cell, claim.measured, claim.held.text())?;
    }

    writeln!(out, "\n## Cluster additivity\n")?;
    writeln!(out, "| cell | items | passed | largest share of its limit |")?;
    writeln!(out, "|---|---|---|---|")?;
    for cell in &report.cells {
        let worst = study::largest(&cell.additivity, |item| (item.cluster_ps_per_v - item.devices_ps_per_v).abs() / item.limit_ps_per_v)?;
        writeln!(
            out,
            "| {} | {} | {} | {:.2} ({} {} {} cluster at {}) |",
            cell.cell,
            cell.additivity.len(),
            cell.additivity.iter().filter(|item| item.pass).count(),
            (worst.cluster_ps_per_v - worst.devices_ps_per_v).abs() / worst.limit_ps_per_v,
            worst.arc,
            worst.kind,
            worst.cluster,
            point_text(worst.point)
        )?;
    }

    writeln!(out, "\n## Every tested point\n")?;
    writeln!(out, "Sigma in ps by estimator, with the Monte Carlo mean shift and skewness beside those of the design of experiments' surface.\n")?;
    writeln!(out, "| cell | arc | point | kind | Monte Carlo | sensitivity | cluster | cluster_literal | doe | mean shift MC | mean shift doe | skewness MC | skewness doe |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for cell in &report.cells {
        for carlo in &cell.monte_carlo {
            let of = |estimator: Estimator| {
                cell.items
                    .iter()
                    .find(|item| item.estimator == estimator.name() && item.arc == carlo.arc && item.point == carlo.point && item.kind == carlo.kind)
                    .with_context(|| format!("{} {} {}: no {} item", cell.cell, carlo.arc, carlo.kind, estimator.name()))
            };
            let design = of(Estimator::Design)?;
            writeln!(
                out,
                "| {} | {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2} | {:.2} |",
                cell.cell,
                carlo.arc,
                point_text(carlo.point),
                carlo.kind,
                carlo.sigma_ps,
                of(Estimator::Sensitivity)?.sigma_ps,
                of(Estimator::Cluster)?.sigma_ps,
                of(Estimator::ClusterLiteral)?.sigma_ps,
                design.sigma_ps,
                carlo.mean_shift_ps,
                design.mean_shift_ps,
                carlo.skewness,
                design.skewness
            )?;
        }
    }

    if let Some(tail) = &report.tail {
        writeln!(out, "\n## Tail point\n")?;
        writeln!(out, "{} {} at {}, {} samples. Quantiles are deviations from each one's own nominal run, in ps. The floor is the largest change of the Monte Carlo, sensitivity or design value when its runs are repeated at half their step.\n", tail.cell, tail.arc, point_text(tail.point), tail.samples)?;
        writeln!(out, "| kind | quantile | estimator | value | at half the step | error | floor |")?;
        writeln!(out, "|---|---|---|---|---|---|---|")?;
        for item in &tail.items {
            writeln!(out, "| {} | {:.3}% | {} | {:.4} | {:.4} | {:.4} | {:.4} |", item.kind, item.quantile * 100.0, item.estimator, item.value_ps, item.finer_ps, item.error_ps, item.floor_ps)?;
        }
    }
    Ok(out)
}
