use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::cells::truth_table;
use crate::files::remove_if_present;
use crate::simulate::thresholds::{largest_step, Thresholds};
use crate::kit;
use crate::simulate::ngspice;
use crate::state::State;

/// One cell of the timed path, entered at `input`, with every pin of `tied` held low.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub cell: &'static str,
    pub input: &'static str,
    pub tied: &'static [&'static str],
    pub output: &'static str,
}

/// The timed path from in to out. Both inputs of sg13g2_nor2_2 are on it, and with the
/// side inputs low every stage inverts.
pub const CHAIN: [Stage; 4] = [
    Stage { cell: "sg13g2_inv_8", input: "A", tied: &[], output: "Y" },
    Stage { cell: "sg13g2_nor2_2", input: "A", tied: &["B"], output: "Y" },
    Stage { cell: "sg13g2_inv_8", input: "A", tied: &[], output: "Y" },
    Stage { cell: "sg13g2_nor2_2", input: "B", tied: &["A"], output: "Y" },
];

/// Input transition of the timed path (ns) and its load at out (pF).
pub const CHAIN_SLEW: f64 = 0.1;
pub const CHAIN_LOAD: f64 = 0.05;

/// Largest |sta - spice| as a fraction of the ngspice delay.
pub const PATH_TOLERANCE: f64 = 0.10;

/// Largest distance of the output from its rail before the next input edge, as a fraction of vdd.
pub const SETTLE_TOLERANCE: f64 = 0.02;

/// Rest after each input ramp, seconds. The chain settles in well under 1 ns, and the
/// settle measurements fail the run if it did not.
const REST: f64 = 5e-9;
const RAMP_START: f64 = 0.1e-9;

const TIMED_PATH_TCL: &str = include_str!("../../tcl/timed_path.tcl");
const MAPPED_TCL: &str = include_str!("../../tcl/mapped.tcl");
const MAP_SCRIPT: &str = include_str!("../../tests/cases/map/map.tcl");
const MAP_DESIGN: &str = include_str!("../../tests/cases/map/cmp4.v");
const CHAIN_TEMPLATE: &str = include_str!("../../templates/chain.sp");
const MAP_TOP: &str = "cmp4";
const TECHMAP_FILE: &str = "techmap.v";

/// One input edge of the timed path, delays in ns.
#[derive(Serialize, Debug, Clone, PartialEq)]
pub struct EdgeComparison {
    pub sta: f64,
    pub spice: f64,
    /// (sta - spice) / spice, percent
    pub error_percent: f64,
    pub pass: bool,
}

#[derive(Serialize, Debug, Clone, PartialEq)]
pub struct PathReport {
    pub state: String,
    pub library: PathBuf,
    /// cell and entered pin of each stage, from in to out
    pub stages: Vec<String>,
    /// ns
    pub slew: f64,
    /// pF
    pub load: f64,
    /// rising input edge
    pub rise: EdgeComparison,
    /// falling input edge
    pub fall: EdgeComparison,
    pub pass: bool,
}

#[derive(Serialize, Debug, Clone, PartialEq)]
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

/// OpenSTA against one ngspice run of the same chain of kit netlists, for both input edges.
pub fn timed_path(state: &State, merged_lib: &Path, dir: &Path) -> Result<PathReport> {
    let library = std::fs::canonicalize(merged_lib)
        .with_context(|| format!("merged library {} cannot be read", merged_lib.display()))?;
    let text = std::fs::read_to_string(&library)
        .with_context(|| format!("cannot read merged library {}", library.display()))?;
    let thresholds = read_thresholds(&library, &text)?;

    // opensta
    let sta_dir = dir.join("sta");
    std::fs::create_dir_all(&sta_dir).with_context(|| format!("cannot create {}", sta_dir.display()))?;
    std::fs::write(sta_dir.join("chain.v"), chain_verilog())?;
    std::fs::write(sta_dir.join("timed_path.tcl"), TIMED_PATH_TCL)?;
    let env = vec![
        ("LAVF_LIBERTY", library.display().to_string()),
        ("LAVF_NETLIST", "chain.v".to_string()),
        ("LAVF_SLEW", CHAIN_SLEW.to_string()),
        ("LAVF_LOAD", CHAIN_LOAD.to_string()),
        ("LAVF_REPORT", "timed_path.rpt".to_string()),
    ];
    let (stdout, stderr, status) = run_tool("sta", &["-no_init", "-no_splash", "-exit", "timed_path.tcl"], &sta_dir, &env)?;
    let (sta_rise, sta_fall) = parse_sta_path(&stdout, &stderr, status)
        .with_context(|| format!("OpenSTA on the timed path in {}", sta_dir.display()))?;

    // ngspice
    let spice_dir = dir.join("spice");
    let mut ports = BTreeMap::new();
    for stage in CHAIN.iter() {
        ports.insert(stage.cell.to_string(), kit::read_subckt(&state.netlist(), stage.cell)?.ports);
    }
    let deck = chain_deck(state, &ports, &thresholds)?;
    ngspice::prepare_dir(&spice_dir, state)?;
    std::fs::write(spice_dir.join("chain.sp"), &deck)?;
    let (stdout, stderr, status) = ngspice::run_deck(&spice_dir, "chain.sp", state, || {})?;
    let parsed = ngspice::parse(&stdout, &stderr, status)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    ngspice::check_options(&parsed.options, &state.options)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    ngspice::check_temperature(&parsed, state.temperature)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    let (spice_rise, spice_fall) = spice_delays(&parsed, state.vdd, chain_inverts())
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;

    let rise = compare(sta_rise, spice_rise)?;
    let fall = compare(sta_fall, spice_fall)?;
    Ok(PathReport {
        state: state.name.clone(),
        library,
        stages: CHAIN.iter().map(|stage| format!("{} {}", stage.cell, stage.input)).collect(),
        slew: CHAIN_SLEW,
        load: CHAIN_LOAD,
        pass: rise.pass && fall.pass,
        rise,
        fall,
    })
}

