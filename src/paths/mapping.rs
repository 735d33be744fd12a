use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::tools::{check_yosys, parse_sta, run_tool};
use crate::cells::truth_table;
use crate::files::remove_if_present;
use crate::kit::{self, LibertyCell};

const MAPPED_TCL: &str = include_str!("../../tcl/mapped.tcl");
const MAP_SCRIPT: &str = include_str!("../../tests/cases/map/map.tcl");
const MAP_DESIGN: &str = include_str!("../../tests/cases/map/cmp4.v");
const MAP_TOP: &str = "cmp4";
const TECHMAP_FILE: &str = "techmap.v";

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
pub struct MapReport {
    pub library: PathBuf,
    /// how Yosys reached the library cells, from MapRoute::describe
    pub route: String,
    /// mapped cells by type
    pub cells: BTreeMap<String, u64>,
    /// cell types that are not cells of the library
    pub foreign: Vec<String>,
    /// worst path delay of the mapped design, ns
    pub worst: f64,
    pub pass: bool,
}

/// Yosys maps tests/cases/map/ onto the cells of the merged library alone, and OpenSTA times
/// the result.
pub fn mapping(merged_lib: &Path, dir: &Path) -> Result<MapReport> {
    let library = std::fs::canonicalize(merged_lib)
        .with_context(|| format!("merged library {} cannot be read", merged_lib.display()))?;
    let text = std::fs::read_to_string(&library)
        .with_context(|| format!("cannot read merged library {}", library.display()))?;
    let liberty_cells = kit::parse_liberty_cells(&library, &text)?;
    if liberty_cells.is_empty() {
        bail!("merged library {} holds no cell", library.display());
    }
    let logic = logic_cells(&liberty_cells).with_context(|| format!("in {}", library.display()))?;
    let route = choose_route(&logic).with_context(|| format!("no mapping onto {}", library.display()))?;

    // yosys
    let yosys_dir = dir.join("yosys");
    std::fs::create_dir_all(&yosys_dir).with_context(|| format!("cannot create {}", yosys_dir.display()))?;
    std::fs::write(yosys_dir.join("map.tcl"), MAP_SCRIPT)?;
    std::fs::write(yosys_dir.join("cmp4.v"), MAP_DESIGN)?;
    for stale in ["stat.json", "mapped.v", TECHMAP_FILE] {
        remove_if_present(&yosys_dir.join(stale))?;
    }
    let mut env = vec![("LAVF_LIBERTY", library.display().to_string()), ("LAVF_OUT", ".".to_string())];
    match &route {
        MapRoute::Liberty => env.push(("LAVF_ROUTE", "liberty".to_string())),
        MapRoute::Gates { inverter, nor } => {
            std::fs::write(yosys_dir.join(TECHMAP_FILE), gate_techmap(inverter, nor)?)?;
            env.push(("LAVF_ROUTE", "gates".to_string()));
            env.push(("LAVF_TECHMAP", TECHMAP_FILE.to_string()));
        }
    }
    let (stdout, stderr, status) = run_tool("yosys", &["-q", "-l", "yosys.log", "-c", "map.tcl"], &yosys_dir, &env)?;
    check_yosys(&stdout, &stderr, status).with_context(|| format!("Yosys mapping in {}", yosys_dir.display()))?;
    let stat_path = yosys_dir.join("stat.json");
    let stat = std::fs::read_to_string(&stat_path).with_context(|| format!("Yosys wrote no {}", stat_path.display()))?;
    let cells = parse_stat(&stat, MAP_TOP).with_context(|| format!("in {}", stat_path.display()))?;
    let mapped = std::fs::canonicalize(yosys_dir.join("mapped.v"))
        .with_context(|| format!("Yosys wrote no mapped.v in {}", yosys_dir.display()))?;

    // opensta
    let sta_dir = dir.join("sta");
    std::fs::create_dir_all(&sta_dir).with_context(|| format!("cannot create {}", sta_dir.display()))?;
    std::fs::write(sta_dir.join("mapped.tcl"), MAPPED_TCL)?;
    let env = vec![
        ("LAVF_LIBERTY", library.display().to_string()),
        ("LAVF_NETLIST", mapped.display().to_string()),
        ("LAVF_REPORT", "mapped.rpt".to_string()),
    ];
    let (stdout, stderr, status) = run_tool("sta", &["-no_init", "-no_splash", "-exit", "mapped.tcl"], &sta_dir, &env)?;
    let values = parse_sta(&stdout, &stderr, status, "lavf map", &["worst", "slack"])
        .with_context(|| format!("OpenSTA on the mapped design in {}", sta_dir.display()))?;
    let worst = values["worst"];
    if worst <= 0.0 {
        bail!("OpenSTA gives the mapped design a worst path of {} ns", worst);
    }

    let foreign = foreign_cells(&cells, &cell_names(&liberty_cells));
    Ok(MapReport {
        library,
        route: route.describe().to_string(),
        pass: !cells.is_empty() && foreign.is_empty(),
        cells,
        foreign,
        worst,
    })
}

