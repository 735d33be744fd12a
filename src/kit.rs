use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// A subcircuit as read from the kit SPICE netlist.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// the `.subckt` line to the `.ends` line, continuation lines joined, as in the file
    pub lines: Vec<String>,
}

/// A line of a kit file that a figure was read from.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SourceLine {
    pub file: PathBuf,
    /// counted from 1
    pub line: usize,
    pub text: String,
    pub value: f64,
}

/// The kit's threshold mismatch coefficients, volts times micrometres.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Mismatch {
    pub nmos: SourceLine,
    pub pmos: SourceLine,
}

/// One group of the Liberty header, kept as text.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct HeaderGroup {
    /// group kind, such as operating_conditions or lu_table_template
    pub kind: String,
    pub name: String,
    /// the whole group, from its first line to its closing brace
    pub text: String,
}

/// The library-level part of a kit Liberty file, before its first cell.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct LibertyHeader {
    pub library: String,
    /// simple and complex attributes in file order, such as ("time_unit", "\"1ns\"")
    pub attributes: Vec<(String, String)>,
    pub groups: Vec<HeaderGroup>,
}

/// Index values of a cell's delay tables in the kit Liberty, ns and pF.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CellIndex {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn read_subckt(netlist: &Path, cell: &str) -> Result<Subckt> {
    bail!("read_subckt({}, {}) is not built yet", netlist.display(), cell)
}