/// Yosys maps tests/cases/map/ onto the cells of the merged library alone, and OpenSTA times
/// the result.
pub fn mapping(merged_lib: &Path, dir: &Path) -> Result<MapReport> {
    let library = std::fs::canonicalize(merged_lib)
        .with_context(|| format!("merged library {} cannot be read", merged_lib.display()))?;
    let text = std::fs::read_to_string(&library)
        .with_context(|| format!("cannot read merged library {}", library.display()))?;
    let library_cells = library_cells(&text);
    if library_cells.is_empty() {
        bail!("merged library {} holds no cell", library.display());
    }
    let logic = logic_cells(&text).with_context(|| format!("in {}", library.display()))?;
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

    let foreign = foreign_cells(&cells, &library_cells);
    Ok(MapReport {
        library,
        route: route.describe().to_string(),
        pass: !cells.is_empty() && foreign.is_empty(),
        cells,
        foreign,
        worst,
    })
}

/// Signed error and verdict of one edge; both delays in ns.
pub fn compare(sta: f64, spice: f64) -> Result<EdgeComparison> {
    if !(spice.is_finite() && spice > 0.0) {
        bail!("ngspice path delay {} ns is not a positive number", spice);
    }
    if !(sta.is_finite() && sta > 0.0) {
        bail!("OpenSTA path delay {} ns is not a positive number", sta);
    }
    Ok(EdgeComparison {
        sta,
        spice,
        error_percent: (sta - spice) / spice * 100.0,
        pass: (sta - spice).abs() <= PATH_TOLERANCE * spice,
    })
}

/// True when the output of the chain moves against its input.
pub fn chain_inverts() -> bool {
    CHAIN.len() % 2 == 1
}

/// Net names of the chain: in, n1 .. n(k-1), out.
fn chain_nets() -> Vec<String> {
    let mut nets = vec!["in".to_string()];
    for index in 1..CHAIN.len() {
        nets.push(format!("n{}", index));
    }
    nets.push("out".to_string());
    nets
}

/// Verilog netlist of the timed path, module `chain` with ports in and out.
pub fn chain_verilog() -> String {
    let nets = chain_nets();
    let mut text = String::from("module chain (in, out);\n  input in;\n  output out;\n");
    text.push_str(&format!("  wire {};\n\n", nets[1..nets.len() - 1].join(", ")));
    for (index, stage) in CHAIN.iter().enumerate() {
        let mut pins = vec![format!(".{}({})", stage.input, nets[index])];
        for tied in stage.tied {
            pins.push(format!(".{}(1'b0)", tied));
        }
        pins.push(format!(".{}({})", stage.output, nets[index + 1]));
        text.push_str(&format!("  {} stage{} ({});\n", stage.cell, index + 1, pins.join(", ")));
    }
    text.push_str("endmodule\n");
    text
}


#[derive(Serialize)]
struct DeckStage {
    name: String,
    cell: String,
    nodes: Vec<String>,
}

#[derive(Serialize)]
struct DeckEdge {
    trig: String,
    targ: String,
    edge: &'static str,
}

/// The ngspice deck of the timed path: the kit netlists of CHAIN, the same ramp and load as
/// the OpenSTA script, and one tagged line with both delays and the two settle values.
pub fn chain_deck(state: &State, ports: &BTreeMap<String, Vec<String>>, thresholds: &Thresholds) -> Result<String> {
    let nets = chain_nets();
    let mut stages = Vec::new();
    for (index, stage) in CHAIN.iter().enumerate() {
        let order = ports
            .get(stage.cell)
            .with_context(|| format!("no port list for {}", stage.cell))?;
        for pin in std::iter::once(&stage.input).chain(stage.tied.iter()).chain(std::iter::once(&stage.output)) {
            if !order.iter().any(|port| port == pin) {
                bail!("{} has no port {}", stage.cell, pin);
            }
        }
        let mut nodes = Vec::new();
        for port in order {
            let node = if port == stage.input {
                nets[index].clone()
            } else if port == stage.output {
                nets[index + 1].clone()
            } else if stage.tied.contains(&port.as_str()) || port.eq_ignore_ascii_case("VSS") {
                "vss".to_string()
            } else if port.eq_ignore_ascii_case("VDD") {
                "vdd".to_string()
            } else {
                bail!("port {} of {} is not wired by the timed path", port, stage.cell);
            };
            nodes.push(node);
        }
        stages.push(DeckStage { name: format!("stage{}", index + 1), cell: stage.cell.to_string(), nodes });
    }

    // input ramp up, rest, ramp down, rest
    let ramp_rise = thresholds.full_ramp(CHAIN_SLEW, true);
    let ramp_fall = thresholds.full_ramp(CHAIN_SLEW, false);
    let rise_end = RAMP_START + ramp_rise;
    let fall_start = rise_end + REST;
    let fall_end = fall_start + ramp_fall;
    let stop = fall_end + REST;
    let vdd = state.vdd;
    let ramp = [(0.0, 0.0), (RAMP_START, 0.0), (rise_end, vdd), (fall_start, vdd), (fall_end, 0.0)]
        .iter()
        .map(|(time, volts)| format!("{} {}", scientific(*time), number(*volts)))
        .collect::<Vec<_>>()
        .join(" ");
    let step = largest_step(ramp_rise.min(ramp_fall));

    let inverts = chain_inverts();
    let rise = DeckEdge {
        trig: number(vdd * thresholds.input_rise),
        targ: number(vdd * if inverts { thresholds.output_fall } else { thresholds.output_rise }),
        edge: if inverts { "fall" } else { "rise" },
    };
    let fall = DeckEdge {
        trig: number(vdd * thresholds.input_fall),
        targ: number(vdd * if inverts { thresholds.output_rise } else { thresholds.output_fall }),
        edge: if inverts { "rise" } else { "fall" },
    };

    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("chain.sp", CHAIN_TEMPLATE)?;
    let deck = environment.get_template("chain.sp")?.render(minijinja::context! {
        stages => stages,
        corner_line => state.corner_line(),
        temperature => number(state.temperature),
        options => state.options,
        vdd => number(vdd),
        ramp => ramp,
        load => scientific(CHAIN_LOAD * 1e-12),
        step => scientific(step),
        stop => scientific(stop),
        fall_start => scientific(fall_start),
        rise => rise,
        fall => fall,
    })?;
    Ok(deck)
}