pub fn cell_names(cells: &[LibertyCell]) -> BTreeSet<String> {
    cells.iter().map(|cell| cell.name.clone()).collect()
}

/// Mapped cell types that the library does not hold, Yosys internal cells among them.
pub fn foreign_cells(cells: &BTreeMap<String, u64>, library: &BTreeSet<String>) -> Vec<String> {
    cells.keys().filter(|cell| !library.contains(*cell)).cloned().collect()
}

/// ABC's read_lib refuses a Liberty library with fewer cell functions than this.
pub const ABC_LEAST_FUNCTIONS: usize = 3;

const NOT_TABLE: [bool; 2] = [true, false];
const NOR_TABLE: [bool; 4] = [true, false, false, false];

/// Cells holding one of these groups are not combinational, and ABC passes them over.
const SKIPPED_GROUPS: [&str; 5] = ["ff", "latch", "statetable", "bus", "bundle"];

/// How Yosys reaches the cells of the library.
#[derive(Debug, Clone, PartialEq)]
pub enum MapRoute {
    /// ABC maps onto the Liberty cells itself
    Liberty,
    /// ABC maps onto $_NOR_ and $_NOT_, which a techmap then replaces by these cells
    Gates { inverter: Box<LogicCell>, nor: Box<LogicCell> },
}

impl MapRoute {
    pub fn describe(&self) -> &'static str {
        match self {
            MapRoute::Liberty => "abc -liberty",
            MapRoute::Gates { .. } => "abc -g NOR,NOT with a techmap onto the library cells",
        }
    }
}

/// A combinational cell with one output, read as ABC reads it.
#[derive(Debug, Clone, PartialEq)]
pub struct LogicCell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<String>,
    pub output: String,
    /// output for each input combination; bit k of the index is input k
    pub table: Vec<bool>,
}

/// `abc -liberty` when the library has enough cell functions for ABC, else the gate route
/// onto the library's least-area inverter and two-input nor.
pub fn choose_route(cells: &[LogicCell]) -> Result<MapRoute> {
    let functions: BTreeSet<&Vec<bool>> = cells.iter().map(|cell| &cell.table).collect();
    if functions.len() >= ABC_LEAST_FUNCTIONS {
        return Ok(MapRoute::Liberty);
    }
    let few = format!(
        "the library holds {} cell function(s), fewer than the {} that abc -liberty accepts",
        functions.len(),
        ABC_LEAST_FUNCTIONS
    );
    let inverter = least_area(cells, &NOT_TABLE)
        .with_context(|| format!("{}, and no inverter (function \"!A\") for the gate route", few))?;
    let nor = least_area(cells, &NOR_TABLE)
        .with_context(|| format!("{}, and no two-input nor (function \"!A&!B\") for the gate route", few))?;
    Ok(MapRoute::Gates { inverter: Box::new(inverter.clone()), nor: Box::new(nor.clone()) })
}

