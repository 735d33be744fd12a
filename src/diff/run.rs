use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cells::Cell;
use crate::characterize::{read_back, CheckReport};
use crate::estimate::refine::{read_grid_file, GridFile};
use crate::estimate::ArcTables;
use crate::kit::{read_pin_capacitances, LibertyCapacitance, Mismatch};
use crate::state::State;
use crate::table::Table;

use super::sensitivities::read_sensitivities;

pub use crate::kit::fingerprint::FileRecord as FingerprintFile;

/// The fingerprint of a state as state.json holds it, with the reference figures read
/// by name, so that the diff lists whatever figures the two states hold.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Fingerprint {
    /// path below the kit root
    pub files: BTreeMap<String, FingerprintFile>,
    /// reference figures by name, such as nmos_drain_current_a
    pub reference: BTreeMap<String, f64>,
    pub ngspice: String,
}

/// state.json of a run folder.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct StateRecord {
    pub state: State,
    pub mismatch: Mismatch,
    pub ngspice: String,
    pub fingerprint: Fingerprint,
}

/// The written arcs and input pins of one cell, read back from its Liberty file.
#[derive(Clone, Debug)]
pub struct WrittenCell {
    pub library: PathBuf,
    /// label and tables of every written arc, in file order
    pub arcs: Vec<(String, ArcTables)>,
    /// the global sensitivity tables of every arc of `arcs`, from CELL.sens.csv: for
    /// each of SENSITIVITY_KINDS the four tables of KINDS order, in their own units
    pub sensitivities: Vec<Vec<Table>>,
    /// one per input, in the order of the cell's inputs, pF
    pub pins: Vec<LibertyCapacitance>,
}

/// A characterised run folder.
pub struct Run {
    pub folder: PathBuf,
    pub record: StateRecord,
    pub cells: BTreeMap<String, Cell>,
    pub check: CheckReport,
    /// grid.json: the sigma grids with the source of every entry, and the tested points
    pub grids: GridFile,
    /// the cells that check.json lists as written
    pub written: BTreeMap<String, WrittenCell>,
}

impl Run {
    pub fn name(&self) -> &str {
        &self.record.state.name
    }

    pub fn library(&self, cell: &str) -> PathBuf {
        self.folder.join("lib").join(&self.record.state.liberty_corner).join(format!("{}.lib", cell))
    }

    pub fn sensitivity_table(&self, cell: &str) -> PathBuf {
        self.folder.join("lib").join(&self.record.state.liberty_corner).join(format!("{}.sens.csv", cell))
    }
}

fn read_json<T: DeserializeOwned>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{} is garbled", path.display()))
}

/// Reads state.json, cells.json, check.json, and the Liberty file and CELL.sens.csv of
/// every written cell.
pub fn read_run(folder: &Path) -> Result<Run> {
    if !folder.is_dir() {
        bail!("run folder {} does not exist", folder.display());
    }
    let record: StateRecord = read_json(&folder.join("state.json"))?;
    let cells: BTreeMap<String, Cell> = read_json(&folder.join("cells.json"))?;
    let check: CheckReport = read_json(&folder.join("check.json"))?;
    let check_path = folder.join("check.json");

    // the files must be of one run
    let state = &record.state;
    if check.state != state.name || check.corner != state.liberty_corner {
        bail!(
            "{} is of state {} at corner {}, but {} is of state {} at corner {}",
            check_path.display(),
            check.state,
            check.corner,
            folder.join("state.json").display(),
            state.name,
            state.liberty_corner
        );
    }
    for (name, cell) in &cells {
        if &cell.name != name {
            bail!("{} holds cell {} under the name {}", folder.join("cells.json").display(), cell.name, name);
        }
        let count = check.cells.iter().filter(|checked| &checked.cell == name).count();
        if count != 1 {
            bail!("{} holds {} checks of cell {}, which cells.json holds", check_path.display(), count, name);
        }
    }
    if let Some(checked) = check.cells.iter().find(|checked| !cells.contains_key(&checked.cell)) {
        bail!("{} checks cell {}, which {} does not hold", check_path.display(), checked.cell, folder.join("cells.json").display());
    }
    for (k, name) in check.written.iter().enumerate() {
        if !cells.contains_key(name) || check.written[..k].contains(name) || check.left_out.contains(name) {
            bail!("{} lists {} as written, but it is not one cell of cells.json that was not left out", check_path.display(), name);
        }
    }

    let grids = read_grid_file(&folder.join("grid.json"))?;
    let mut run = Run { folder: folder.to_path_buf(), record, cells, check, grids, written: BTreeMap::new() };
    for name in &run.check.written {
        let cell = &run.cells[name];
        let grids = run.grids.get(name).with_context(|| format!("{} holds no sigma grid for {}", folder.join("grid.json").display(), name))?;
        if let Some(input) = cell.inputs.iter().find(|input| !grids.inputs.contains_key(*input)) {
            bail!("{} holds no sigma grid for {} input {}", folder.join("grid.json").display(), name, input);
        }
        let library = run.library(name);
        let tables = read_back(cell, &library)?;
        let arcs: Vec<(String, ArcTables)> = cell.written_arcs().iter().map(|arc| cell.written_label(arc)).zip(tables).collect();
        let sensitivities = read_sensitivities(&run.sensitivity_table(name), folder, cell, &arcs)?;
        let found = read_pin_capacitances(&library, name)?;
        let mut pins = Vec::new();
        for input in &cell.inputs {
            let mut matching = found.iter().filter(|pin| &pin.pin == input);
            let pin = matching.next().with_context(|| format!("{}: cell {} has no input pin {}", library.display(), name, input))?;
            if matching.next().is_some() {
                bail!("{}: cell {} gives input pin {} twice", library.display(), name, input);
            }
            pins.push(pin.clone());
        }
        if let Some(extra) = found.iter().find(|pin| !cell.inputs.contains(&pin.pin)) {
            bail!("{}: cell {} has an input pin {} that cells.json does not hold", library.display(), name, extra.pin);
        }
        run.written.insert(name.clone(), WrittenCell { library, arcs, sensitivities, pins });
    }
    Ok(run)
}