fn number(value: f64) -> String {
    crate::state::format_number(value)
}

fn scientific(value: f64) -> String {
    format!("{:e}", value)
}

/// Delays of the ngspice run in ns, rising input edge first, after the settle check.
pub fn spice_delays(parsed: &ngspice::Parsed, vdd: f64, inverts: bool) -> Result<(f64, f64)> {
    if parsed.runs.len() != 1 {
        bail!("expected one tagged result line, found {}", parsed.runs.len());
    }
    let values = parsed.runs.get(&0).context("no result line for run 0")?;
    let value = |name: &str| values.get(name).copied().with_context(|| format!("run 0 reports no {}", name));

    // out must reach its rail after each input edge
    let (high_first, low_last) = if inverts { (0.0, vdd) } else { (vdd, 0.0) };
    for (name, rail) in [("before_fall", high_first), ("at_stop", low_last)] {
        let volts = value(name)?;
        if (volts - rail).abs() > SETTLE_TOLERANCE * vdd {
            bail!("out is at {} V ({}), not within {}% of its {} V rail", volts, name, SETTLE_TOLERANCE * 100.0, rail);
        }
    }

    let rise = value("rise")?;
    let fall = value("fall")?;
    for (name, delay) in [("rise", rise), ("fall", fall)] {
        if delay <= 0.0 {
            bail!("ngspice {} delay {} s is not positive", name, delay);
        }
    }
    if values.len() != 4 {
        bail!("run 0 reports {} values, expected rise, fall, before_fall and at_stop", values.len());
    }
    Ok((rise * 1e9, fall * 1e9))
}

/// Delay and slew thresholds from the library level of Liberty text.
pub fn read_thresholds(path: &Path, liberty: &str) -> Result<Thresholds> {
    Thresholds::from_header(&kit::parse_liberty_header(path, liberty)?)
}

/// Names of the cells of a Liberty file.
pub fn library_cells(liberty: &str) -> BTreeSet<String> {
    let mut cells = BTreeSet::new();
    for line in liberty.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix("cell") else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('(') else { continue };
        if let Some((name, _)) = rest.split_once(')') {
            cells.insert(name.trim().trim_matches('"').to_string());
        }
    }
    cells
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

/// The combinational one-output cells of a Liberty file. Sequential, three-state, dont_use and
/// constant cells are left out as ABC leaves them out, and so are cells with an inout or with
/// more than one output.
pub fn logic_cells(liberty: &str) -> Result<Vec<LogicCell>> {
    let root = parse_liberty(liberty)?;
    let mut cells = Vec::new();
    for cell in root.groups.iter().filter(|group| group.kind == "cell") {
        let [name] = cell.names.as_slice() else {
            bail!("line {}: a cell group takes one name", cell.line);
        };
        if let Some(found) = logic_cell(cell, name).with_context(|| format!("cell {}", name))? {
            cells.push(found);
        }
    }
    Ok(cells)
}

fn logic_cell(cell: &Group, name: &str) -> Result<Option<LogicCell>> {
    if cell.groups.iter().any(|group| SKIPPED_GROUPS.contains(&group.kind.as_str())) {
        return Ok(None);
    }
    if cell.attribute("dont_use")?.is_some_and(|value| value.eq_ignore_ascii_case("true")) {
        return Ok(None);
    }
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in cell.groups.iter().filter(|group| group.kind == "pin") {
        if pin.attribute("three_state")?.is_some() {
            return Ok(None);
        }
        let function = pin.attribute("function")?;
        for pin_name in &pin.names {
            match pin.attribute("direction")? {
                Some("input") => inputs.push(pin_name.clone()),
                Some("output") => outputs.push((pin_name.clone(), function)),
                Some("inout") | Some("internal") => return Ok(None),
                Some(other) => bail!("pin {} has direction {}", pin_name, other),
                None => bail!("pin {} has no direction", pin_name),
            }
        }
    }
    let [(output, Some(function))] = outputs.as_slice() else {
        return Ok(None);
    };
    let table = truth_table(function, &inputs).with_context(|| format!("function \"{}\" of pin {}", function, output))?;
    if inputs.is_empty() {
        return Ok(None);
    }
    let area_text = cell.attribute("area")?.context("no area")?;
    let area: f64 = area_text.parse().with_context(|| format!("area {} is not a number", area_text))?;
    if !(area.is_finite() && area >= 0.0) {
        bail!("area {} is not a size", area_text);
    }
    Ok(Some(LogicCell { name: name.to_string(), area, inputs, output: output.clone(), table }))
}

/// One group of a Liberty file with its simple attributes; complex attributes are dropped.
#[derive(Debug, Default)]
struct Group {
    kind: String,
    names: Vec<String>,
    line: usize,
    attributes: Vec<(String, String)>,
    groups: Vec<Group>,
}

impl Group {
    fn attribute(&self, name: &str) -> Result<Option<&str>> {
        let mut found = None;
        for (key, value) in &self.attributes {
            if key == name {
                if found.is_some() {
                    bail!("line {}: {} ({}) gives {} twice", self.line, self.kind, self.names.join(", "), name);
                }
                found = Some(value.as_str());
            }
        }
        Ok(found)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Mark(char),
}

impl std::fmt::Display for Token {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Token::Word(word) => write!(formatter, "{}", word),
            Token::Quoted(text) => write!(formatter, "\"{}\"", text),
            Token::Mark(mark) => write!(formatter, "{}", mark),
        }
    }
}

const MARKS: &str = "(){}:;,";

