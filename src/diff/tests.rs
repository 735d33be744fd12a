use serde::Deserialize;
use std::cell::RefCell;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::*;
use crate::cells::logic::{cell_arcs, minimal_sop};
use crate::cells::testing::{inverter, o21ai};
use crate::cells::Cell;
use crate::characterize::{CellCheck, CheckReport};
use crate::estimate::check::{Check, SigmaItem};
use crate::estimate::grid::Grid;
use crate::estimate::refine::{CellGrids, GridFile, InputGrid};
use crate::estimate::sigma_grid::SigmaGrid;
use crate::estimate::{ArcTables, CellEstimates, PinCapacitance, KINDS};
use crate::simulate::job::OutputEdge;
use crate::kit::{read_liberty_header, Mismatch, SourceLine};
use crate::liberty::{library_name_for_cell, write_library};
use crate::state::State;
use crate::table::Table;
use crate::units::PS_IN_NS;

const SLEWS: [f64; 2] = [0.01, 0.1];
const LOADS: [f64; 2] = [0.001, 0.01];
const CORNER_LIB: &str = "libs.tech/ngspice/models/cornerMOSlv.lib";
const PARM: &str = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib";
const MISMATCH_LIB: &str = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib";

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/diff")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-diff-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

#[derive(Deserialize)]
struct Case {
    slews: Vec<f64>,
    loads: Vec<f64>,
    tables: BTreeMap<String, CaseTable>,
    pins: BTreeMap<String, CasePin>,
}

#[derive(Deserialize)]
struct CaseTable {
    before: Vec<Vec<f64>>,
    after: Vec<Vec<f64>>,
    moved: Vec<Vec<bool>>,
    moved_swapped: Vec<Vec<bool>>,
}

#[derive(Deserialize, Clone, Copy)]
struct Edges {
    rise: f64,
    fall: f64,
}

#[derive(Deserialize, Clone, Copy, Debug, PartialEq)]
struct Verdicts {
    rise: bool,
    fall: bool,
    mean: bool,
}

#[derive(Deserialize)]
struct CasePin {
    before: Edges,
    after: Edges,
    moved: Verdicts,
    moved_swapped: Verdicts,
}

fn read_case() -> Case {
    toml::from_str(&std::fs::read_to_string(cases().join("verdicts.toml")).unwrap()).unwrap()
}

#[derive(Clone, Copy, PartialEq)]
enum Pick {
    Before,
    After,
}

/// A table in ns from rows in ps.
fn table_ps(slews: &[f64], loads: &[f64], rows: &[Vec<f64>]) -> Table {
    let values = rows.iter().map(|row| row.iter().map(|value| value * PS_IN_NS).collect()).collect();
    Table::new(slews.to_vec(), loads.to_vec(), values).unwrap()
}

/// The eight tables of an arc, each given by its Liberty name.
fn arc_tables(slews: &[f64], loads: &[f64], rows: impl Fn(&str) -> Vec<Vec<f64>>) -> ArcTables {
    ArcTables {
        nominal: KINDS.iter().map(|kind| table_ps(slews, loads, &rows(kind))).collect(),
        sigma: KINDS.iter().map(|kind| table_ps(slews, loads, &rows(&format!("ocv_sigma_{}", kind)))).collect(),
    }
}

/// Tables of one value each: 50 ps delays, 40 ps transitions, 1.5 ps sigma.
fn constant_tables(slews: &[f64], loads: &[f64]) -> ArcTables {
    arc_tables(slews, loads, |table| {
        let value = if table.starts_with("ocv_sigma") { 1.5 } else if table.starts_with("cell_") { 50.0 } else { 40.0 };
        vec![vec![value; loads.len()]; slews.len()]
    })
}

fn capacitance(pin: &str, rise_ff: f64, fall_ff: f64) -> PinCapacitance {
    PinCapacitance { pin: pin.to_string(), rise: rise_ff * 1e-3, fall: fall_ff * 1e-3 }
}

/// Global sensitivities of a test cell that gives none of its own: ps/10mV, ps/K, ps/c.
const SENSITIVITIES: [f64; 3] = [-2.0, 0.15, 8.0];

#[derive(Clone)]
struct Written {
    cell: Cell,
    estimates: CellEstimates,
    /// global sensitivity tables of every written arc, laid out as `WrittenCell` holds
    /// them; none gives SENSITIVITIES at every entry
    sensitivities: Option<Vec<Table>>,
}

/// CELL.sens.csv as the bench writes it, with the global sensitivities of `written`.
fn sensitivity_file(written: &Written) -> String {
    let (cell, estimates) = (&written.cell, &written.estimates);
    let mut text = format!("{}\n", sensitivities::HEADER);
    for arc in cell.written_arcs() {
        let (tables, when) = match arc.condition {
            Some(index) => (&estimates.arcs[index], cell.arcs[index].when()),
            None => (&estimates.defaults[arc.default], String::new()),
        };
        for (t, kind) in KINDS.iter().enumerate() {
            let (nominal, sigma) = (&tables.nominal[t], &tables.sigma[t]);
            for (i, slew) in nominal.index_1.iter().enumerate() {
                for (j, load) in nominal.index_2.iter().enumerate() {
                    let value = |s: usize| written.sensitivities.as_ref().map_or(SENSITIVITIES[s], |tables| tables[s * KINDS.len() + t].values[i][j]);
                    text.push_str(&format!(
                        "{},{},{},{},{},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}\n",
                        arc.input, arc.output, when, kind, slew, load, nominal.values[i][j], sigma.values[i][j], value(0), value(1), value(2)
                    ));
                }
            }
        }
    }
    text
}

fn unit_inv(slews: &[f64], loads: &[f64], tables: ArcTables) -> Written {
    let mut cell = inverter(SLEWS.to_vec(), LOADS.to_vec());
    cell.slews = slews.to_vec();
    cell.loads = loads.to_vec();
    let estimates = CellEstimates { cell: cell.name.clone(), arcs: vec![tables.clone()], defaults: vec![tables], capacitance: vec![capacitance("A", 2.0, 2.0)], global: vec![], global_defaults: vec![] };
    Written { cell, estimates, sensitivities: None }
}

/// An o21ai with the bench's arcs: one side state for A1 and A2, three for B1.
fn unit_o21ai(pins: &[(&str, Edges)]) -> Written {
    let mut cell = inverter(SLEWS.to_vec(), LOADS.to_vec());
    cell.name = "unit_o21ai".into();
    cell.inputs = vec!["A1".into(), "A2".into(), "B1".into()];
    cell.ports = vec!["Y".into(), "A1".into(), "A2".into(), "B1".into(), "VDD".into(), "VSS".into()];
    cell.truth = vec![("Y".into(), o21ai())];
    cell.functions = vec![("Y".into(), minimal_sop(&cell.inputs, &o21ai()).unwrap())];
    (cell.arcs, cell.default_arcs) = cell_arcs(&cell.inputs, &cell.truth).unwrap();
    let tables = constant_tables(&SLEWS, &LOADS);
    let estimates = CellEstimates {
        cell: cell.name.clone(),
        arcs: vec![tables.clone(); cell.arcs.len()],
        defaults: vec![tables; cell.default_arcs.len()],
        capacitance: pins.iter().map(|(pin, edges)| capacitance(pin, edges.rise, edges.fall)).collect(),
        global: vec![],
        global_defaults: vec![],
    };
    Written { cell, estimates, sensitivities: None }
}

fn source_line(line: usize, name: &str, value: f64) -> SourceLine {
    SourceLine {
        file: PathBuf::from("build/kits/before/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"),
        line,
        text: format!(".param {}  = {}", name, value),
        value,
    }
}

