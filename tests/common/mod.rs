//! What the tests of the README's watch share: the build folder the watch wrote, the
//! written library of sg13g2_inv_8 in one state, and a bench of that cell in that
//! state for direct runs. Each test file uses a part of it.

#![allow(dead_code)]

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use lavfwatch::cells::{build_cell, Cell};
use lavfwatch::estimate::sample::population;
use lavfwatch::kit::{read_liberty_header, read_timing_groups, TimingGroup};
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::plan::{Planner, SAMPLES};
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::Thresholds;
use lavfwatch::state::State;

pub const INV: &str = "sg13g2_inv_8";

/// The build folder of the watch: build, or LAVFWATCH_BUILD.
pub fn build_folder() -> PathBuf {
    PathBuf::from(std::env::var("LAVFWATCH_BUILD").unwrap_or_else(|_| "build".to_string()))
}

/// ngspice processes of a direct run: LAVFWATCH_WORKERS, 2 unless set.
pub fn workers() -> usize {
    std::env::var("LAVFWATCH_WORKERS").map_or(2, |text| text.parse().expect("LAVFWATCH_WORKERS is a count"))
}

pub fn state(name: &str) -> State {
    State::load(Path::new(&format!("states/{}.toml", name))).unwrap()
}

/// The run folder of a state of the watch.
pub fn run_folder(state: &State) -> PathBuf {
    build_folder().join("runs").join(&state.name)
}

/// The written library of inv_8 in one state of the watch, and its one timing group.
pub fn written_group(state: &State) -> TimingGroup {
    let library = run_folder(state).join("lib").join(&state.liberty_corner).join(format!("{}.lib", INV));
    let groups = read_timing_groups(&library, INV).unwrap_or_else(|error| panic!("{:#}", error));
    let [group] = &groups[..] else { panic!("{} holds {} timing groups of {}", library.display(), groups.len(), INV) };
    group.clone()
}

/// inv_8 in one state as characterize sets it up, for a bench of direct runs.
pub struct Setup {
    pub state: State,
    pub cells: BTreeMap<String, Cell>,
    pub populations: BTreeMap<String, Vec<Vec<f64>>>,
    pub thresholds: Thresholds,
}

impl Setup {
    pub fn new(state: State, dir: &Path) -> Setup {
        let cell = build_cell(&state, INV, &dir.join("cell")).unwrap();
        let devices: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        let populations = BTreeMap::from([(cell.name.clone(), population(&cell.name, &devices, SAMPLES).unwrap())]);
        let thresholds = Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap();
        Setup { state, cells: BTreeMap::from([(cell.name.clone(), cell)]), populations, thresholds }
    }

    pub fn cell(&self) -> &Cell {
        &self.cells[INV]
    }

    /// A bench of no cache whose runs go to `dir`.
    pub fn bench(&self, dir: &Path) -> Bench<'_> {
        Bench::new(
            Pool { state: &self.state, cells: &self.cells, thresholds: self.thresholds, run_dir: dir.to_path_buf(), workers: workers(), cache: None, corner_step: None },
            Planner::new(&self.cells, &self.populations, self.thresholds, 400, workers()),
        )
    }
}

/// One row of a case file: a state, a table of inv_8 and a point, slew in ns and
/// load in pF.
#[derive(Debug, PartialEq)]
pub struct Row {
    pub state: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
}

/// The rows of a case file: the header line, then state, table, slew and load, with
/// the table one of `tables`. Comment lines start with '#'; any other line that does
/// not parse fails, and so does a file without rows.
pub fn read_rows(text: &str, tables: &[&str]) -> Result<Vec<Row>> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#'));
    match lines.next() {
        Some((_, header)) if header.trim() == "state,table,slew_ns,load_pf" => {}
        other => bail!("the case file starts with {:?}, not its header", other.map(|(_, line)| line)),
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let [state, table, slew, load] = fields[..] else {
            bail!("line {}: {} fields where 4 are needed", number + 1, fields.len());
        };
        if !tables.contains(&table) {
            bail!("line {}: {} is none of the tables {:?}", number + 1, table, tables);
        }
        let value = |text: &str| -> Result<f64> {
            let value: f64 = text.parse().with_context(|| format!("line {}: {} is no number", number + 1, text))?;
            if !(value.is_finite() && value > 0.0) {
                bail!("line {}: {} is not a positive value", number + 1, text);
            }
            Ok(value)
        };
        rows.push(Row { state: state.to_string(), table: table.to_string(), slew: value(slew)?, load: value(load)? });
    }
    if rows.is_empty() {
        bail!("the case file holds no row");
    }
    Ok(rows)
}