fn liberty_tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;
    while let Some(&c) = chars.get(index) {
        let next = chars.get(index + 1).copied();
        if c == '\n' {
            line += 1;
            index += 1;
        } else if c.is_whitespace() {
            index += 1;
        } else if c == '\\' {
            // line continuation
            let mut end = index + 1;
            while chars.get(end).is_some_and(|c| *c == ' ' || *c == '\t' || *c == '\r') {
                end += 1;
            }
            if chars.get(end) != Some(&'\n') {
                bail!("line {}: a backslash that does not end the line", line);
            }
            index = end;
        } else if c == '/' && next == Some('*') {
            let start = line;
            index += 2;
            loop {
                match (chars.get(index), chars.get(index + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(c), _) => {
                        if *c == '\n' {
                            line += 1;
                        }
                        index += 1;
                    }
                    (None, _) => bail!("line {}: the comment is not closed", start),
                }
            }
            index += 2;
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            index += 1;
            loop {
                let Some(&inner) = chars.get(index) else {
                    bail!("line {}: the string is not closed", start);
                };
                index += 1;
                if inner == '"' {
                    break;
                }
                if inner == '\n' {
                    line += 1;
                }
                value.push(inner);
            }
            tokens.push((Token::Quoted(value), start));
        } else if MARKS.contains(c) {
            tokens.push((Token::Mark(c), line));
            index += 1;
        } else {
            let start = index;
            while chars.get(index).is_some_and(|c| !c.is_whitespace() && !MARKS.contains(*c) && *c != '"' && *c != '\\') {
                if chars[index] == '/' && chars.get(index + 1) == Some(&'*') {
                    break;
                }
                index += 1;
            }
            tokens.push((Token::Word(chars[start..index].iter().collect()), line));
        }
    }
    Ok(tokens)
}

/// The library group of a Liberty file.
fn parse_liberty(text: &str) -> Result<Group> {
    let mut parser = LibertyParser { tokens: liberty_tokens(text)?, position: 0 };
    let mut top = Group::default();
    while parser.position < parser.tokens.len() {
        parser.statement(&mut top)?;
    }
    match top.groups.as_slice() {
        [library] if library.kind == "library" && top.attributes.is_empty() => Ok(top.groups.remove(0)),
        _ => bail!("the file is not one library group"),
    }
}

