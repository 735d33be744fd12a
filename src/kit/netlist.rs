use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// A subcircuit as read from the kit SPICE netlist.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// the `.subckt` line to the `.ends` line, continuation lines joined, as in the file
    pub lines: Vec<String>,
}

/// First word of a netlist line in lower case, empty for a blank line.
pub fn keyword(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

pub fn read_subckt(netlist: &Path, cell: &str) -> Result<Subckt> {
    let text =
        std::fs::read_to_string(netlist).with_context(|| format!("cannot read kit netlist {}", netlist.display()))?;

    // join continuation lines
    let mut logical: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            let Some(last) = logical.last_mut() else {
                bail!("{}: continuation line before any line", netlist.display());
            };
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            logical.push(line.to_string());
        }
    }

    let mut found: Option<Subckt> = None;
    let mut index = 0;
    while index < logical.len() {
        let line = &logical[index];
        let words: Vec<&str> = line.split_whitespace().collect();
        if keyword(line) != ".subckt" || words.len() < 2 || words[1] != cell {
            index += 1;
            continue;
        }
        if found.is_some() {
            bail!("{}: cell {} is defined twice", netlist.display(), cell);
        }
        let mut ports = Vec::new();
        for word in &words[2..] {
            if word.contains('=') || word.eq_ignore_ascii_case("params:") {
                bail!(
                    "{}: subcircuit {} has parameters, which the bench does not handle: '{}'",
                    netlist.display(),
                    cell,
                    line
                );
            }
            ports.push(word.to_string());
        }
        let mut lines = vec![line.clone()];
        let mut closed = false;
        index += 1;
        while index < logical.len() {
            let line = &logical[index];
            lines.push(line.clone());
            index += 1;
            match keyword(line).as_str() {
                ".ends" => {
                    closed = true;
                    break;
                }
                ".subckt" => {
                    bail!("{}: subcircuit {} has no .ends before the next .subckt", netlist.display(), cell)
                }
                _ => {}
            }
        }
        if !closed {
            bail!("{}: subcircuit {} has no .ends", netlist.display(), cell);
        }
        found = Some(Subckt { name: cell.to_string(), ports, lines });
    }
    found.with_context(|| format!("cell {} is not in the kit netlist {}", cell, netlist.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::{case, stdcell};
    use std::path::PathBuf;

    fn netlist() -> PathBuf {
        stdcell("spice/sg13g2_stdcell.spice")
    }

    #[test]
    fn subckt_inv_8() {
        let subckt = read_subckt(&netlist(), "sg13g2_inv_8").unwrap();
        assert_eq!(subckt.name, "sg13g2_inv_8");
        assert_eq!(subckt.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(subckt.lines.len(), 4);
        assert_eq!(subckt.lines[0], ".subckt sg13g2_inv_8 Y A VDD VSS");
        assert!(subckt.lines[1].starts_with("XN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 "));
        assert_eq!(subckt.lines[3], ".ends");
    }

    #[test]
    fn subckt_nor2_2_and_a22oi_1() {
        let nor = read_subckt(&netlist(), "sg13g2_nor2_2").unwrap();
        assert_eq!(nor.ports, ["Y", "A", "B", "VDD", "VSS"]);
        assert_eq!(nor.lines.len(), 6);
        assert!(nor.lines[4].starts_with("XP1 Y B net1 VDD sg13_lv_pmos w=2.24u "));
        let aoi = read_subckt(&netlist(), "sg13g2_a22oi_1").unwrap();
        assert_eq!(aoi.ports, ["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"]);
        assert_eq!(aoi.lines.len(), 10);
    }

    #[test]
    fn missing_cell_names_the_netlist() {
        let error = read_subckt(&netlist(), "sg13g2_inv_99").unwrap_err().to_string();
        assert!(error.contains("sg13g2_inv_99"), "{}", error);
        assert!(error.contains(&netlist().display().to_string()), "{}", error);
        let error = read_subckt(&case("no_such_netlist.spice"), "sg13g2_inv_8").unwrap_err().to_string();
        assert!(error.contains("no_such_netlist.spice"), "{}", error);
    }

    #[test]
    fn continuation_lines_are_joined() {
        let subckt = read_subckt(&case("netlist.spice"), "unit_inv_1").unwrap();
        assert_eq!(
            subckt.lines,
            [
                ".SUBCKT unit_inv_1 Y A VDD VSS",
                "* pull-down",
                "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1",
                "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n",
                ".ENDS unit_inv_1",
            ]
        );
    }

    #[test]
    fn broken_subckts_fail() {
        for (cell, word) in [("unit_open_1", ".ends"), ("unit_twice_1", "twice"), ("unit_param_1", "parameters")] {
            let error = read_subckt(&case("netlist.spice"), cell).unwrap_err().to_string();
            assert!(error.contains(word), "{}: {}", cell, error);
        }
    }
}