fn record(name: &str) -> StateRecord {
    let file = |sha: &str, loaded: bool| FingerprintFile { sha256: sha.repeat(64), loaded };
    StateRecord {
        state: State {
            name: name.into(),
            source: PathBuf::from(format!("states/{}.toml", name)),
            pdk_root: PathBuf::from("build/kits/before"),
            named_root: PathBuf::from("build/kits/before"),
            edits: Vec::new(),
            corner: "mos_tt".into(),
            vdd: 1.2,
            temperature: 25.0,
            options: vec![("reltol".into(), "1e-3".into())],
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["unit_inv".into(), "unit_o21ai".into()],
        },
        mismatch: Mismatch { nmos: source_line(20, "sg13g2_lv_nmos_delvto_mm", 0.0039), pmos: source_line(25, "sg13g2_lv_pmos_delvto_mm", 0.0022) },
        ngspice: "ngspice-45".into(),
        fingerprint: Fingerprint {
            files: BTreeMap::from([(CORNER_LIB.to_string(), file("a", true)), (PARM.to_string(), file("b", true)), (MISMATCH_LIB.to_string(), file("c", false))]),
            reference: BTreeMap::from([("nmos_drain_current_a".to_string(), 1.0e-4), ("inv_1_rise_delay_s".to_string(), 2.5e-11)]),
            ngspice: "ngspice-45".into(),
        },
    }
}

/// A Monte Carlo item of unit_inv A->Y; sigma in ps.
fn monte_carlo(kind: &str, point: (f64, f64), reference_ps: f64) -> SigmaItem {
    SigmaItem {
        check: Check::MonteCarlo,
        cell: "unit_inv".into(),
        arc: "A->Y".into(),
        state: "A->Y".into(),
        kind: kind.into(),
        point,
        sigma_ps: 2.0,
        reference_ps,
        limit_ps: 0.3,
        error_ps: (reference_ps - 2.0).abs(),
        pass: true,
    }
}

/// What a test run folder holds, before it is written.
#[derive(Clone)]
struct Folder {
    record: StateRecord,
    cells: Vec<Written>,
    left_out: Vec<String>,
    estimator: String,
    hashes: BTreeMap<String, String>,
    items: Vec<SigmaItem>,
    /// sigma grids by cell and input; any other input has its nominal grid, simulated throughout
    grids: BTreeMap<(String, String), SigmaGrid>,
}

impl Folder {
    fn cell(&mut self, name: &str) -> &mut Written {
        self.cells.iter_mut().find(|written| written.cell.name == name).unwrap()
    }

    /// Writes state.json, cells.json, check.json, and the Liberty file and CELL.sens.csv
    /// of every cell not left out, through the crate's own records and Liberty writer.
    fn write(&self, dir: &Path) -> PathBuf {
        let _ = std::fs::remove_dir_all(dir);
        let corner = dir.join("lib").join("tt");
        std::fs::create_dir_all(&corner).unwrap();
        std::fs::write(dir.join("state.json"), serde_json::to_string_pretty(&self.record).unwrap()).unwrap();
        let cells: BTreeMap<String, Cell> = self.cells.iter().map(|written| (written.cell.name.clone(), written.cell.clone())).collect();
        std::fs::write(dir.join("cells.json"), serde_json::to_string_pretty(&cells).unwrap()).unwrap();

        // the header's conditions, whatever the state says
        let header = read_liberty_header(&cases().join("header.lib")).unwrap();
        let mut conditions = self.record.state.clone();
        conditions.vdd = 1.2;
        conditions.temperature = 25.0;
        let mut written = Vec::new();
        for cell in self.cells.iter().filter(|cell| !self.left_out.contains(&cell.cell.name)) {
            let name = &cell.cell.name;
            let text = write_library(&header, &conditions, &library_name_for_cell(name, "tt"), &[(&cell.cell, &cell.estimates)]).unwrap();
            std::fs::write(corner.join(format!("{}.lib", name)), text).unwrap();
            std::fs::write(corner.join(format!("{}.sens.csv", name)), sensitivity_file(cell)).unwrap();
            written.push(name.clone());
        }

        let report = CheckReport {
            state: self.record.state.name.clone(),
            corner: "tt".into(),
            estimator: self.estimator.clone(),
            cells: self
                .cells
                .iter()
                .map(|cell| CellCheck {
                    cell: cell.cell.name.clone(),
                    devices: vec![],
                    population_hash: self.hashes.get(&cell.cell.name).cloned().unwrap_or_else(|| format!("population of {}", cell.cell.name)),
                    samples: 200,
                    tested: vec![],
                    items: self.items.iter().filter(|item| item.cell == cell.cell.name).cloned().collect(),
                    pass: !self.left_out.contains(&cell.cell.name),
                })
                .collect(),
            written,
            left_out: self.left_out.clone(),
            paths: vec![],
            mapping: None,
        };
        std::fs::write(dir.join("check.json"), serde_json::to_string_pretty(&report).unwrap()).unwrap();
        let mut grids = GridFile::new();
        for written in &self.cells {
            let cell = &written.cell;
            let mut entry = CellGrids::default();
            for input in &cell.inputs {
                let sigma = match self.grids.get(&(cell.name.clone(), input.clone())) {
                    Some(sigma) => sigma.clone(),
                    None => SigmaGrid::new(Grid { slews: cell.slews.clone(), loads: cell.loads.clone() }).unwrap(),
                };
                entry.inputs.insert(input.clone(), InputGrid { sigma, centres: vec![], corners: vec![], nominal_centres: vec![] });
            }
            grids.insert(cell.name.clone(), entry);
        }
        std::fs::write(dir.join("grid.json"), serde_json::to_string_pretty(&grids).unwrap()).unwrap();
        dir.to_path_buf()
    }
}

/// One side of the hand-written pair as a run folder's contents.
fn folder(case: &Case, pick: Pick, name: &str) -> Folder {
    let tables = arc_tables(&case.slews, &case.loads, |table| {
        let rows = &case.tables[table];
        if pick == Pick::Before { rows.before.clone() } else { rows.after.clone() }
    });
    let pins: Vec<(&str, Edges)> = case.pins.iter().map(|(pin, edges)| (pin.as_str(), if pick == Pick::Before { edges.before } else { edges.after })).collect();
    let reference = if pick == Pick::Before { 4.0 } else { 4.5 };
    let items = KINDS.iter().map(|kind| monte_carlo(kind, (0.03, 0.003), reference)).collect();
    Folder {
        record: record(name),
        cells: vec![unit_inv(&case.slews, &case.loads, tables), unit_o21ai(&pins)],
        left_out: vec![],
        estimator: "sensitivity".into(),
        hashes: BTreeMap::new(),
        items,
        grids: BTreeMap::new(),
    }
}

fn read(dir: &Path) -> Run {
    read_run(dir).unwrap()
}

fn not_asked(file: &str) -> Result<bool> {
    bail!("asked whether the edit of {} reached the simulator", file)
}

fn cell<'a>(diff: &'a Diff, name: &str) -> &'a CellDiff {
    diff.cells.iter().find(|cell| cell.cell == name).unwrap()
}