struct LibertyParser {
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl LibertyParser {
    fn next(&mut self) -> Option<(Token, usize)> {
        let token = self.tokens.get(self.position).cloned();
        self.position += 1;
        token
    }

    fn skip_mark(&mut self, mark: char) -> bool {
        let found = matches!(self.tokens.get(self.position), Some((Token::Mark(c), _)) if *c == mark);
        if found {
            self.position += 1;
        }
        found
    }

    fn statement(&mut self, parent: &mut Group) -> Result<()> {
        let (name, line) = match self.next() {
            Some((Token::Word(name), line)) => (name, line),
            Some((token, line)) => bail!("line {}: '{}' where an attribute or group is due", line, token),
            None => bail!("the file ends inside {} ({})", parent.kind, parent.names.join(", ")),
        };
        if self.skip_mark(':') {
            let mut words = Vec::new();
            loop {
                match self.next() {
                    Some((Token::Mark(';'), _)) => break,
                    Some((Token::Word(word) | Token::Quoted(word), _)) => words.push(word),
                    _ => bail!("line {}: attribute {} does not end with ';'", line, name),
                }
            }
            if words.is_empty() {
                bail!("line {}: attribute {} has no value", line, name);
            }
            parent.attributes.push((name, words.join(" ")));
            return Ok(());
        }
        if !self.skip_mark('(') {
            bail!("line {}: {} is neither an attribute nor a group", line, name);
        }
        let mut names = Vec::new();
        loop {
            match self.next() {
                Some((Token::Mark(')'), _)) => break,
                Some((Token::Mark(','), _)) => {}
                Some((Token::Word(word) | Token::Quoted(word), _)) => names.push(word),
                _ => bail!("line {}: the parenthesis after {} is not closed", line, name),
            }
        }
        if self.skip_mark('{') {
            let mut group = Group { kind: name, names, line, ..Group::default() };
            while !self.skip_mark('}') {
                self.statement(&mut group)?;
            }
            parent.groups.push(group);
        } else {
            self.skip_mark(';');
        }
        Ok(())
    }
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

/// Yosys runs with -q, so anything it prints is a warning or an error.
pub fn check_yosys(stdout: &str, stderr: &str, status: i32) -> Result<()> {
    let lines: Vec<&str> = stdout.lines().chain(stderr.lines()).filter(|line| !line.trim().is_empty()).collect();
    let mut message = String::new();
    if status != 0 {
        message.push_str(&format!("Yosys exited with status {}", status));
    } else if !lines.is_empty() {
        message.push_str("Yosys printed warnings or errors");
    } else {
        return Ok(());
    }
    if lines.iter().any(|line| line.contains("cell classes cannot be used")) {
        message.push_str(" (ABC refuses a Liberty library with fewer than three cell functions)");
    }
    for line in lines.iter().take(20) {
        message.push_str("\n  ");
        message.push_str(line);
    }
    bail!(message)
}


/// Runs an OpenSTA or Yosys command in `dir` and keeps its output there.
fn run_tool(program: &str, args: &[&str], dir: &Path, env: &[(&str, String)]) -> Result<(String, String, i32)> {
    let output = Command::new(program)
        .args(args)
        .current_dir(dir)
        .envs(env.iter().map(|(name, value)| (*name, value.as_str())))
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start {} in {} (is it on PATH?)", program, dir.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(dir.join(format!("{}.out", program)), &stdout).ok();
    std::fs::write(dir.join(format!("{}.err", program)), &stderr).ok();
    Ok((stdout, stderr, output.status.code().unwrap_or(-1)))
}

/// Path delays in ns from the OpenSTA output of tcl/timed_path.tcl, rising input edge first.
pub fn parse_sta_path(stdout: &str, stderr: &str, status: i32) -> Result<(f64, f64)> {
    let values = parse_sta(stdout, stderr, status, "lavf path", &["rise", "fall"])?;
    for name in ["rise", "fall"] {
        if values[name] <= 0.0 {
            bail!("OpenSTA {} path delay {} ns is not positive", name, values[name]);
        }
    }
    Ok((values["rise"], values["fall"]))
}

/// Strict parse of an OpenSTA run: exactly one line `TAG name=value ...` with exactly the
/// names `keys`, blank lines, and nothing else.
pub fn parse_sta(stdout: &str, stderr: &str, status: i32, tag: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut values: Option<BTreeMap<String, f64>> = None;
    let mut refused = Vec::new();
    for line in stdout.lines().chain(stderr.lines()) {
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        let Some(rest) = trimmed.strip_prefix(tag).and_then(|rest| rest.strip_prefix(' ')) else {
            refused.push(line);
            continue;
        };
        if values.is_some() {
            bail!("OpenSTA printed '{}' twice", tag);
        }
        values = Some(parse_values(rest, keys).with_context(|| format!("garbled OpenSTA line '{}'", line))?);
    }
    if status != 0 || !refused.is_empty() {
        let mut message = if status != 0 {
            format!("OpenSTA exited with status {}", status)
        } else if refused.iter().any(|line| line.contains("Warning") || line.contains("Error")) {
            "OpenSTA printed warnings or errors".to_string()
        } else {
            "OpenSTA printed unparsed lines".to_string()
        };
        for line in refused.iter().take(20) {
            message.push_str("\n  ");
            message.push_str(line);
        }
        bail!(message);
    }
    values.with_context(|| format!("OpenSTA printed no '{}' line", tag))
}

fn parse_values(text: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for word in text.split_whitespace() {
        let (name, value) = word.split_once('=').with_context(|| format!("'{}' is not name=value", word))?;
        if !keys.contains(&name) {
            bail!("unknown value {}", name);
        }
        let number: f64 = value.parse().with_context(|| format!("{}={} is not a number", name, value))?;
        if !number.is_finite() {
            bail!("{}={} is not finite", name, value);
        }
        if values.insert(name.to_string(), number).is_some() {
            bail!("{} is given twice", name);
        }
    }
    for key in keys {
        if !values.contains_key(*key) {
            bail!("no value for {}", key);
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = include_str!("../../tests/cases/chain/header.lib");

    fn unit_state() -> State {
        State {
            name: "unit".into(),
            source: PathBuf::from("states/unit.toml"),
            pdk_root: PathBuf::from("nokit"),
            corner: "mos_tt".into(),
            vdd: 1.2,
            temperature: 25.0,
            options: vec![("reltol".into(), "0.001".into())],
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["sg13g2_inv_8".into(), "sg13g2_nor2_2".into()],
        }
    }

    fn unit_ports() -> BTreeMap<String, Vec<String>> {
        let netlist = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/chain/ports.spice"));
        let mut ports = BTreeMap::new();
        for cell in ["sg13g2_inv_8", "sg13g2_nor2_2"] {
            ports.insert(cell.to_string(), kit::read_subckt(netlist, cell).unwrap().ports);
        }
        ports
    }

    fn words_after<'a>(deck: &'a str, prefix: &str) -> Vec<&'a str> {
        let line = deck.lines().find(|line| line.starts_with(prefix)).unwrap_or_else(|| panic!("no line {}", prefix));
        line.split_whitespace().collect()
    }

    #[test]
    fn sta_path_line_parses() {
        let (rise, fall) = parse_sta_path("lavf path rise=0.312500 fall=0.187250\n", "", 0).unwrap();
        assert_eq!((rise, fall), (0.3125, 0.18725));
        let (rise, fall) = parse_sta_path("\nlavf path fall=0.2 rise=0.4\n\n", "\n", 0).unwrap();
        assert_eq!((rise, fall), (0.4, 0.2));
    }

    #[test]
    fn sta_warning_fails() {
        let out = "Warning 198: chain.v line 7, module sg13g2_inv_1 not found. Creating black box for stage3.\nlavf path rise=0.3 fall=0.2\n";
        let error = format!("{:#}", parse_sta_path(out, "", 0).unwrap_err());
        assert!(error.contains("warnings") && error.contains("black box"), "{}", error);
        assert!(parse_sta_path("lavf path rise=0.3 fall=0.2\n", "Warning: chain.v line 2, unknown\n", 0).is_err());
    }

    #[test]
    fn sta_error_fails() {
        let error = format!("{:#}", parse_sta_path("Error: timed_path.tcl, 9 LAVF_LIBERTY is not set\n", "", 1).unwrap_err());
        assert!(error.contains("status 1") && error.contains("LAVF_LIBERTY"), "{}", error);
        assert!(parse_sta_path("lavf path rise=0.3 fall=0.2\n", "", 1).is_err());
    }

    #[test]
    fn sta_garbled_line_fails() {
        for out in [
            "lavf path rise=0.3x fall=0.2\n",
            "lavf path rise=0.3 fall=\n",
            "lavf path rise=0.3\n",
            "lavf path rise=0.3 fall=0.2 fall=0.2\n",
            "lavf path rise=0.3 fall=0.2 slack=1\n",
            "lavf path rise=0.3 fall=nan\n",
            "lavf path rise=0.3 fall 0.2\n",
            "lavf path rise=0.3 fall=0.2\nlavf path rise=0.3 fall=0.2\n",
            "lavf pathrise=0.3 fall=0.2\n",
            "lavf path rise=0.3 fall=0.2\nStartpoint: in (input port)\n",
        ] {
            assert!(parse_sta_path(out, "", 0).is_err(), "{}", out);
        }
    }

    #[test]
    fn sta_missing_line_fails() {
        assert!(parse_sta_path("", "", 0).is_err());
        assert!(parse_sta_path("lavf map worst=0.5 slack=9.5\n", "", 0).is_err());
    }

    #[test]
    fn sta_zero_delay_fails() {
        assert!(parse_sta_path("lavf path rise=0 fall=0.2\n", "", 0).is_err());
        assert!(parse_sta_path("lavf path rise=0.3 fall=-0.01\n", "", 0).is_err());
    }

    #[test]
    fn ten_percent_limit_both_signs() {
        let inside_slow = compare(109.99, 100.0).unwrap();
        assert!(inside_slow.pass);
        assert!((inside_slow.error_percent - 9.99).abs() < 1e-9);
        let past_slow = compare(110.01, 100.0).unwrap();
        assert!(!past_slow.pass);
        assert!((past_slow.error_percent - 10.01).abs() < 1e-9);
        let inside_fast = compare(90.01, 100.0).unwrap();
        assert!(inside_fast.pass);
        assert!((inside_fast.error_percent + 9.99).abs() < 1e-9);
        let past_fast = compare(89.99, 100.0).unwrap();
        assert!(!past_fast.pass);
        assert!((past_fast.error_percent + 10.01).abs() < 1e-9);
    }

    #[test]
    fn limit_is_taken_on_spice() {
        // 0.2 against 0.181 is 10.5% of ngspice, 9.5% of OpenSTA
        assert!(!compare(0.2, 0.181).unwrap().pass);
        assert!(compare(0.181, 0.2).unwrap().pass);
    }

    #[test]
    fn undecided_comparison_fails() {
        assert!(compare(0.3, 0.0).is_err());
        assert!(compare(0.3, -0.2).is_err());
        assert!(compare(f64::NAN, 0.2).is_err());
        assert!(compare(0.0, 0.2).is_err());
    }

    #[test]
    fn thresholds_read_from_header() {
        let thresholds = read_thresholds(Path::new("header.lib"), HEADER).unwrap();
        assert_eq!(thresholds.input_rise, 0.5);
        assert_eq!(thresholds.output_fall, 0.5);
        assert_eq!(thresholds.slew_lower_rise, 0.2);
        assert_eq!(thresholds.slew_upper_fall, 0.8);
        assert_eq!(thresholds.slew_derate, 1.0);
        assert!((thresholds.full_ramp(0.1, true) - 0.1e-9 / 0.6).abs() < 1e-18);
    }

    #[test]
    fn thresholds_of_other_headers() {
        let text = HEADER
            .replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")
            .replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;")
            .replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.8;");
        let thresholds = read_thresholds(Path::new("header.lib"), &text).unwrap();
        assert!((thresholds.full_ramp(1.0, false) - 1e-9).abs() < 1e-18);
        assert!((thresholds.full_ramp(1.0, true) - 0.8e-9 / 0.6).abs() < 1e-18);
    }

    #[test]
    fn missing_or_garbled_threshold_fails() {
        let missing = HEADER.replace("output_threshold_pct_rise : 50;", "");
        let error = read_thresholds(Path::new("header.lib"), &missing).unwrap_err().to_string();
        assert!(error.contains("output_threshold_pct_rise"), "{}", error);
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 5O;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("  time_unit", "  input_threshold_pct_rise : 50;\n  time_unit")).is_err());
    }