fn least_area<'a>(cells: &'a [LogicCell], table: &[bool]) -> Option<&'a LogicCell> {
    cells
        .iter()
        .filter(|cell| cell.table == table)
        .min_by(|first, second| first.area.total_cmp(&second.area).then_with(|| first.name.cmp(&second.name)))
}

/// Techmap that puts the inverter and nor cells in place of Yosys $_NOT_ and $_NOR_.
pub fn gate_techmap(inverter: &LogicCell, nor: &LogicCell) -> Result<String> {
    if inverter.table != NOT_TABLE || inverter.inputs.len() != 1 {
        bail!("{} is not an inverter", inverter.name);
    }
    if nor.table != NOR_TABLE || nor.inputs.len() != 2 {
        bail!("{} is not a two-input nor", nor.name);
    }
    let mut text = String::from("module \\$_NOT_ (A, Y);\n  input A;\n  output Y;\n");
    text.push_str(&format!(
        "  {} _TECHMAP_REPLACE_ (.{}(A), .{}(Y));\nendmodule\n\n",
        verilog_name(&inverter.name)?,
        verilog_name(&inverter.inputs[0])?,
        verilog_name(&inverter.output)?
    ));
    text.push_str("module \\$_NOR_ (A, B, Y);\n  input A, B;\n  output Y;\n");
    text.push_str(&format!(
        "  {} _TECHMAP_REPLACE_ (.{}(A), .{}(B), .{}(Y));\nendmodule\n",
        verilog_name(&nor.name)?,
        verilog_name(&nor.inputs[0])?,
        verilog_name(&nor.inputs[1])?,
        verilog_name(&nor.output)?
    ));
    Ok(text)
}

/// A Verilog identifier, escaped when the Liberty name is not a plain one.
fn verilog_name(name: &str) -> Result<String> {
    let mut chars = name.chars();
    let plain = chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$');
    if plain {
        Ok(name.to_string())
    } else if name.is_empty() || name.chars().any(|c| c.is_whitespace() || c.is_control()) {
        bail!("'{}' cannot be written as a Verilog name", name)
    } else {
        Ok(format!("\\{} ", name))
    }
}

/// The combinational one-output cells of a Liberty library. Sequential, three-state, dont_use and
/// constant cells are left out as ABC leaves them out, and so are cells with an inout or with
/// more than one output.
pub fn logic_cells(cells: &[LibertyCell]) -> Result<Vec<LogicCell>> {
    let mut found = Vec::new();
    for cell in cells {
        if let Some(logic) = logic_cell(cell).with_context(|| format!("cell {}", cell.name))? {
            found.push(logic);
        }
    }
    Ok(found)
}

fn logic_cell(cell: &LibertyCell) -> Result<Option<LogicCell>> {
    if cell.groups.iter().any(|group| SKIPPED_GROUPS.contains(&group.as_str())) {
        return Ok(None);
    }
    if cell.dont_use.as_deref().is_some_and(|value| value.eq_ignore_ascii_case("true")) {
        return Ok(None);
    }
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in &cell.pins {
        if pin.three_state {
            return Ok(None);
        }
        match pin.direction.as_deref() {
            Some("input") => inputs.push(pin.name.clone()),
            Some("output") => outputs.push((pin.name.clone(), pin.function.as_deref())),
            Some("inout") | Some("internal") => return Ok(None),
            Some(other) => bail!("pin {} has direction {}", pin.name, other),
            None => bail!("pin {} has no direction", pin.name),
        }
    }
    let [(output, Some(function))] = outputs.as_slice() else {
        return Ok(None);
    };
    let table = truth_table(function, &inputs).with_context(|| format!("function \"{}\" of pin {}", function, output))?;
    if inputs.is_empty() {
        return Ok(None);
    }
    let area_text = cell.area.as_deref().context("no area")?;
    let area: f64 = area_text.parse().with_context(|| format!("area {} is not a number", area_text))?;
    if !(area.is_finite() && area >= 0.0) {
        bail!("area {} is not a size", area_text);
    }
    Ok(Some(LogicCell { name: cell.name.clone(), area, inputs, output: output.clone(), table }))
}