#[test]
fn verdicts_of_the_hand_written_pair_in_both_orders() {
    let case = read_case();
    let dir = scratch("verdicts");
    let before = read(&folder(&case, Pick::Before, "before").write(&dir.join("before")));
    let after = read(&folder(&case, Pick::After, "after").write(&dir.join("after")));
    for swapped in [false, true] {
        let (ours, theirs) = if swapped { (&after, &before) } else { (&before, &after) };
        let diff = compare(ours, theirs, not_asked).unwrap();

        let inverter = cell(&diff, "unit_inv");
        assert_eq!(inverter.arcs.len(), 1);
        let arc = &inverter.arcs[0];
        assert_eq!(arc.arc, "A->Y");
        let names: Vec<&str> = arc.tables.iter().map(|table| table.table.as_str()).collect();
        assert_eq!(names[..8], ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"]);
        assert_eq!(names[8..12], ["supply_cell_rise", "supply_cell_fall", "supply_rise_transition", "supply_fall_transition"]);
        assert_eq!(names.len(), 20);
        assert_eq!(case.tables.len(), 8);
        // the sensitivities are the same in both folders
        assert!(arc.tables[8..].iter().all(|table| !table.moved && table.entries.len() == 4 && table.kind.is_sensitivity()));
        for table in &arc.tables[..8] {
            let expected = &case.tables[&table.table];
            let verdicts = if swapped { &expected.moved_swapped } else { &expected.moved };
            assert_eq!(table.entries.len(), 4, "{}", table.table);
            assert!(table.only_before.is_empty() && table.only_after.is_empty());
            for entry in &table.entries {
                let i = case.slews.iter().position(|slew| *slew == entry.slew).unwrap();
                let j = case.loads.iter().position(|load| *load == entry.load).unwrap();
                let (b, a) = if swapped { (expected.after[i][j], expected.before[i][j]) } else { (expected.before[i][j], expected.after[i][j]) };
                let value = &entry.value;
                assert!((value.before - b).abs() < 1e-9 && (value.after - a).abs() < 1e-9, "{} ({}, {}): {:?}", table.table, i, j, value);
                assert!((value.change - (a - b)).abs() < 1e-9 && (value.relative_change.unwrap() - (a - b) / b).abs() < 1e-12);
                assert_eq!(value.moved, verdicts[i][j], "{} at {} ns, {} pF: {} to {} ps, limit {} ps", table.table, entry.slew, entry.load, b, a, value.limit);
            }
            assert_eq!(table.moved, verdicts.iter().flatten().any(|moved| *moved), "{}", table.table);
        }
        assert!(arc.moved && inverter.moved);

        let gate = cell(&diff, "unit_o21ai");
        assert_eq!(gate.arcs.len(), 6);
        assert!(gate.arcs.iter().any(|arc| arc.arc == "B1->Y when A1&A2"));
        assert!(gate.arcs.iter().all(|arc| !arc.moved));
        assert_eq!(gate.pins.len(), 3);
        for pin in &gate.pins {
            let expected = &case.pins[&pin.pin];
            let verdicts = if swapped { expected.moved_swapped } else { expected.moved };
            let found = Verdicts { rise: pin.rise_capacitance.moved, fall: pin.fall_capacitance.moved, mean: pin.capacitance.moved };
            assert_eq!(found, verdicts, "{} swapped {}: {:?}", pin.pin, swapped, pin);
            assert_eq!(pin.moved, verdicts.rise || verdicts.fall || verdicts.mean);
        }
        assert!(gate.moved);

        // summary: unit_inv moves on six of its eight tables, unit_o21ai on its pins alone
        let summary = &diff.summary;
        let counts = &summary.cells.iter().find(|cell| cell.cell == "unit_inv").unwrap().arcs;
        for (table, kind) in table_names() {
            let moved = !kind.is_sensitivity() && (!table.starts_with("ocv_sigma_") || table.contains("cell_"));
            assert_eq!(counts[&table], Count { compared: 1, moved: usize::from(moved) }, "{}", table);
        }
        let gate_summary = summary.cells.iter().find(|cell| cell.cell == "unit_o21ai").unwrap();
        assert!(gate_summary.arcs.values().all(|count| *count == Count { compared: 6, moved: 0 }));
        assert_eq!(gate_summary.pins, Count { compared: 3, moved: if swapped { 2 } else { 3 } });
        assert_eq!(summary.arcs, Count { compared: 7, moved: 1 });
        assert_eq!(summary.entries["delay"].compared, 8 + 6 * 8);
        assert_eq!(summary.entries["delay"].moved, 4);
        assert_eq!(summary.entries["capacitance"].compared, 4 * 3);
        assert!(diff.anything_moved());
        assert!(diff.states.changes.is_empty() && diff.states.files.is_empty());
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn the_report_holds_every_entry_and_the_markdown_its_sections_in_order() {
    let case = read_case();
    let dir = scratch("report");
    let before = read(&folder(&case, Pick::Before, "before").write(&dir.join("before")));
    let after = read(&folder(&case, Pick::After, "after").write(&dir.join("after")));
    let diff = compare(&before, &after, not_asked).unwrap();
    let out = dir.join("out");
    report::write_report(&diff, &out, Path::new(plot::FONT)).unwrap();

    let json: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(out.join("report.json")).unwrap()).unwrap();
    let entry = &json["cells"][0]["arcs"][0]["tables"][0]["entries"][0];
    assert_eq!(json["cells"][0]["cell"], "unit_inv");
    assert_eq!(json["cells"][0]["arcs"][0]["tables"][0]["table"], "cell_rise");
    for key in ["slew", "load", "before", "after", "change", "relative_change", "limit", "moved"] {
        assert!(!entry[key].is_null(), "{} missing from {}", key, entry);
    }
    assert_eq!(json["cells"][1]["pins"][2]["pin"], "B1");
    assert_eq!(json["cells"][1]["pins"][2]["capacitance"]["moved"], true);
    assert_eq!(json["monte_carlo"]["points"].as_array().unwrap().len(), 4);
    assert_eq!(json["summary"]["arcs"]["moved"], 1);
    assert!(json["states"]["figures"].as_array().unwrap().len() == 2);

    let text = std::fs::read_to_string(out.join("report.md")).unwrap();
    let at = |heading: &str| text.find(heading).unwrap_or_else(|| panic!("no {} in\n{}", heading, text));
    assert!(at("## Summary") < at("## State differences") && at("## State differences") < at("## Moved entries") && at("## Moved entries") < at("## Monte Carlo points"));
    assert!(text.contains("| unit_inv | 1 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 0 of 1 | 0 of 1 | 0 of 1 |"), "{}", text);
    assert!(text.contains("### unit_inv A->Y cell_rise"));
    assert!(!text.contains("### unit_inv A->Y ocv_sigma_rise_transition"));
    assert!(text.contains("| unit_o21ai | B1 | capacitance |"));
    // the moved entries alone: two of the four of cell_rise
    let section = &text[at("### unit_inv A->Y cell_rise")..at("### unit_inv A->Y cell_fall")];
    assert_eq!(section.lines().filter(|line| line.starts_with("| 0.")).count(), 2, "{}", section);

    for kind in ALL_KINDS {
        let bytes = std::fs::read(out.join(report::histogram_name(kind))).unwrap();
        assert!(bytes.starts_with(b"\x89PNG"), "{:?}", kind);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_capacitance_change_alone_is_a_move() {
    let case = read_case();
    let dir = scratch("capacitance");
    let base = folder(&case, Pick::Before, "before");
    let mut edited = base.clone();
    edited.record.state.name = "after".into();
    edited.cell("unit_inv").estimates.capacitance[0].rise *= 1.03;
    edited.record.fingerprint.files.get_mut(PARM).unwrap().sha256 = "d".repeat(64);
    let (before, after) = (read(&base.write(&dir.join("before"))), read(&edited.write(&dir.join("after"))));
    let asked = RefCell::new(Vec::new());
    let diff = compare(&before, &after, |file| {
        asked.borrow_mut().push(file.to_string());
        Ok(false)
    })
    .unwrap();

    assert!(diff.cells.iter().all(|cell| cell.arcs.iter().all(|arc| !arc.moved)));
    let pin = &cell(&diff, "unit_inv").pins[0];
    // 2 to 2.06 fF rise, a mean of 2 to 2.03 fF
    assert!(pin.moved && pin.rise_capacitance.moved && pin.capacitance.moved && !pin.fall_capacitance.moved);
    assert!(cell(&diff, "unit_inv").moved);
    assert_eq!(diff.summary.arcs.moved, 0);
    assert_eq!(diff.summary.pins, Count { compared: 4, moved: 1 });
    assert!(diff.anything_moved());
    assert!(asked.borrow().is_empty(), "the stop rule asked although a capacitance moved");
    assert!(report::markdown(&diff).unwrap().contains("| unit_inv | A | rise_capacitance | 2 | 2.06 | +0.06 | +3.000% |"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn different_estimators_grids_or_populations_are_refused() {
    let case = read_case();
    let dir = scratch("refused");
    let base = folder(&case, Pick::Before, "before");
    let before = read(&base.write(&dir.join("before")));

    let mut estimator = base.clone();
    estimator.estimator = "cluster".into();
    let mut grid = base.clone();
    let loads = [0.001, 0.02];
    *grid.cell("unit_inv") = unit_inv(&SLEWS, &loads, constant_tables(&SLEWS, &loads));
    let mut population = base.clone();
    population.hashes.insert("unit_o21ai".into(), "another population".into());

    for (k, other, words) in [
        (1, estimator, "the Liberty sigma of before comes from the sensitivity estimator and that of after from the cluster estimator"),
        (2, grid, "the nominal grids of unit_inv differ: slews [0.01, 0.1] and loads [0.001, 0.01] in before, slews [0.01, 0.1] and loads [0.001, 0.02] in after"),
        (3, population, "the Monte Carlo populations of unit_o21ai differ (hash population of unit_o21ai in before, another population in after)"),
    ] {
        let mut other = other;
        other.record.state.name = "after".into();
        let after = read(&other.write(&dir.join(format!("after{}", k))));
        let error = format!("{:#}", compare(&before, &after, not_asked).unwrap_err());
        assert!(error.starts_with("cannot diff ") && error.contains(words), "{}", error);
        let reasons = ["estimator", "nominal grids", "populations"];
        assert_eq!(reasons.iter().filter(|reason| error.contains(*reason)).count(), 1, "{}", error);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_missing_or_garbled_result_file_fails_naming_it() {
    let case = read_case();
    let dir = scratch("garbled");
    let base = folder(&case, Pick::Before, "before");
    for (k, file) in ["state.json", "cells.json", "check.json", "lib/tt/unit_inv.lib"].iter().enumerate() {
        let run = base.write(&dir.join(format!("missing{}", k)));
        let path = run.join(file);
        std::fs::remove_file(&path).unwrap();
        let error = format!("{:#}", read_run(&run).err().unwrap());
        assert!(error.contains(&path.display().to_string()), "{}: {}", file, error);

        let run = base.write(&dir.join(format!("garbled{}", k)));
        let path = run.join(file);
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        let error = format!("{:#}", read_run(&run).err().unwrap());
        assert!(error.contains(&path.display().to_string()), "{}: {}", file, error);
    }

    // state.json without its fingerprint, with a figure that is no number, with a file of no loading
    let run = base.write(&dir.join("fingerprint"));
    let path = run.join("state.json");
    let good: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let mut edits: Vec<(serde_json::Value, &str)> = Vec::new();
    let mut value = good.clone();
    value.as_object_mut().unwrap().remove("fingerprint");
    edits.push((value, "missing field `fingerprint`"));
    let mut value = good.clone();
    value["fingerprint"]["reference"]["nmos_drain_current_a"] = serde_json::json!("high");
    edits.push((value, "invalid type: string"));
    let mut value = good.clone();
    value["fingerprint"]["files"][PARM].as_object_mut().unwrap().remove("loaded");
    edits.push((value, "missing field `loaded`"));
    let mut value = good.clone();
    value.as_object_mut().unwrap().remove("mismatch");
    edits.push((value, "missing field `mismatch`"));
    for (value, words) in edits {
        std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
        let error = format!("{:#}", read_run(&run).err().unwrap());
        assert!(error.contains(&path.display().to_string()) && error.contains(words), "{}", error);
    }

    // a Liberty file whose pin has no rise_capacitance
    let run = base.write(&dir.join("pin"));
    let path = run.join("lib/tt/unit_inv.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let line = text.lines().find(|line| line.contains("rise_capacitance")).unwrap();
    std::fs::write(&path, text.replace(&format!("{}\n", line), "")).unwrap();
    let error = format!("{:#}", read_run(&run).err().unwrap());
    assert!(error.contains(&path.display().to_string()) && error.contains("pin (A) of cell unit_inv has no rise_capacitance"), "{}", error);

    // check.json of another state
    let run = base.write(&dir.join("state"));
    let path = run.join("check.json");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replacen("\"state\": \"before\"", "\"state\": \"other\"", 1)).unwrap();
    let error = format!("{:#}", read_run(&run).err().unwrap());
    assert!(error.contains("is of state other"), "{}", error);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_folder_diffed_with_itself_flags_nothing() {
    let case = read_case();
    let dir = scratch("itself");
    for pick in [Pick::Before, Pick::After] {
        let run = folder(&case, pick, "same").write(&dir.join("run"));
        let diff = compare(&read(&run), &read(&run), not_asked).unwrap();
        assert!(!diff.anything_moved());
        assert_eq!(diff.summary.arcs, Count { compared: 7, moved: 0 });
        assert_eq!(diff.summary.pins, Count { compared: 4, moved: 0 });
        assert!(diff.summary.entries.values().all(|count| count.moved == 0 && count.compared > 0));
        assert_eq!((diff.summary.entries_only_before, diff.summary.entries_only_after), (0, 0));
        for cell in &diff.cells {
            assert!(cell.arcs.iter().flat_map(|arc| &arc.tables).flat_map(|table| &table.entries).all(|entry| entry.value.change == 0.0));
            assert!(cell.arcs_only_before.is_empty() && cell.arcs_only_after.is_empty() && cell.pins_only_before.is_empty() && cell.pins_only_after.is_empty());
        }
        assert!(diff.cells_only_before.is_empty() && diff.cells_only_after.is_empty());
        let states = &diff.states;
        assert!(states.changes.is_empty() && states.files.is_empty() && states.reach.is_empty());
        assert!(states.figures.iter().all(|figure| !figure.changed) && states.mismatch.iter().all(|line| !line.changed));
        assert_eq!(diff.monte_carlo.points.len(), 4);
        assert!(diff.monte_carlo.points.iter().all(|point| point.sigma.change == 0.0 && !point.sigma.moved));
        assert!(report::markdown(&diff).unwrap().contains("No entry moved."));
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn the_stop_rule_asks_only_when_a_loaded_file_changed_and_nothing_moved() {
    let case = read_case();
    let dir = scratch("stop");
    let base = folder(&case, Pick::Before, "before");
    let before = read(&base.write(&dir.join("before")));
    let edit = |change: &dyn Fn(&mut Folder), name: &str| {
        let mut folder = base.clone();
        folder.record.state.name = "after".into();
        change(&mut folder);
        read(&folder.write(&dir.join(name)))
    };
    let loaded = |folder: &mut Folder| folder.record.fingerprint.files.get_mut(PARM).unwrap().sha256 = "e".repeat(64);
    let asking = |answer: Result<bool, &'static str>| {
        let asked = RefCell::new(Vec::new());
        move |file: &str| -> Result<bool> {
            asked.borrow_mut().push(file.to_string());
            assert_eq!(asked.borrow().len(), 1);
            answer.map_err(|message| anyhow::anyhow!(message))
        }
    };

    // a loaded file changed and nothing moved
    let after = edit(&loaded, "loaded");
    let diff = compare(&before, &after, asking(Ok(true))).unwrap();
    assert_eq!(diff.states.reach, [states::ReachTest { file: PARM.into(), reached: true }]);
    assert_eq!(diff.states.files.len(), 1);
    assert!(diff.states.files[0].loaded && diff.states.files[0].content_changed);
    assert!(report::markdown(&diff).unwrap().contains("its edit reached the simulator"));
    let error = format!("{:#}", compare(&before, &after, asking(Ok(false))).unwrap_err());
    assert!(error.starts_with(STOP) && error.contains(PARM), "{}", error);
    let error = format!("{:#}", compare(&before, &after, asking(Err("ngspice is not on PATH"))).unwrap_err());
    assert!(error.contains(&format!("cannot test whether the edit of {} reached the simulator", PARM)) && error.contains("ngspice is not on PATH"), "{}", error);

    // a file the corner section does not load never stops the diff
    let after = edit(&|folder: &mut Folder| folder.record.fingerprint.files.get_mut(MISMATCH_LIB).unwrap().sha256 = "f".repeat(64), "unloaded");
    let diff = compare(&before, &after, not_asked).unwrap();
    assert_eq!(diff.states.files.len(), 1);
    assert!(!diff.states.files[0].loaded && diff.states.files[0].content_changed && diff.states.files[0].loaded_after == Some(false));
    assert!(diff.states.reach.is_empty());
    assert!(report::markdown(&diff).unwrap().contains(&format!("| {} | cccccccccccc not loaded | ffffffffffff not loaded | changed |", MISMATCH_LIB)));

    // the .spiceinit or an OSDI binary changed and nothing moved: read by every deck, never probed
    for file in [".spiceinit", "osdi/psp103.osdi"] {
        let path = format!("libs.tech/ngspice/{}", file);
        let mut with = base.clone();
        with.record.fingerprint.files.insert(path.clone(), FingerprintFile { sha256: "a".repeat(64), loaded: true });
        let before = read(&with.write(&dir.join(format!("before-{}", file.replace('/', "-")))));
        let changed = edit(&|folder: &mut Folder| {
            folder.record.fingerprint.files.insert(path.clone(), FingerprintFile { sha256: "b".repeat(64), loaded: true });
        }, &format!("after-{}", file.replace('/', "-")));
        let diff = compare(&before, &changed, not_asked).unwrap();
        assert!(!diff.anything_moved() && diff.states.reach.is_empty(), "{}", file);
        assert!(diff.states.files.iter().any(|change| change.path == path && change.content_changed && change.loaded));
    }

    // a loaded file changed and a figure, a mismatch coefficient or an entry moved
    let figure = |folder: &mut Folder| {
        loaded(folder);
        *folder.record.fingerprint.reference.get_mut("nmos_drain_current_a").unwrap() *= 1.0 + 2e-13;
    };
    let mismatch = |folder: &mut Folder| {
        loaded(folder);
        folder.record.mismatch.nmos = source_line(20, "sg13g2_lv_nmos_delvto_mm", 0.0045);
    };
    let entry = |folder: &mut Folder| {
        loaded(folder);
        let written = folder.cell("unit_inv");
        written.estimates.defaults[0].nominal[1].values[0][0] *= 1.05;
    };
    for (name, change) in [("figure", &figure as &dyn Fn(&mut Folder)), ("mismatch", &mismatch), ("entry", &entry)] {
        let after = edit(change, name);
        let diff = compare(&before, &after, not_asked).unwrap();
        assert!(diff.anything_moved() && diff.states.reach.is_empty(), "{}", name);
    }
    let diff = compare(&before, &edit(&figure, "figure"), not_asked).unwrap();
    let moved = diff.states.figures.iter().find(|figure| figure.name == "nmos_drain_current_a").unwrap();
    assert!(moved.changed && (moved.relative_change.unwrap() - 2e-13).abs() < 1e-15);
    let diff = compare(&before, &edit(&mismatch, "mismatch"), not_asked).unwrap();
    assert!(diff.states.mismatch[0].changed && (diff.states.mismatch[0].relative_change - 0.0006 / 0.0039).abs() < 1e-12);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn states_differ_by_setting() {
    let case = read_case();
    let dir = scratch("settings");
    let base = folder(&case, Pick::Before, "before");
    let mut other = base.clone();
    other.record.state.name = "after".into();
    other.record.state.corner = "mos_ss".into();
    other.record.state.vdd = 1.32;
    other.record.state.temperature = 75.0;
    other.record.state.options = vec![("abstol".into(), "1e-11".into()), ("reltol".into(), "1e-2".into())];
    other.record.state.header = "sg13g2_stdcell_slow_1p08V_125C".into();
    other.record.ngspice = "ngspice-46".into();
    let diff = compare(&read(&base.write(&dir.join("before"))), &read(&other.write(&dir.join("after"))), not_asked).unwrap();
    let changes: Vec<(&str, &str, &str)> = diff.states.changes.iter().map(|change| (change.item.as_str(), change.before.as_str(), change.after.as_str())).collect();
    assert_eq!(
        changes,
        [
            ("corner", "mos_tt", "mos_ss"),
            ("vdd", "1.2 V", "1.32 V"),
            ("temperature", "25 C", "75 C"),
            ("header", "sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C"),
            ("option abstol", "not set", "1e-11"),
            ("option reltol", "1e-3", "1e-2"),
            ("ngspice", "ngspice-45", "ngspice-46"),
        ]
    );
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_refined_sigma_grid_is_compared_at_the_common_entries() {
    let case = read_case();
    let dir = scratch("refined");
    let base = folder(&case, Pick::Before, "before");
    let mut refined = base.clone();
    refined.record.state.name = "after".into();
    let slews = [0.01, 0.03, 0.1];
    let tables = arc_tables(&slews, &case.loads, |table| {
        let rows = &case.tables[table].before;
        vec![rows[0].clone(), vec![7.0, 8.0], rows[1].clone()]
    });
    refined.cell("unit_inv").estimates = unit_inv(&SLEWS, &LOADS, tables).estimates;
    let diff = compare(&read(&base.write(&dir.join("before"))), &read(&refined.write(&dir.join("after"))), not_asked).unwrap();
    for table in &cell(&diff, "unit_inv").arcs[0].tables {
        assert_eq!(table.entries.len(), 4);
        assert!(table.only_before.is_empty());
        assert_eq!(table.only_after, [(0.03, 0.001), (0.03, 0.01)]);
        assert!(!table.moved);
    }
    // two entries of each of the twenty tables, the global sensitivities among them
    assert_eq!((diff.summary.entries_only_before, diff.summary.entries_only_after), (0, 40));
    assert!(!diff.anything_moved());

    // and the other way round
    let diff = compare(&read(&dir.join("after")), &read(&dir.join("before")), not_asked).unwrap();
    assert_eq!((diff.summary.entries_only_before, diff.summary.entries_only_after), (40, 0));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn sigma_entries_filled_in_either_folder_are_not_compared() {
    let case = read_case();
    let dir = scratch("filled");
    let slews = [0.01, 0.031623, 0.1];
    let loads = [0.001, 0.0031623, 0.01];

    // one split at the centre that the rise tables called for: the fall sigma of its
    // five new entries is filled
    let mut split = SigmaGrid::new(Grid { slews: SLEWS.to_vec(), loads: LOADS.to_vec() }).unwrap();
    assert!(split.round(|edge, _| Ok(if edge == OutputEdge::Rise { 2.0 } else { 0.5 })).unwrap());
    assert_eq!((split.grid.slews.clone(), split.grid.loads.clone()), (slews.to_vec(), loads.to_vec()));
    let side = |name: &str, sigma_ps: f64| {
        let mut folder = folder(&case, Pick::Before, name);
        let tables = arc_tables(&slews, &loads, |table| {
            let value = if table.starts_with("ocv_sigma") { sigma_ps } else if table.starts_with("cell_") { 50.0 } else { 40.0 };
            vec![vec![value; loads.len()]; slews.len()]
        });
        folder.cell("unit_inv").estimates = unit_inv(&SLEWS, &LOADS, tables).estimates;
        folder.grids.insert(("unit_inv".to_string(), "A".to_string()), split.clone());
        folder
    };
    let before = read(&side("before", 1.5).write(&dir.join("before")));
    let after = read(&side("after", 3.0).write(&dir.join("after")));
    for (ours, theirs) in [(&before, &after), (&after, &before)] {
        let diff = compare(ours, theirs, not_asked).unwrap();
        let arc = &cell(&diff, "unit_inv").arcs[0];
        for table in &arc.tables {
            let (compared, filled) = match table.table.as_str() {
                "ocv_sigma_cell_fall" | "ocv_sigma_fall_transition" => (4, 5),
                _ => (9, 0),
            };
            assert_eq!((table.entries.len(), table.filled.len()), (compared, filled), "{}", table.table);
            assert_eq!(table.moved, table.table.starts_with("ocv_sigma"), "{}", table.table);
        }
        assert_eq!(diff.summary.entries_filled, 10);
        assert!(report::markdown(&diff).unwrap().contains("10 sigma entries that both folders hold were filled"));
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn cells_and_arcs_of_one_folder_are_listed() {
    let case = read_case();
    let dir = scratch("one-sided");
    let base = folder(&case, Pick::Before, "before");
    let before = read(&base.write(&dir.join("before")));

    let mut left = base.clone();
    left.record.state.name = "after".into();
    left.left_out = vec!["unit_o21ai".into()];
    let after = read(&left.write(&dir.join("left")));
    let diff = compare(&before, &after, not_asked).unwrap();
    assert_eq!(diff.cells_only_before, [OneSided { cell: "unit_o21ai".into(), other: "left out of the after library by its sigma check".into() }]);
    assert_eq!(diff.cells.len(), 1);
    assert!(diff.anything_moved() && diff.one_sided() == 1);
    let diff = compare(&after, &before, not_asked).unwrap();
    assert_eq!(diff.cells_only_after, [OneSided { cell: "unit_o21ai".into(), other: "left out of the after library by its sigma check".into() }]);
    assert!(diff.anything_moved() && diff.one_sided() == 1);

    let mut alone = base.clone();
    alone.record.state.name = "after".into();
    alone.cells.retain(|written| written.cell.name == "unit_inv");
    let diff = compare(&before, &read(&alone.write(&dir.join("alone"))), not_asked).unwrap();
    assert_eq!(diff.cells_only_before, [OneSided { cell: "unit_o21ai".into(), other: "not characterised in after".into() }]);

    // B1 with one side state writes no conditional arcs
    let mut fewer = base.clone();
    fewer.record.state.name = "after".into();
    let gate = fewer.cell("unit_o21ai");
    let b1 = gate.cell.default_arcs.iter().position(|arc| arc.input == "B1").unwrap();
    gate.cell.default_arcs[b1].arcs.truncate(1);
    let after = read(&fewer.write(&dir.join("fewer")));
    let diff = compare(&before, &after, not_asked).unwrap();
    let gate = cell(&diff, "unit_o21ai");
    assert_eq!(gate.arcs_only_before, ["B1->Y when A1&!A2", "B1->Y when !A1&A2", "B1->Y when A1&A2"]);
    assert!(gate.arcs_only_after.is_empty());
    assert_eq!(gate.arcs.len(), 3);
    let text = report::markdown(&diff).unwrap();
    assert!(text.contains("- unit_o21ai arc B1->Y when A1&A2 is written in before only."), "{}", text);
    assert!(diff.anything_moved());
    let diff = compare(&after, &before, not_asked).unwrap();
    assert_eq!(cell(&diff, "unit_o21ai").arcs_only_after.len(), 3);
    assert!(diff.anything_moved());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn monte_carlo_points_pair_by_arc_kind_and_point() {
    let case = read_case();
    let dir = scratch("monte-carlo");
    let base = folder(&case, Pick::Before, "before");
    let mut other = folder(&case, Pick::After, "after");
    other.items.extend(KINDS.iter().map(|kind| monte_carlo(kind, (0.05, 0.003), 3.0)));
    let before = read(&base.write(&dir.join("before")));
    let after = read(&other.write(&dir.join("after")));
    let diff = compare(&before, &after, not_asked).unwrap();
    let points = &diff.monte_carlo.points;
    assert_eq!(points.len(), 4);
    for point in points {
        assert_eq!((point.slew, point.load), (0.03, 0.003));
        // 4 to 4.5 ps: 0.5 ps past 5% of 4 ps
        assert_eq!((point.sigma.before, point.sigma.after, point.sigma.moved), (4.0, 4.5, true));
        assert_eq!((point.liberty_before, point.liberty_after), (2.0, 2.0));
    }
    assert!(diff.monte_carlo.only_before.is_empty());
    assert_eq!(diff.monte_carlo.only_after.len(), 4);
    assert!(report::markdown(&diff).unwrap().contains("- unit_inv A->Y cell_rise at 0.05 ns, 0.003 pF is tested in after only."));

    // a tested point off the index is printed as the Liberty prints index values
    let mut inside = other.clone();
    inside.items.push(monte_carlo("cell_fall", (0.4112032743737405, 0.07682634087), 3.0));
    let diff = compare(&before, &read(&inside.write(&dir.join("inside"))), not_asked).unwrap();
    let text = report::markdown(&diff).unwrap();
    assert!(text.contains("- unit_inv A->Y cell_fall at 0.411203 ns, 0.0768263 pF is tested in after only."), "{}", text);

    // a point given twice
    let mut twice = base.clone();
    twice.items.push(monte_carlo("cell_rise", (0.03, 0.003), 4.0));
    let error = format!("{:#}", compare(&before, &read(&twice.write(&dir.join("twice"))), not_asked).unwrap_err());
    assert!(error.contains("check.json") && error.contains("given twice"), "{}", error);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_change_equal_to_its_limit_has_not_moved() {
    // 0.5 ps is the floor of a 10 ps transition and exact in binary
    assert!(!Compared::new(Kind::Transition, 10.0, 10.5, 1.2).moved);
    assert!(Compared::new(Kind::Transition, 10.0, 10.5 + 1e-9, 1.2).moved);
    assert!(!Compared::new(Kind::Delay, 10.0, 9.5, 1.2).moved);
    assert!(!Compared::new(Kind::Sigma, 1.0, 1.0625, 1.2).moved);
    assert_eq!(Compared::new(Kind::Capacitance, 0.0, 0.0, 1.2), Compared { before: 0.0, after: 0.0, change: 0.0, relative_change: None, limit: 0.0, moved: false });
    assert!(Compared::new(Kind::Capacitance, 0.0, 1e-6, 1.2).moved);
}

#[test]
fn a_missing_font_fails_naming_its_package() {
    let dir = scratch("font");
    let error = format!("{:#}", plot::histogram(&dir.join("delay.png"), "delay", &[1.0], 1.0, 0, Path::new("/nonexistent/DejaVuSans.ttf")).unwrap_err());
    assert!(error.contains("/nonexistent/DejaVuSans.ttf") && error.contains(plot::FONT_PACKAGE), "{}", error);
    assert!(!dir.join("delay.png").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[derive(Deserialize)]
struct SensitivityTable {
    before: Vec<Vec<f64>>,
    after: Vec<Vec<f64>>,
    moved: Vec<Vec<bool>>,
    moved_swapped: Vec<Vec<bool>>,
    sign_changed: Vec<Vec<bool>>,
}

/// Tables by kind name and table name.
type SensitivityCase = BTreeMap<String, BTreeMap<String, SensitivityTable>>;

fn read_sensitivity_case() -> SensitivityCase {
    toml::from_str(&std::fs::read_to_string(cases().join("sensitivities.toml")).unwrap()).unwrap()
}

/// Twelve global sensitivity tables on SLEWS and LOADS, rows by kind and table name.
fn sensitivity_tables(rows: impl Fn(Kind, &str) -> Vec<Vec<f64>>) -> Vec<Table> {
    SENSITIVITY_KINDS.iter().flat_map(|kind| KINDS.iter().map(|table| Table::new(SLEWS.to_vec(), LOADS.to_vec(), rows(*kind, table)).unwrap()).collect::<Vec<Table>>()).collect()
}

/// The before side of the hand-written pair with the global sensitivities of unit_inv replaced.
fn with_sensitivities(name: &str, tables: Vec<Table>) -> Folder {
    let mut folder = folder(&read_case(), Pick::Before, name);
    folder.cell("unit_inv").sensitivities = Some(tables);
    folder
}

fn table<'a>(diff: &'a Diff, cell_name: &str, arc: &str, name: &str) -> &'a TableDiff {
    let arc = cell(diff, cell_name).arcs.iter().find(|other| other.arc == arc).unwrap();
    arc.tables.iter().find(|table| table.table == name).unwrap()
}

#[test]
fn sensitivity_floors_at_1p2_v() {
    assert!((Kind::Supply.floor(1.2) - 0.5 / 2.4).abs() < 1e-12);
    assert!((Kind::Temperature.floor(1.2) - 0.1).abs() < 1e-12);
    assert!((Kind::Corner.floor(1.2) - 5.0).abs() < 1e-12);
    assert_eq!([Kind::Supply.unit(), Kind::Temperature.unit(), Kind::Corner.unit()], ["ps/10mV", "ps/K", "ps/c"]);
}

#[test]
fn sensitivities_just_inside_and_past_their_limits_in_both_orders() {
    let case = read_sensitivity_case();
    let dir = scratch("sensitivities");
    let side = |pick: Pick| sensitivity_tables(|kind, table| {
        let rows = &case[kind.name()][table];
        if pick == Pick::Before { rows.before.clone() } else { rows.after.clone() }
    });
    let before = read(&with_sensitivities("before", side(Pick::Before)).write(&dir.join("before")));
    let after = read(&with_sensitivities("after", side(Pick::After)).write(&dir.join("after")));
    for swapped in [false, true] {
        let (ours, theirs) = if swapped { (&after, &before) } else { (&before, &after) };
        let diff = compare(ours, theirs, not_asked).unwrap();
        for kind in SENSITIVITY_KINDS {
            for name in KINDS {
                let expected = &case[kind.name()][name];
                let verdicts = if swapped { &expected.moved_swapped } else { &expected.moved };
                let found = table(&diff, "unit_inv", "A->Y", &format!("{}_{}", kind.name(), name));
                assert_eq!((found.kind, found.unit), (kind, kind.unit()));
                assert_eq!(found.entries.len(), 4);
                for entry in &found.entries {
                    let i = SLEWS.iter().position(|slew| *slew == entry.slew).unwrap();
                    let j = LOADS.iter().position(|load| *load == entry.load).unwrap();
                    let (b, a) = if swapped { (expected.after[i][j], expected.before[i][j]) } else { (expected.before[i][j], expected.after[i][j]) };
                    let value = &entry.value;
                    let what = format!("{} {} swapped {} at ({}, {}): {} to {}, limit {}", kind.name(), name, swapped, i, j, b, a, value.limit);
                    assert!(value.before == b && value.after == a, "{}", what);
                    assert!((value.limit - (0.01 * b.abs()).max(kind.floor(1.2))).abs() < 1e-12, "{}", what);
                    assert_eq!(value.moved, verdicts[i][j], "{}", what);
                    assert_eq!(entry.sign_changed, Some(expected.sign_changed[i][j]), "{}", what);
                }
                assert_eq!(found.moved, verdicts.iter().flatten().any(|moved| *moved));
            }
        }

        // the sensitivities alone moved
        assert!(diff.anything_moved());
        let arc = &cell(&diff, "unit_inv").arcs[0];
        assert!(arc.moved && arc.tables.iter().filter(|table| !table.kind.is_sensitivity()).all(|table| !table.moved));
        assert!(cell(&diff, "unit_o21ai").arcs.iter().all(|arc| !arc.moved));
        let summary = &diff.summary;
        for kind in SENSITIVITY_KINDS {
            // 7 arcs of 4 tables of 4 entries; 2 past the limit in each of three tables
            assert_eq!(summary.entries[kind.name()], Count { compared: 7 * 16, moved: 6 }, "{}", kind.name());
            assert_eq!(summary.sign_changes[kind.name()], 4);
            assert!(summary.largest[kind.name()].place.starts_with(&format!("A->Y {}_rise_transition", kind.name())));
        }
        assert_eq!(summary.arcs, Count { compared: 7, moved: 1 });
        assert_eq!(summary.cells[0].arcs["supply_cell_rise"], Count { compared: 1, moved: 1 });
        assert_eq!(summary.cells[0].arcs["corner_fall_transition"], Count { compared: 1, moved: 0 });
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn the_supply_limit_takes_the_before_folders_vdd() {
    let dir = scratch("vdd");
    let rows = |after: bool| {
        move |kind: Kind, table: &str| {
            if after && kind == Kind::Supply && table == "cell_fall" {
                vec![vec![-10.2325, -9.7675], vec![-10.2305, -9.7695]]
            } else {
                vec![vec![-10.0; 2]; 2]
            }
        }
    };
    let mut low = with_sensitivities("low", sensitivity_tables(rows(false)));
    low.record.state.vdd = 1.08;
    let low = read(&low.write(&dir.join("low")));
    let typical = read(&with_sensitivities("typical", sensitivity_tables(rows(true))).write(&dir.join("typical")));

    // at 1.08 V the floor is 0.5 / 2.16 = 0.231481 ps/10mV
    let diff = compare(&low, &typical, not_asked).unwrap();
    assert!((diff.limits.supply_step_10mv - 2.16).abs() < 1e-12 && (diff.limits.supply_floor_ps_per_10mv - 0.5 / 2.16).abs() < 1e-12);
    let found = table(&diff, "unit_inv", "A->Y", "supply_cell_fall");
    let moved: Vec<bool> = found.entries.iter().map(|entry| entry.value.moved).collect();
    assert_eq!(moved, [true, true, false, false]);
    assert!(found.entries.iter().all(|entry| (entry.value.limit - 0.5 / 2.16).abs() < 1e-12));

    // the other way round the before folder is at 1.2 V and its floor of 0.208333 passes all four
    let diff = compare(&typical, &low, not_asked).unwrap();
    assert!((diff.limits.supply_floor_ps_per_10mv - 0.5 / 2.4).abs() < 1e-12);
    let found = table(&diff, "unit_inv", "A->Y", "supply_cell_fall");
    assert!(found.entries.iter().all(|entry| entry.value.moved));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_before_folder_without_a_supply_step_fails() {
    let dir = scratch("no-step");
    let mut zero = with_sensitivities("zero", sensitivity_tables(|_, _| vec![vec![-10.0; 2]; 2]));
    zero.record.state.vdd = 0.0;
    let zero = read(&zero.write(&dir.join("zero")));
    let typical = read(&with_sensitivities("typical", sensitivity_tables(|_, _| vec![vec![-10.0; 2]; 2])).write(&dir.join("typical")));
    let error = format!("{:#}", compare(&zero, &typical, not_asked).unwrap_err());
    assert!(error.contains("state.json: vdd of 0 V gives no supply step"), "{}", error);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn the_largest_change_is_kept_in_both_orders() {
    let small = Compared::new(Kind::Delay, 10.0, 10.2, 1.2);
    let large = Compared::new(Kind::Delay, 10.0, 9.0, 1.2);
    for (first, second) in [(&small, &large), (&large, &small)] {
        let mut best = None;
        keep_larger(&mut best, "one", || "first".into(), None, first);
        keep_larger(&mut best, "two", || "second".into(), Some((0.01, 0.001)), second);
        assert_eq!(best.unwrap().value, large);
    }

    // of equal changes the first
    let mut best = None;
    keep_larger(&mut best, "one", || "first".into(), None, &Compared::new(Kind::Delay, 10.0, 11.0, 1.2));
    keep_larger(&mut best, "two", || "second".into(), None, &Compared::new(Kind::Delay, 10.0, 9.0, 1.2));
    assert_eq!(best.unwrap().place, "first");
}

#[test]
fn a_sign_change_is_flagged_both_ways() {
    assert!(sign_changed(0.3, -0.3) && sign_changed(-0.3, 0.3));
    assert!(!sign_changed(0.0, 0.1) && !sign_changed(0.1, 0.0) && !sign_changed(-0.1, -0.2) && !sign_changed(0.0, -0.1));
}

#[test]
fn the_report_lists_the_sensitivities_and_their_sign_changes() {
    let case = read_sensitivity_case();
    let dir = scratch("sensitivity-report");
    let side = |pick: Pick| sensitivity_tables(|kind, table| {
        let rows = &case[kind.name()][table];
        if pick == Pick::Before { rows.before.clone() } else { rows.after.clone() }
    });
    let before = read(&with_sensitivities("before", side(Pick::Before)).write(&dir.join("before")));
    let after = read(&with_sensitivities("after", side(Pick::After)).write(&dir.join("after")));
    let diff = compare(&before, &after, not_asked).unwrap();
    let out = dir.join("out");
    report::write_report(&diff, &out, Path::new(plot::FONT)).unwrap();

    let json: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(out.join("report.json")).unwrap()).unwrap();
    let tables = &json["cells"][0]["arcs"][0]["tables"];
    assert_eq!(tables[0]["table"], "cell_rise");
    assert!(tables[0]["entries"][0].get("sign_changed").is_none());
    assert_eq!(tables[10]["table"], "supply_rise_transition");
    assert_eq!(tables[10]["unit"], "ps/10mV");
    assert_eq!(tables[10]["entries"][0]["sign_changed"], true);
    assert_eq!(json["summary"]["entries"]["corner"]["moved"], 6);
    assert_eq!(json["summary"]["sign_changes"]["temperature"], 4);
    assert_eq!(json["limits"]["corner_floor_ps_per_c"], 5.0);

    let text = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert!(text.contains("| supply | 112 | 6 | 4 | -0.6 ps/10mV, unit_inv A->Y supply_rise_transition at 0.01 ns, 0.001 pF | abs(after - before) > max(1% of before, 0.5 ps / 2.4 = 0.208333 ps/10mV) |"), "{}", text);
    assert!(text.contains("| temperature | 112 | 6 | 4 |") && text.contains("0.5 ps / 5 = 0.1 ps/K)"), "{}", text);
    assert!(text.contains("0.5 ps / 0.1 = 5 ps/c)"), "{}", text);
    assert!(text.contains("| delay | 56 | 0 | - | 0 ps | "), "{}", text);
    assert!(text.contains("| unit_inv | 1 of 1 | 1 of 1 | 1 of 1 | 0 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 0 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 0 of 1 |"), "{}", text);
    assert!(text.contains("### unit_inv A->Y corner_cell_fall"));
    assert!(text.contains("| unit_inv | A->Y | temperature_rise_transition | 0.1 | 0.01 | ps/K | -0.02 | 0.02 | no |"), "{}", text);
    assert!(text.find("## Moved entries").unwrap() < text.find("## Sign changes").unwrap() && text.find("## Sign changes").unwrap() < text.find("## Monte Carlo points").unwrap());
    for kind in SENSITIVITY_KINDS {
        assert!(std::fs::read(out.join(report::histogram_name(kind))).unwrap().starts_with(b"\x89PNG"));
    }
    std::fs::remove_dir_all(&dir).ok();
}

/// The error of reading the before folder after `edit` has changed the text of unit_inv.sens.csv.
fn sensitivity_error(name: &str, edit: impl Fn(&str) -> Option<String>) -> (String, PathBuf) {
    let dir = scratch(name);
    let run = folder(&read_case(), Pick::Before, "before").write(&dir.join("before"));
    let path = run.join("lib/tt/unit_inv.sens.csv");
    match edit(&std::fs::read_to_string(&path).unwrap()) {
        Some(text) => std::fs::write(&path, text).unwrap(),
        None => std::fs::remove_file(&path).unwrap(),
    }
    let error = format!("{:#}", read_run(&run).err().unwrap());
    std::fs::remove_dir_all(&dir).ok();
    (error, path)
}

/// The text with line `number` (1 for the header) replaced.
fn replace_line(text: &str, number: usize, line: impl Fn(&str) -> String) -> String {
    text.lines().enumerate().map(|(k, old)| if k + 1 == number { line(old) } else { old.to_string() } + "\n").collect()
}

#[test]
fn a_missing_sensitivity_file_fails_naming_it() {
    let (error, path) = sensitivity_error("sens-missing", |_| None);
    assert!(error.contains(&format!("cannot read {}", path.display())), "{}", error);
}

#[test]
fn an_old_sensitivity_file_says_the_folder_has_no_global_sensitivities() {
    // the file of an earlier build: the first eight columns of every line
    let (error, path) = sensitivity_error("sens-old", |text| Some(text.lines().map(|line| line.split(',').take(8).collect::<Vec<_>>().join(",") + "\n").collect()));
    let folder = path.parent().unwrap().parent().unwrap().parent().unwrap();
    assert!(error.contains(&path.display().to_string()) && error.contains(&format!("run folder {} has no global sensitivities", folder.display())), "{}", error);
}

#[test]
fn a_short_row_fails_with_its_line() {
    let (error, path) = sensitivity_error("sens-short", |text| Some(replace_line(text, 3, |line| line[..line.rfind(',').unwrap()].to_string())));
    assert!(error.contains(&format!("{}:3: 10 fields where 11 are expected", path.display())), "{}", error);

    // an empty line
    let (error, path) = sensitivity_error("sens-empty", |text| Some(replace_line(text, 4, |_| String::new())));
    assert!(error.contains(&format!("{}:4: 1 fields where 11 are expected", path.display())), "{}", error);
}

#[test]
fn a_garbled_or_infinite_number_fails_with_its_line() {
    for (column, value) in [(8, "-2.0e0x"), (9, "inf"), (10, "NaN"), (4, "0.01 "), (6, "")] {
        let (error, path) = sensitivity_error("sens-garbled", |text| {
            Some(replace_line(text, 2, |line| {
                let mut fields: Vec<&str> = line.split(',').collect();
                fields[column] = value;
                fields.join(",")
            }))
        });
        let name = sensitivities::HEADER.split(',').nth(column).unwrap();
        assert!(error.contains(&format!("{}:2: {} `{}` is not a finite number", path.display(), name, value)), "{}", error);
    }
}

#[test]
fn a_sensitivity_file_that_does_not_match_the_written_tables_fails() {
    // another header
    let (error, path) = sensitivity_error("sens-header", |text| Some(replace_line(text, 1, |line| line.replace("corner_ps_per_c", "corner_ps"))));
    assert!(error.contains(&format!("{}:1: the header is `", path.display())), "{}", error);

    // a row of an entry that no written table holds
    let (error, path) = sensitivity_error("sens-entry", |text| Some(replace_line(text, 2, |line| line.replacen("0.01,", "0.02,", 1))));
    assert!(error.contains(&format!("{}:2: A->Y cell_rise at 0.02 ns, 0.001 pF is not an entry of a written table of unit_inv", path.display())), "{}", error);
    let (error, _) = sensitivity_error("sens-arc", |text| Some(replace_line(text, 2, |line| line.replacen("A,Y,,", "A,Y,B,", 1))));
    assert!(error.contains(":2: A->Y when B cell_rise"), "{}", error);

    // a row given twice, and so a row missing
    let (error, path) = sensitivity_error("sens-twice", |text| Some(replace_line(text, 3, |_| text.lines().nth(1).unwrap().to_string())));
    assert!(error.contains(&format!("{}:3: A->Y cell_rise at 0.01 ns, 0.001 pF is given twice", path.display())), "{}", error);
    let (error, path) = sensitivity_error("sens-row", |text| Some(text.lines().take(16).map(|line| format!("{}\n", line)).collect()));
    assert!(error.contains(&format!("{}: no row for A->Y fall_transition at 0.1 ns, 0.01 pF", path.display())), "{}", error);
}