    #[test]
    fn thresholds_inside_cells_are_not_header() {
        let (head, cells) = HEADER.split_at(HEADER.find("  cell (").unwrap());
        let moved = format!("{}{}", head.replace("  input_threshold_pct_rise : 50;\n", ""), cells.replacen("    area", "    input_threshold_pct_rise : 50;\n    area", 1));
        assert!(read_thresholds(Path::new("header.lib"), &moved).is_err());
    }

    #[test]
    fn chain_netlist_file_matches_stages() {
        let file = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/chain/chain.v")).unwrap();
        assert_eq!(file, chain_verilog());
    }

    #[test]
    fn chain_is_non_inverting() {
        assert!(!chain_inverts());
        assert!(chain_verilog().contains("sg13g2_nor2_2 stage4 (.B(n3), .A(1'b0), .Y(out));"));
    }

    #[test]
    fn deck_wires_kit_port_order() {
        let deck = chain_deck(&unit_state(), &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert_eq!(words_after(&deck, "xstage1 "), ["xstage1", "n1", "in", "vdd", "vss", "sg13g2_inv_8"]);
        assert_eq!(words_after(&deck, "xstage2 "), ["xstage2", "n2", "n1", "vss", "vdd", "vss", "sg13g2_nor2_2"]);
        assert_eq!(words_after(&deck, "xstage4 "), ["xstage4", "out", "vss", "n3", "vdd", "vss", "sg13g2_nor2_2"]);
        assert_eq!(words_after(&deck, "cload "), ["cload", "out", "0", "5e-14"]);
    }

    #[test]
    fn deck_carries_state() {
        let deck = chain_deck(&unit_state(), &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(deck.starts_with("* lavfwatch timed path, 4 stages"), "{}", deck);
        assert!(deck.contains("\n.lib cornerMOSlv.lib mos_tt\n"), "{}", deck);
        assert!(deck.contains("\n.include sg13g2_stdcell.spice\n"), "{}", deck);
        assert!(deck.contains("\n.temp 25\n"), "{}", deck);
        assert!(deck.contains("\n.options reltol=0.001\n"), "{}", deck);
        assert!(deck.contains("\nset num_threads=1\n"), "{}", deck);
        assert!(deck.contains("\noption\n"), "{}", deck);
        assert!(deck.ends_with(".end\n"), "{}", deck);
        let mut state = unit_state();
        state.options.clear();
        let deck = chain_deck(&state, &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(!deck.contains(".options"), "{}", deck);
    }

    #[test]
    fn deck_ramp_slew_and_step() {
        let deck = chain_deck(&unit_state(), &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        let line = deck.lines().find(|line| line.starts_with("vin ")).unwrap();
        let inner = line.split_once("pwl(").unwrap().1.trim_end_matches(')');
        let numbers: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
        assert_eq!(numbers.len(), 10);
        let (start, end) = (numbers[2], numbers[4]);
        assert_eq!((numbers[3], numbers[5]), (0.0, 1.2));
        // 20% to 80% of a straight ramp is 0.6 of its full time
        assert!(((end - start) * 0.6 - 0.1e-9).abs() < 1e-18, "{}", line);
        let (fall_start, fall_end) = (numbers[6], numbers[8]);
        assert!(((fall_end - fall_start) * 0.6 - 0.1e-9).abs() < 1e-18, "{}", line);
        let tran = words_after(&deck, "tran ");
        let step: f64 = tran[1].parse().unwrap();
        // a tenth of the 167 ps ramp is above the 10 ps cap of the arc decks' rule
        assert!((step - 10e-12).abs() < 1e-18, "{:?}", tran);
        assert_eq!(tran[4], tran[1]);
        let stop: f64 = tran[2].parse().unwrap();
        assert!(stop > fall_end + 1e-9, "{:?}", tran);
        assert!(deck.contains(&format!("find v(out) at={}", tran[2])), "{}", deck);
        assert!(deck.contains(&format!("find v(out) at={}", scientific(fall_start))), "{}", deck);
    }

    #[test]
    fn step_is_clamped() {
        let thresholds = read_thresholds(Path::new("header.lib"), HEADER).unwrap();
        let short = Thresholds { slew_derate: 0.001, ..thresholds.clone() };
        let deck = chain_deck(&unit_state(), &unit_ports(), &short).unwrap();
        assert_eq!(words_after(&deck, "tran ")[1], "3e-12");
        let long = Thresholds { slew_derate: 100.0, ..thresholds };
        let deck = chain_deck(&unit_state(), &unit_ports(), &long).unwrap();
        assert_eq!(words_after(&deck, "tran ")[1], "1e-11");
    }

    #[test]
    fn deck_measures_both_edges() {
        let deck = chain_deck(&unit_state(), &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(deck.contains("meas tran delay_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1\n"), "{}", deck);
        assert!(deck.contains("meas tran delay_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1\n"), "{}", deck);
        assert!(deck.contains("echo \"lavf 0 rise=$&delay_rise fall=$&delay_fall "), "{}", deck);
    }

    #[test]
    fn unwired_port_fails() {
        let mut ports = unit_ports();
        ports.insert("sg13g2_nor2_2".into(), vec!["Y".into(), "A".into(), "B".into(), "VDD".into(), "VSS".into(), "VNW".into()]);
        let error = chain_deck(&unit_state(), &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap_err().to_string();
        assert!(error.contains("VNW"), "{}", error);
        ports.insert("sg13g2_nor2_2".into(), vec!["Y".into(), "A".into(), "VDD".into(), "VSS".into()]);
        assert!(chain_deck(&unit_state(), &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).is_err());
        ports.remove("sg13g2_inv_8");
        assert!(chain_deck(&unit_state(), &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).is_err());
    }

    fn parsed(line: &str) -> ngspice::Parsed {
        ngspice::parse(&format!("{}\n", line), "", 0).unwrap()
    }

    #[test]
    fn spice_delays_read() {
        let run = parsed("lavf 0 rise=3.4e-10 fall=1.7e-10 before_fall=1.2 at_stop=4e-7");
        let (rise, fall) = spice_delays(&run, 1.2, false).unwrap();
        assert!((rise - 0.34).abs() < 1e-12 && (fall - 0.17).abs() < 1e-12);
        assert!(spice_delays(&run, 1.2, true).is_err());
    }

    #[test]
    fn unsettled_output_fails() {
        // 2% of 1.2 V is 24 mV
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.177 at_stop=0"), 1.2, false).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.175 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0.023"), 1.2, false).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0.025"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=0.023 at_stop=1.2"), 1.2, true).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=0.025 at_stop=1.2"), 1.2, true).is_err());
    }

    #[test]
    fn missing_spice_value_fails() {
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=0 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 1 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&ngspice::Parsed::default(), 1.2, false).is_err());
    }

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
    fn library_cells_read() {
        let cells = library_cells(HEADER);
        assert_eq!(cells.into_iter().collect::<Vec<_>>(), ["sg13g2_inv_8", "sg13g2_nor2_2"]);
    }