/// Cell counts by type of module `top` from the output of Yosys `stat -json`.
pub fn parse_stat(json: &str, top: &str) -> Result<BTreeMap<String, u64>> {
    let value: serde_json::Value = serde_json::from_str(json).context("stat output is not JSON")?;
    let module = value
        .get("modules")
        .and_then(|modules| modules.get(format!("\\{}", top)))
        .with_context(|| format!("stat output holds no module {}", top))?;
    let by_type = module
        .get("num_cells_by_type")
        .and_then(|types| types.as_object())
        .with_context(|| format!("stat output holds no cell counts for {}", top))?;
    let mut cells = BTreeMap::new();
    for (cell, count) in by_type {
        let count = count.as_u64().with_context(|| format!("count of {} is not a whole number: {}", cell, count))?;
        cells.insert(cell.clone(), count);
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::testing::{product_library, repository_state};

    const HEADER: &str = include_str!("../../tests/cases/chain/header.lib");

    const STAT: &str = r#"{"creator": "Yosys", "modules": {"\\cmp4": {"num_cells": 33, "num_cells_by_type": {"sg13g2_inv_8": 12, "sg13g2_nor2_2": 21}}}}"#;

    #[test]
    fn stat_counts_read() {
        let cells = parse_stat(STAT, "cmp4").unwrap();
        assert_eq!(cells["sg13g2_inv_8"], 12);
        assert_eq!(cells["sg13g2_nor2_2"], 21);
        assert!(parse_stat(STAT, "chain").is_err());
        assert!(parse_stat(&STAT.replace("num_cells_by_type", "cells"), "cmp4").is_err());
        assert!(parse_stat(&STAT.replace("21", "2.5"), "cmp4").is_err());
        assert!(parse_stat(&STAT[..40], "cmp4").is_err());
    }

    #[test]
    fn unmapped_cell_is_foreign() {
        let library = cell_names(&kit::parse_liberty_cells(Path::new("header.lib"), HEADER).unwrap());
        let mut cells = parse_stat(STAT, "cmp4").unwrap();
        assert!(foreign_cells(&cells, &library).is_empty());
        cells.insert("$_AND_".into(), 1);
        cells.insert("sg13g2_nand2_1".into(), 2);
        assert_eq!(foreign_cells(&cells, &library), ["$_AND_", "sg13g2_nand2_1"]);
    }

    const GATES: &str = include_str!("../../tests/cases/map/gates.lib");

    const NAND2: &str = "  cell (sg13g2_nand2_1) {\n    area : 7.5;\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n    pin (Y) { direction : output; function : \"!(A&B)\"; }\n  }\n";

    /// GATES with `cells` added after its own
    fn gates_with(cells: &str) -> String {
        let end = GATES.rfind('}').unwrap();
        format!("{}{}{}", &GATES[..end], cells, &GATES[end..])
    }

    fn inverter(name: &str, area: f64) -> String {
        format!("  cell ({}) {{\n    area : {};\n    pin (A) {{ direction : input; }}\n    pin (Y) {{ direction : output; function : \"A'\"; }}\n  }}\n", name, area)
    }

    fn logic(text: &str) -> Result<Vec<LogicCell>> {
        logic_cells(&kit::parse_liberty_cells(Path::new("gates.lib"), text)?)
    }

    fn gate_cells(route: &MapRoute) -> (String, String) {
        match route {
            MapRoute::Gates { inverter, nor } => (inverter.name.clone(), nor.name.clone()),
            MapRoute::Liberty => panic!("liberty route"),
        }
    }

    #[test]
    fn logic_cells_read() {
        let cells = logic(GATES).unwrap();
        assert_eq!(cells.len(), 2);
        assert_eq!(cells[0].name, "sg13g2_inv_8");
        assert_eq!(cells[0].area, 18.5);
        assert_eq!((cells[0].inputs.as_slice(), cells[0].output.as_str()), (&["A".to_string()][..], "Y"));
        assert_eq!(cells[0].table, NOT_TABLE);
        assert_eq!(cells[1].name, "sg13g2_nor2_2");
        assert_eq!(cells[1].inputs, ["A", "B"]);
        assert_eq!(cells[1].table, NOR_TABLE);
    }

    #[test]
    fn quoted_directions_are_read() {
        // header.lib declares no input pins, so its functions name unknown pins
        let error = format!("{:#}", logic(HEADER).unwrap_err());
        assert!(error.contains("sg13g2_inv_8") && error.contains("A is not an input pin"), "{}", error);
        let with_pins = HEADER
            .replace("    pin (Y) {\n      direction : \"output\";\n      function : \"!(A)\";", "    pin (A) {\n      direction : \"input\";\n    }\n    pin (Y) {\n      direction : \"output\";\n      function : \"!(A)\";")
            .replace("    cell_footprint : \"nor2\";\n", "    cell_footprint : \"nor2\";\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n");
        let cells = logic(&with_pins).unwrap();
        assert_eq!(cells.iter().map(|cell| cell.table.clone()).collect::<Vec<_>>(), [NOT_TABLE.to_vec(), NOR_TABLE.to_vec()]);
    }

    #[test]
    fn garbled_library_fails() {
        for (from, to) in [
            ("  cell (sg13g2_nor2_2) {", "  cell (sg13g2_nor2_2) {{"),
            ("      direction : input;\n      capacitance", "      direction : input\n      capacitance"),
            ("function : \"!A\";", "function : \"!A;"),
            ("    area : 12.5;\n", ""),
            ("    area : 12.5;\n", "    area : 12.5;\n    area : 12.5;\n"),
            ("    area : 12.5;\n", "    area : twelve;\n"),
            ("    area : 12.5;\n", "    area : inf;\n"),
            ("      direction : input;\n    }\n    pin (B)", "    }\n    pin (B)"),
            ("      direction : input;\n    }\n    pin (B)", "      direction : sideways;\n    }\n    pin (B)"),
            ("function : \"!A&!B\";", "function : \"!A&!B\";\n      function : \"!A&!B\";"),
            ("function : \"!A&!B\";", "function : \"!A&!D\";"),
            ("areas only */", "areas only"),
            ("  cell (sg13g2_nor2_2) {", "  cell (sg13g2_nor2_2, extra) {"),
            ("  cell (sg13g2_nor2_2) {", "  cell sg13g2_nor2_2 {"),
            ("  time_unit : \"1ns\";", "  time_unit : ;"),
            ("  time_unit : \"1ns\";", "  time_unit : \"1ns\"; \\ more"),
        ] {
            let text = GATES.replacen(from, to, 1);
            assert_ne!(text, GATES, "{}", from);
            assert!(logic(&text).is_err(), "{} -> {}", from, to);
        }
        let end = GATES.rfind('}').unwrap();
        assert!(logic(&GATES[..end]).is_err());
        assert!(logic(&format!("{}library (second) {{\n}}\n", GATES)).is_err());
        assert!(logic("").is_err());
        let error = logic(&GATES.replace("function : \"!A&!B\";", "function : \"!A&!D\";")).unwrap_err();
        assert!(format!("{:#}", error).contains("sg13g2_nor2_2"), "{:#}", error);
    }

    #[test]
    fn continued_lines_and_comments_are_read() {
        let text = GATES
            .replace("function : \"!A&!B\";", "function : \\\n        \"!A&!B\"; /* nor */")
            .replace("    area : 12.5;", "    area : /* smaller */ 12.5;");
        let cells = logic(&text).unwrap();
        assert_eq!(cells[1].table, NOR_TABLE);
        assert_eq!(cells[1].area, 12.5);
    }

    #[test]
    fn two_functions_take_gate_route() {
        let route = choose_route(&logic(GATES).unwrap()).unwrap();
        assert_eq!(gate_cells(&route), ("sg13g2_inv_8".to_string(), "sg13g2_nor2_2".to_string()));
        assert_eq!(route.describe(), "abc -g NOR,NOT with a techmap onto the library cells");
        assert_eq!(MapRoute::Liberty.describe(), "abc -liberty");
    }

    #[test]
    fn library_without_nor_fails() {
        let nand = GATES.replace("function : \"!A&!B\";", "function : \"!A|!B\";");
        let error = choose_route(&logic(&nand).unwrap()).unwrap_err().to_string();
        assert!(error.contains("holds 2 cell function(s)") && error.contains("no two-input nor"), "{}", error);
        let start = GATES.find("  cell (sg13g2_nor2_2)").unwrap();
        let end = GATES.rfind('}').unwrap();
        let alone = format!("{}{}", &GATES[..start], &GATES[end..]);
        let error = choose_route(&logic(&alone).unwrap()).unwrap_err().to_string();
        assert!(error.contains("holds 1 cell function(s)") && error.contains("no two-input nor"), "{}", error);
        let buffer = GATES.replace("function : \"!A\";", "function : \"A\";");
        let error = choose_route(&logic(&buffer).unwrap()).unwrap_err().to_string();
        assert!(error.contains("no inverter"), "{}", error);
        assert!(choose_route(&[]).is_err());
    }

    #[test]
    fn route_by_function_count() {
        // three cells, two functions
        let route = choose_route(&logic(&gates_with(&inverter("sg13g2_inv_1", 5.0))).unwrap()).unwrap();
        assert_eq!(gate_cells(&route).0, "sg13g2_inv_1");
        assert_eq!(choose_route(&logic(&gates_with(NAND2)).unwrap()).unwrap(), MapRoute::Liberty);
        // three functions need no nor
        let no_nor = gates_with(NAND2).replace("function : \"!A&!B\";", "function : \"A&B\";");
        assert_eq!(choose_route(&logic(&no_nor).unwrap()).unwrap(), MapRoute::Liberty);
    }

    #[test]
    fn least_area_cell_is_picked() {
        let small = inverter("sg13g2_inv_2", 3.0);
        let large = inverter("sg13g2_inv_4", 5.0);
        for cells in [format!("{}{}", small, large), format!("{}{}", large, small)] {
            let route = choose_route(&logic(&gates_with(&cells)).unwrap()).unwrap();
            assert_eq!(gate_cells(&route).0, "sg13g2_inv_2", "{}", cells);
        }
        let first = inverter("sg13g2_inv_a", 3.0);
        let second = inverter("sg13g2_inv_b", 3.0);
        for cells in [format!("{}{}", first, second), format!("{}{}", second, first)] {
            let route = choose_route(&logic(&gates_with(&cells)).unwrap()).unwrap();
            assert_eq!(gate_cells(&route).0, "sg13g2_inv_a", "{}", cells);
        }
    }

    #[test]
    fn cells_abc_passes_over() {
        let others = concat!(
            "  cell (flop) {\n    area : 1;\n    ff (IQ, IQN) { next_state : \"D\"; clocked_on : \"CLK\"; }\n",
            "    pin (D) { direction : input; }\n    pin (CLK) { direction : input; }\n",
            "    pin (Q) { direction : output; function : \"IQ\"; }\n  }\n",
            "  cell (unused_nand) {\n    area : 1;\n    dont_use : true;\n    pin (A) { direction : input; }\n",
            "    pin (B) { direction : input; }\n    pin (Y) { direction : output; function : \"!(A&B)\"; }\n  }\n",
            "  cell (tristate) {\n    area : 1;\n    pin (A) { direction : input; }\n    pin (EN) { direction : input; }\n",
            "    pin (Y) { direction : output; function : \"A\"; three_state : \"!EN\"; }\n  }\n",
            "  cell (tie) {\n    area : 1;\n    pin (H) { direction : output; function : \"1\"; }\n  }\n",
            "  cell (half_adder) {\n    area : 1;\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n",
            "    pin (S) { direction : output; function : \"A^B\"; }\n    pin (C) { direction : output; function : \"A&B\"; }\n  }\n",
            "  cell (fill) {\n    area : 1;\n  }\n",
        );
        let cells = logic(&gates_with(others)).unwrap();
        assert_eq!(cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["sg13g2_inv_8", "sg13g2_nor2_2"]);
        assert!(matches!(choose_route(&cells).unwrap(), MapRoute::Gates { .. }));
        let used = gates_with(others).replace("    dont_use : true;\n", "    dont_use : false;\n");
        assert_eq!(choose_route(&logic(&used).unwrap()).unwrap(), MapRoute::Liberty);
    }

    #[test]
    fn mapping_without_nor_fails_before_yosys() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-no-nor-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let library = dir.join("no_nor.lib");
        std::fs::write(&library, GATES.replace("function : \"!A&!B\";", "function : \"!A|!B\";")).unwrap();
        let error = format!("{:#}", mapping(&library, &dir.join("map")).unwrap_err());
        assert!(error.contains("no mapping onto") && error.contains("no two-input nor"), "{}", error);
        assert!(!dir.join("map").exists());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn techmap_names_library_cells() {
        let MapRoute::Gates { inverter, nor } = choose_route(&logic(GATES).unwrap()).unwrap() else { panic!() };
        let text = gate_techmap(&inverter, &nor).unwrap();
        assert_eq!(
            text,
            "module \\$_NOT_ (A, Y);\n  input A;\n  output Y;\n  sg13g2_inv_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));\nendmodule\n\n\
             module \\$_NOR_ (A, B, Y);\n  input A, B;\n  output Y;\n  sg13g2_nor2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));\nendmodule\n"
        );
        let renamed = GATES
            .replace("pin (A) {\n      direction : input;\n      capacitance", "pin (I) {\n      direction : input;\n      capacitance")
            .replace("pin (Y) {\n      direction : output;\n      function : \"!A\";", "pin (ZN) {\n      direction : output;\n      function : \"!I\";")
            .replace("sg13g2_nor2_2", "nor2.x2");
        let MapRoute::Gates { inverter, nor } = choose_route(&logic(&renamed).unwrap()).unwrap() else { panic!() };
        let text = gate_techmap(&inverter, &nor).unwrap();
        assert!(text.contains("  sg13g2_inv_8 _TECHMAP_REPLACE_ (.I(A), .ZN(Y));\n"), "{}", text);
        assert!(text.contains("  \\nor2.x2  _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));\n"), "{}", text);
        assert!(gate_techmap(&nor, &inverter).is_err());
        assert!(gate_techmap(&inverter, &inverter).is_err());
    }

    #[test]
    #[ignore = "needs the characterised library; run by .ci/run through lavfwatch paths"]
    fn mapping_on_product_library() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-mapping-{}", std::process::id()));
        let report = mapping(&product_library(&state), &dir).unwrap();
        eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
        assert!(report.pass, "{:?}", report);
    }

    #[test]
    #[ignore = "maps onto the kit's own Liberty, which is not the product, to run the abc -liberty route; prints the report"]
    fn mapping_on_kit_liberty() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-kit-mapping-{}", std::process::id()));
        let report = mapping(&state.header_liberty(), &dir).unwrap();
        eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
        assert_eq!(report.route, MapRoute::Liberty.describe());
        assert!(report.pass, "{:?}", report);
    }

}