    #[test]
    fn unmapped_cell_is_foreign() {
        let library = library_cells(HEADER);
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

    fn gate_cells(route: &MapRoute) -> (String, String) {
        match route {
            MapRoute::Gates { inverter, nor } => (inverter.name.clone(), nor.name.clone()),
            MapRoute::Liberty => panic!("liberty route"),
        }
    }

    #[test]
    fn logic_cells_read() {
        let cells = logic_cells(GATES).unwrap();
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
        let error = format!("{:#}", logic_cells(HEADER).unwrap_err());
        assert!(error.contains("sg13g2_inv_8") && error.contains("A is not an input pin"), "{}", error);
        let with_pins = HEADER
            .replace("    pin (Y) {\n      direction : \"output\";\n      function : \"!(A)\";", "    pin (A) {\n      direction : \"input\";\n    }\n    pin (Y) {\n      direction : \"output\";\n      function : \"!(A)\";")
            .replace("    cell_footprint : \"nor2\";\n", "    cell_footprint : \"nor2\";\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n");
        let cells = logic_cells(&with_pins).unwrap();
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
            assert!(logic_cells(&text).is_err(), "{} -> {}", from, to);
        }
        let end = GATES.rfind('}').unwrap();
        assert!(logic_cells(&GATES[..end]).is_err());
        assert!(logic_cells(&format!("{}library (second) {{\n}}\n", GATES)).is_err());
        assert!(logic_cells("").is_err());
        let error = logic_cells(&GATES.replace("function : \"!A&!B\";", "function : \"!A&!D\";")).unwrap_err();
        assert!(format!("{:#}", error).contains("sg13g2_nor2_2"), "{:#}", error);
    }

    #[test]
    fn continued_lines_and_comments_are_read() {
        let text = GATES
            .replace("function : \"!A&!B\";", "function : \\\n        \"!A&!B\"; /* nor */")
            .replace("    area : 12.5;", "    area : /* smaller */ 12.5;");
        let cells = logic_cells(&text).unwrap();
        assert_eq!(cells[1].table, NOR_TABLE);
        assert_eq!(cells[1].area, 12.5);
    }

    #[test]
    fn two_functions_take_gate_route() {
        let route = choose_route(&logic_cells(GATES).unwrap()).unwrap();
        assert_eq!(gate_cells(&route), ("sg13g2_inv_8".to_string(), "sg13g2_nor2_2".to_string()));
        assert_eq!(route.describe(), "abc -g NOR,NOT with a techmap onto the library cells");
        assert_eq!(MapRoute::Liberty.describe(), "abc -liberty");
    }

    #[test]
    fn library_without_nor_fails() {
        let nand = GATES.replace("function : \"!A&!B\";", "function : \"!A|!B\";");
        let error = choose_route(&logic_cells(&nand).unwrap()).unwrap_err().to_string();
        assert!(error.contains("holds 2 cell function(s)") && error.contains("no two-input nor"), "{}", error);
        let start = GATES.find("  cell (sg13g2_nor2_2)").unwrap();
        let end = GATES.rfind('}').unwrap();
        let alone = format!("{}{}", &GATES[..start], &GATES[end..]);
        let error = choose_route(&logic_cells(&alone).unwrap()).unwrap_err().to_string();
        assert!(error.contains("holds 1 cell function(s)") && error.contains("no two-input nor"), "{}", error);
        let buffer = GATES.replace("function : \"!A\";", "function : \"A\";");
        let error = choose_route(&logic_cells(&buffer).unwrap()).unwrap_err().to_string();
        assert!(error.contains("no inverter"), "{}", error);
        assert!(choose_route(&[]).is_err());
    }

    #[test]
    fn route_by_function_count() {
        // three cells, two functions
        let route = choose_route(&logic_cells(&gates_with(&inverter("sg13g2_inv_1", 5.0))).unwrap()).unwrap();
        assert_eq!(gate_cells(&route).0, "sg13g2_inv_1");
        assert_eq!(choose_route(&logic_cells(&gates_with(NAND2)).unwrap()).unwrap(), MapRoute::Liberty);
        // three functions need no nor
        let no_nor = gates_with(NAND2).replace("function : \"!A&!B\";", "function : \"A&B\";");
        assert_eq!(choose_route(&logic_cells(&no_nor).unwrap()).unwrap(), MapRoute::Liberty);
    }

    #[test]
    fn least_area_cell_is_picked() {
        let small = inverter("sg13g2_inv_2", 3.0);
        let large = inverter("sg13g2_inv_4", 5.0);
        for cells in [format!("{}{}", small, large), format!("{}{}", large, small)] {
            let route = choose_route(&logic_cells(&gates_with(&cells)).unwrap()).unwrap();
            assert_eq!(gate_cells(&route).0, "sg13g2_inv_2", "{}", cells);
        }
        let first = inverter("sg13g2_inv_a", 3.0);
        let second = inverter("sg13g2_inv_b", 3.0);
        for cells in [format!("{}{}", first, second), format!("{}{}", second, first)] {
            let route = choose_route(&logic_cells(&gates_with(&cells)).unwrap()).unwrap();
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
        let cells = logic_cells(&gates_with(others)).unwrap();
        assert_eq!(cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["sg13g2_inv_8", "sg13g2_nor2_2"]);
        assert!(matches!(choose_route(&cells).unwrap(), MapRoute::Gates { .. }));
        let used = gates_with(others).replace("    dont_use : true;\n", "    dont_use : false;\n");
        assert_eq!(choose_route(&logic_cells(&used).unwrap()).unwrap(), MapRoute::Liberty);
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
        let MapRoute::Gates { inverter, nor } = choose_route(&logic_cells(GATES).unwrap()).unwrap() else { panic!() };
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
        let MapRoute::Gates { inverter, nor } = choose_route(&logic_cells(&renamed).unwrap()).unwrap() else { panic!() };
        let text = gate_techmap(&inverter, &nor).unwrap();
        assert!(text.contains("  sg13g2_inv_8 _TECHMAP_REPLACE_ (.I(A), .ZN(Y));\n"), "{}", text);
        assert!(text.contains("  \\nor2.x2  _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));\n"), "{}", text);
        assert!(gate_techmap(&nor, &inverter).is_err());
        assert!(gate_techmap(&inverter, &inverter).is_err());
    }

    #[test]
    fn yosys_output_fails() {
        check_yosys("", "\n", 0).unwrap();
        assert!(check_yosys("", "", 1).is_err());
        assert!(check_yosys("Warning: Replacing memory \\m with list of registers.\n", "", 0).is_err());
        let error = check_yosys("", "Library with only 2 cell classes cannot be used.\nERROR: ABC script did not complete successfully\n", 1)
            .unwrap_err()
            .to_string();
        assert!(error.contains("fewer than three cell functions"), "{}", error);
    }

    #[test]
    fn map_line_parses() {
        let values = parse_sta("lavf map worst=0.516124 slack=9.483876\n", "", 0, "lavf map", &["worst", "slack"]).unwrap();
        assert_eq!(values["worst"], 0.516124);
        assert!(parse_sta("Warning: There are 2 unconstrained endpoints.\nlavf map worst=0.5 slack=9.5\n", "", 0, "lavf map", &["worst", "slack"]).is_err());
        assert!(parse_sta("lavf map worst=0.5\n", "", 0, "lavf map", &["worst", "slack"]).is_err());
    }

    fn repository_state() -> State {
        State::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/states/baseline.toml"))).unwrap()
    }

    fn product_library(state: &State) -> PathBuf {
        state
            .run_dir(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/build")))
            .join("lib")
            .join(format!("{}.lib", state.liberty_corner))
    }

    #[test]
    #[ignore = "needs the characterised library; run by .ci/run through lavfwatch paths"]
    fn timed_path_on_product_library() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-timed-path-{}", std::process::id()));
        let report = timed_path(&state, &product_library(&state), &dir).unwrap();
        eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
        assert!(report.pass, "{:?}", report);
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

    #[test]
    #[ignore = "runs OpenSTA and ngspice on the kit's own Liberty, which is not the product; prints the delays"]
    fn timed_path_on_kit_liberty() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-kit-path-{}", std::process::id()));
        let report = timed_path(&state, &state.header_liberty(), &dir).unwrap();
        eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
    }
}
