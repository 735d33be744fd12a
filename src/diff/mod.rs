pub mod plot;
pub mod report;
pub mod run;
pub mod sensitivities;
pub mod states;
#[cfg(test)]
mod tests;

use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::estimate::check::{Check, SigmaItem};
use crate::estimate::refine::CellGrids;
use crate::estimate::sigma_grid::Source;
use crate::estimate::KINDS;
use crate::simulate::job::{Global, OutputEdge};
use crate::table::Table;
use crate::units::PS_IN_NS;

pub use run::{read_run, Fingerprint, FingerprintFile, Run, StateRecord};
pub use states::{StateDiff, STOP};

/// Share of the before value that a delay or transition entry may move by.
pub const NOMINAL_SHARE: f64 = 0.01;
/// Change of a delay or transition entry that is never counted as moved, ps.
pub const NOMINAL_FLOOR_PS: f64 = 0.5;
/// Share of the before value that a sigma entry may move by.
pub const SIGMA_SHARE: f64 = 0.05;
/// Change of a sigma entry that is never counted as moved, ps.
pub const SIGMA_FLOOR_PS: f64 = 0.1;
/// Share of the before value that a pin capacitance may move by.
pub const CAPACITANCE_SHARE: f64 = 0.01;
/// Share of the before value that a global sensitivity may move by.
pub const SENSITIVITY_SHARE: f64 = 0.01;

/// fF in a pF.
const FF_IN_PF: f64 = 1e3;

#[derive(Serialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Delay,
    Transition,
    Sigma,
    Capacitance,
    Supply,
    Temperature,
    Corner,
}

pub const ALL_KINDS: [Kind; 7] = [Kind::Delay, Kind::Transition, Kind::Sigma, Kind::Capacitance, Kind::Supply, Kind::Temperature, Kind::Corner];

/// The global sensitivities, in the column order of CELL.sens.csv.
pub const SENSITIVITY_KINDS: [Kind; 3] = [Kind::Supply, Kind::Temperature, Kind::Corner];

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Transition => "transition",
            Kind::Sigma => "sigma",
            Kind::Capacitance => "capacitance",
            Kind::Supply => "supply",
            Kind::Temperature => "temperature",
            Kind::Corner => "corner",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Kind::Capacitance => "fF",
            Kind::Supply => "ps/10mV",
            Kind::Temperature => "ps/K",
            Kind::Corner => "ps/c",
            _ => "ps",
        }
    }

    pub fn is_sensitivity(self) -> bool {
        SENSITIVITY_KINDS.contains(&self)
    }

    /// Step of the finite difference of a global sensitivity in its own unit, with
    /// vdd in V.
    pub fn step(self, vdd: f64) -> Option<f64> {
        match self {
            Kind::Supply => Some(Global::Supply.step(vdd)),
            Kind::Temperature => Some(Global::Temperature.step(vdd)),
            Kind::Corner => Some(Global::Corner.step(vdd)),
            _ => None,
        }
    }

    /// Share of the before value that an entry may move by.
    pub fn share(self) -> f64 {
        match self {
            Kind::Delay | Kind::Transition => NOMINAL_SHARE,
            Kind::Sigma => SIGMA_SHARE,
            Kind::Capacitance => CAPACITANCE_SHARE,
            Kind::Supply | Kind::Temperature | Kind::Corner => SENSITIVITY_SHARE,
        }
    }

    /// Change that is never counted as moved, in the kind's unit. A global sensitivity
    /// takes the delay floor over its step, so that its floor is a change of 0.5 ps in
    /// the difference of the two runs.
    pub fn floor(self, vdd: f64) -> f64 {
        match self {
            Kind::Delay | Kind::Transition => NOMINAL_FLOOR_PS,
            Kind::Sigma => SIGMA_FLOOR_PS,
            Kind::Capacitance => 0.0,
            Kind::Supply | Kind::Temperature | Kind::Corner => NOMINAL_FLOOR_PS / self.step(vdd).expect("a global sensitivity has a step"),
        }
    }

    /// Largest change that is not counted as moved, in the kind's unit; vdd in V sets
    /// the supply step.
    pub fn limit(self, before: f64, vdd: f64) -> f64 {
        (self.share() * before.abs()).max(self.floor(vdd))
    }

    /// Factor from a table value to the kind's unit. Liberty tables are in ns, and the
    /// sensitivity tables are read in their own unit.
    fn scale(self) -> f64 {
        if self.is_sensitivity() {
            1.0
        } else {
            1.0 / PS_IN_NS
        }
    }
}

/// The twenty tables of a written arc: the nominal tables in KINDS order, the sigma
/// tables, then the tables of each global sensitivity, such as supply_cell_rise.
pub fn table_names() -> Vec<(String, Kind)> {
    let nominal = KINDS.iter().map(|kind| (kind.to_string(), if kind.starts_with("cell_") { Kind::Delay } else { Kind::Transition }));
    let sigma = KINDS.iter().map(|kind| (format!("ocv_sigma_{}", kind), Kind::Sigma));
    let sensitivities = SENSITIVITY_KINDS.iter().flat_map(|sensitivity| KINDS.iter().map(move |kind| (format!("{}_{}", sensitivity.name(), kind), *sensitivity)));
    nominal.chain(sigma).chain(sensitivities).collect()
}

/// One value compared, in the unit of its kind. The relative change is missing where
/// the before value is zero.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct Compared {
    pub before: f64,
    pub after: f64,
    pub change: f64,
    pub relative_change: Option<f64>,
    pub limit: f64,
    pub moved: bool,
}

impl Compared {
    /// vdd in V sets the step of the supply sensitivity.
    pub fn new(kind: Kind, before: f64, after: f64, vdd: f64) -> Compared {
        let change = after - before;
        let limit = kind.limit(before, vdd);
        Compared { before, after, change, relative_change: (before != 0.0).then(|| change / before), limit, moved: change.abs() > limit }
    }
}

/// A table entry both folders hold; slew in ns, load in pF.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct Entry {
    pub slew: f64,
    pub load: f64,
    #[serde(flatten)]
    pub value: Compared,
    /// of a global sensitivity: one state gives it a positive and the other a negative
    /// value, moved or not
    #[serde(skip_serializing_if = "Option::is_none")]
    pub sign_changed: Option<bool>,
}

/// One value is positive and the other negative.
pub fn sign_changed(before: f64, after: f64) -> bool {
    (before > 0.0 && after < 0.0) || (before < 0.0 && after > 0.0)
}

#[derive(Serialize, Clone, Debug)]
pub struct TableDiff {
    pub table: String,
    pub kind: Kind,
    pub unit: &'static str,
    pub moved: bool,
    pub entries: Vec<Entry>,
    /// (slew ns, load pF) of entries that one folder holds alone
    pub only_before: Vec<(f64, f64)>,
    pub only_after: Vec<(f64, f64)>,
    /// sigma entries both folders hold that either filled from a cell of its grid
    /// instead of simulating them; they are not compared, because a filled value is an
    /// interpolation whose error may reach half the sigma bound
    pub filled: Vec<(f64, f64)>,
}

#[derive(Serialize, Clone, Debug)]
pub struct ArcDiff {
    /// `A->Y`, or `A->Y when B&!C` for a conditional arc
    pub arc: String,
    pub moved: bool,
    pub tables: Vec<TableDiff>,
}

#[derive(Serialize, Clone, Debug)]
pub struct PinDiff {
    pub pin: String,
    pub unit: &'static str,
    pub moved: bool,
    pub rise_capacitance: Compared,
    pub fall_capacitance: Compared,
    pub capacitance: Compared,
}

#[derive(Serialize, Clone, Debug)]
pub struct CellDiff {
    pub cell: String,
    /// an arc or a pin moved
    pub moved: bool,
    pub arcs: Vec<ArcDiff>,
    pub pins: Vec<PinDiff>,
    pub arcs_only_before: Vec<String>,
    pub arcs_only_after: Vec<String>,
    pub pins_only_before: Vec<String>,
    pub pins_only_after: Vec<String>,
}

/// A cell that only one folder wrote, with what the other folder says of it.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct OneSided {
    pub cell: String,
    pub other: String,
}

/// Arcs compared and moved of one table, or pins of the capacitance.
#[derive(Serialize, Clone, Copy, Debug, Default, PartialEq)]
pub struct Count {
    pub compared: usize,
    pub moved: usize,
}

#[derive(Serialize, Clone, Debug)]
pub struct CellSummary {
    pub cell: String,
    /// arcs by table name
    pub arcs: BTreeMap<String, Count>,
    pub pins: Count,
}

/// The compared value of a kind with the largest change.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct Largest {
    pub cell: String,
    /// the arc and table of a table entry, or the pin and attribute of a capacitance
    pub place: String,
    /// (slew ns, load pF) of a table entry
    pub point: Option<(f64, f64)>,
    #[serde(flatten)]
    pub value: Compared,
}

/// Keeps the candidate when its change is larger in magnitude than that of `best`; of
/// equal changes the first is kept.
fn keep_larger(best: &mut Option<Largest>, cell: &str, place: impl FnOnce() -> String, point: Option<(f64, f64)>, value: &Compared) {
    if best.as_ref().is_some_and(|best| best.value.change.abs() >= value.change.abs()) {
        return;
    }
    *best = Some(Largest { cell: cell.to_string(), place: place(), point, value: value.clone() });
}

#[derive(Serialize, Clone, Debug)]
pub struct Summary {
    pub cells: Vec<CellSummary>,
    pub arcs: Count,
    pub pins: Count,
    /// entries by kind, pins under capacitance
    pub entries: BTreeMap<String, Count>,
    /// the largest change by kind, for every kind with a compared value
    pub largest: BTreeMap<String, Largest>,
    /// global sensitivity entries that changed sign, by kind
    pub sign_changes: BTreeMap<String, usize>,
    pub entries_only_before: usize,
    pub entries_only_after: usize,
    /// sigma entries that either folder filled, not compared
    pub entries_filled: usize,
}

/// The Monte Carlo sigma of one tested point and kind in both folders, ps.
#[derive(Serialize, Clone, Debug)]
pub struct MonteCarloPoint {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub slew: f64,
    pub load: f64,
    /// the side state whose Monte Carlo sigma the check took
    pub state_before: String,
    pub state_after: String,
    #[serde(flatten)]
    pub sigma: Compared,
    pub liberty_before: f64,
    pub liberty_after: f64,
}

/// A tested point and kind that only one folder holds.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct PointKey {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub slew: f64,
    pub load: f64,
}

#[derive(Serialize, Clone, Debug)]
pub struct MonteCarlo {
    pub points: Vec<MonteCarloPoint>,
    pub only_before: Vec<PointKey>,
    pub only_after: Vec<PointKey>,
}

#[derive(Serialize, Clone, Debug)]
pub struct Side {
    pub folder: PathBuf,
    pub state: String,
}

#[derive(Serialize, Clone, Debug)]
pub struct Limits {
    pub nominal_share: f64,
    pub nominal_floor_ps: f64,
    pub sigma_share: f64,
    pub sigma_floor_ps: f64,
    pub capacitance_share: f64,
    pub sensitivity_share: f64,
    /// steps of the global sensitivities in their own units, the supply step at the
    /// before folder's vdd
    pub supply_step_10mv: f64,
    pub temperature_step_k: f64,
    pub corner_step: f64,
    pub supply_floor_ps_per_10mv: f64,
    pub temperature_floor_ps_per_k: f64,
    pub corner_floor_ps_per_c: f64,
}

impl Limits {
    /// The limits of a diff whose before folder is at `vdd`, V.
    pub fn new(vdd: f64) -> Limits {
        let step = |kind: Kind| kind.step(vdd).expect("a global sensitivity has a step");
        Limits {
            nominal_share: NOMINAL_SHARE,
            nominal_floor_ps: NOMINAL_FLOOR_PS,
            sigma_share: SIGMA_SHARE,
            sigma_floor_ps: SIGMA_FLOOR_PS,
            capacitance_share: CAPACITANCE_SHARE,
            sensitivity_share: SENSITIVITY_SHARE,
            supply_step_10mv: step(Kind::Supply),
            temperature_step_k: step(Kind::Temperature),
            corner_step: step(Kind::Corner),
            supply_floor_ps_per_10mv: Kind::Supply.floor(vdd),
            temperature_floor_ps_per_k: Kind::Temperature.floor(vdd),
            corner_floor_ps_per_c: Kind::Corner.floor(vdd),
        }
    }
}

/// The whole comparison of two run folders, as report.json holds it.
#[derive(Serialize, Clone, Debug)]
pub struct Diff {
    pub before: Side,
    pub after: Side,
    pub limits: Limits,
    pub summary: Summary,
    pub states: StateDiff,
    pub cells: Vec<CellDiff>,
    pub cells_only_before: Vec<OneSided>,
    pub cells_only_after: Vec<OneSided>,
    pub monte_carlo: MonteCarlo,
}

impl Diff {
    /// An entry, pin capacitance or fingerprint figure moved, or a cell, arc or pin is
    /// held by one folder only. Entries of one folder only are not a move, because the
    /// sigma grids of two folders may differ.
    pub fn anything_moved(&self) -> bool {
        self.cells.iter().any(|cell| cell.moved)
            || self.states.figures_moved()
            || self.one_sided() > 0
    }

    /// Cells, arcs and pins held by one folder only.
    pub fn one_sided(&self) -> usize {
        self.cells_only_before.len()
            + self.cells_only_after.len()
            + self
                .cells
                .iter()
                .map(|cell| cell.arcs_only_before.len() + cell.arcs_only_after.len() + cell.pins_only_before.len() + cell.pins_only_after.len())
                .sum::<usize>()
    }
}

/// Default out folder: BUILD/diffs/BEFORE_STATE-AFTER_STATE.
pub fn default_out(build: &Path, before: &Run, after: &Run) -> PathBuf {
    build.join("diffs").join(format!("{}-{}", before.name(), after.name()))
}

/// Reads two run folders, compares them and writes the report. When a loaded model
/// file changed and nothing moved, the after state's kit tree is probed in
/// OUT/probe to tell whether the edit reached ngspice.
pub fn diff_folders(before: &Path, after: &Path, out: &Path) -> Result<Diff> {
    let before = read_run(before)?;
    let after = read_run(after)?;
    let probe = out.join("probe");
    let reaches = |file: &str| -> Result<bool> {
        let _ = std::fs::remove_dir_all(&probe);
        crate::kit::fingerprint::edit_reaches_simulator(&after.record.state, file, &probe)
            .with_context(|| format!("cannot tell whether the change of {} reached ngspice", file))
    };
    let report = compare(&before, &after, reaches)?;
    report::write_report(&report, out, Path::new(plot::FONT))?;
    Ok(report)
}

/// One line for the terminal.
pub fn summary_line(diff: &Diff, out: &Path) -> String {
    let summary = &diff.summary;
    format!(
        "diff {} -> {}: {} of {} arcs and {} of {} input pins moved, {} cells, arcs or pins in one folder only; report in {}",
        diff.before.state,
        diff.after.state,
        summary.arcs.moved,
        summary.arcs.compared,
        summary.pins.moved,
        summary.pins.compared,
        diff.one_sided(),
        out.display()
    )
}

/// Reasons why two folders cannot be compared entry by entry.
pub fn refusals(before: &Run, after: &Run) -> Vec<String> {
    let mut reasons = Vec::new();
    if before.check.estimator != after.check.estimator {
        reasons.push(format!(
            "the Liberty sigma of {} comes from the {} estimator and that of {} from the {} estimator",
            before.name(),
            before.check.estimator,
            after.name(),
            after.check.estimator
        ));
    }
    for (name, cell) in &before.cells {
        let Some(other) = after.cells.get(name) else { continue };
        if cell.slews != other.slews || cell.loads != other.loads {
            reasons.push(format!(
                "the nominal grids of {} differ: slews {:?} and loads {:?} in {}, slews {:?} and loads {:?} in {}",
                name,
                cell.slews,
                cell.loads,
                before.name(),
                other.slews,
                other.loads,
                after.name()
            ));
        }
    }
    for checked in &before.check.cells {
        let Some(other) = after.check.cells.iter().find(|other| other.cell == checked.cell) else { continue };
        if checked.population_hash != other.population_hash {
            reasons.push(format!(
                "the Monte Carlo populations of {} differ (hash {} in {}, {} in {}), so the states do not share common random numbers",
                checked.cell,
                checked.population_hash,
                before.name(),
                other.population_hash,
                after.name()
            ));
        }
    }
    reasons
}

/// Compares two tables entry by entry. `compared` tells whether an entry both hold is
/// compared; one that is not is listed as filled. vdd in V sets the supply step.
fn compare_tables(name: &str, kind: Kind, before: &Table, after: &Table, vdd: f64, compared: impl Fn(f64, f64) -> bool) -> TableDiff {
    let unit = |value: f64| value * kind.scale();
    let mut diff = TableDiff {
        table: name.to_string(),
        kind,
        unit: kind.unit(),
        moved: false,
        entries: Vec::new(),
        only_before: Vec::new(),
        only_after: Vec::new(),
        filled: Vec::new(),
    };
    for (i, slew) in before.index_1.iter().enumerate() {
        for (j, load) in before.index_2.iter().enumerate() {
            let row = after.index_1.iter().position(|other| other == slew);
            let column = after.index_2.iter().position(|other| other == load);
            match (row, column) {
                (Some(_), Some(_)) if !compared(*slew, *load) => diff.filled.push((*slew, *load)),
                (Some(row), Some(column)) => {
                    let value = Compared::new(kind, unit(before.values[i][j]), unit(after.values[row][column]), vdd);
                    let sign_changed = kind.is_sensitivity().then(|| sign_changed(value.before, value.after));
                    diff.moved |= value.moved;
                    diff.entries.push(Entry { slew: *slew, load: *load, value, sign_changed });
                }
                _ => diff.only_before.push((*slew, *load)),
            }
        }
    }
    for slew in &after.index_1 {
        for load in &after.index_2 {
            if !(before.index_1.contains(slew) && before.index_2.contains(load)) {
                diff.only_after.push((*slew, *load));
            }
        }
    }
    diff
}

/// The output edge of a sigma table, by its position in KINDS order.
fn sigma_edge(k: usize) -> OutputEdge {
    if OutputEdge::Rise.kinds().contains(&k) {
        OutputEdge::Rise
    } else {
        OutputEdge::Fall
    }
}

/// Whether a folder simulated the sigma of an input's output edge at an entry.
fn simulated(grids: &CellGrids, input: &str, edge: OutputEdge, slew: f64, load: f64) -> bool {
    grids.inputs.get(input).is_some_and(|grid| matches!(grid.sigma.source(edge, slew, load), Some(Source::Simulated)))
}

fn compare_cell(name: &str, before: &run::WrittenCell, after: &run::WrittenCell, grids: (&CellGrids, &CellGrids), vdd: f64) -> CellDiff {
    let tables = table_names();
    let mut diff = CellDiff {
        cell: name.to_string(),
        moved: false,
        arcs: Vec::new(),
        pins: Vec::new(),
        arcs_only_before: Vec::new(),
        arcs_only_after: Vec::new(),
        pins_only_before: Vec::new(),
        pins_only_after: Vec::new(),
    };
    for (k, (label, ours)) in before.arcs.iter().enumerate() {
        let Some(position) = after.arcs.iter().position(|(other, _)| other == label) else {
            diff.arcs_only_before.push(label.clone());
            continue;
        };
        let theirs = &after.arcs[position].1;
        let input = label.split("->").next().unwrap_or_default();
        let ours = ours.nominal.iter().chain(&ours.sigma).chain(&before.sensitivities[k]);
        let theirs = theirs.nominal.iter().chain(&theirs.sigma).chain(&after.sensitivities[position]);
        let pairs = ours.zip(theirs);
        let compared: Vec<TableDiff> = tables
            .iter()
            .zip(pairs)
            .enumerate()
            .map(|(position, ((table, kind), (b, a)))| {
                if *kind == Kind::Sigma {
                    let edge = sigma_edge(position - KINDS.len());
                    compare_tables(table, *kind, b, a, vdd, |slew, load| simulated(grids.0, input, edge, slew, load) && simulated(grids.1, input, edge, slew, load))
                } else {
                    compare_tables(table, *kind, b, a, vdd, |_, _| true)
                }
            })
            .collect();
        diff.arcs.push(ArcDiff { arc: label.clone(), moved: compared.iter().any(|table| table.moved), tables: compared });
    }
    diff.arcs_only_after = after.arcs.iter().filter(|(label, _)| !before.arcs.iter().any(|(other, _)| other == label)).map(|(label, _)| label.clone()).collect();

    let ff = |value: f64| value * FF_IN_PF;
    for pin in &before.pins {
        let Some(other) = after.pins.iter().find(|other| other.pin == pin.pin) else {
            diff.pins_only_before.push(pin.pin.clone());
            continue;
        };
        let compared = |b: f64, a: f64| Compared::new(Kind::Capacitance, ff(b), ff(a), vdd);
        let rise = compared(pin.rise, other.rise);
        let fall = compared(pin.fall, other.fall);
        let mean = compared(pin.mean, other.mean);
        diff.pins.push(PinDiff { pin: pin.pin.clone(), unit: Kind::Capacitance.unit(), moved: rise.moved || fall.moved || mean.moved, rise_capacitance: rise, fall_capacitance: fall, capacitance: mean });
    }
    diff.pins_only_after = after.pins.iter().filter(|pin| !before.pins.iter().any(|other| other.pin == pin.pin)).map(|pin| pin.pin.clone()).collect();
    diff.moved = diff.arcs.iter().any(|arc| arc.moved) || diff.pins.iter().any(|pin| pin.moved);
    diff
}

/// What the other folder says of a cell that it did not write.
fn absence(run: &Run, cell: &str) -> String {
    if run.check.left_out.iter().any(|name| name == cell) {
        format!("left out of the {} library by its sigma check", run.name())
    } else {
        format!("not characterised in {}", run.name())
    }
}

fn summarise(cells: &[CellDiff]) -> Summary {
    let mut summary = Summary {
        cells: Vec::new(),
        arcs: Count::default(),
        pins: Count::default(),
        entries: BTreeMap::new(),
        largest: BTreeMap::new(),
        sign_changes: BTreeMap::new(),
        entries_only_before: 0,
        entries_only_after: 0,
        entries_filled: 0,
    };
    for kind in ALL_KINDS {
        summary.entries.insert(kind.name().to_string(), Count::default());
    }
    for kind in SENSITIVITY_KINDS {
        summary.sign_changes.insert(kind.name().to_string(), 0);
    }
    let mut largest: BTreeMap<Kind, Option<Largest>> = ALL_KINDS.iter().map(|kind| (*kind, None)).collect();
    for cell in cells {
        let mut arcs: BTreeMap<String, Count> = table_names().into_iter().map(|(table, _)| (table, Count::default())).collect();
        for arc in &cell.arcs {
            summary.arcs.compared += 1;
            summary.arcs.moved += usize::from(arc.moved);
            for table in &arc.tables {
                let count = arcs.get_mut(&table.table).expect("every table name is counted");
                count.compared += 1;
                count.moved += usize::from(table.moved);
                let entries = summary.entries.get_mut(table.kind.name()).expect("every kind is counted");
                entries.compared += table.entries.len();
                entries.moved += table.entries.iter().filter(|entry| entry.value.moved).count();
                if let Some(count) = summary.sign_changes.get_mut(table.kind.name()) {
                    *count += table.entries.iter().filter(|entry| entry.sign_changed == Some(true)).count();
                }
                let best = largest.get_mut(&table.kind).expect("every kind is tracked");
                for entry in &table.entries {
                    keep_larger(best, &cell.cell, || format!("{} {}", arc.arc, table.table), Some((entry.slew, entry.load)), &entry.value);
                }
                summary.entries_only_before += table.only_before.len();
                summary.entries_only_after += table.only_after.len();
                summary.entries_filled += table.filled.len();
            }
        }
        let pins = Count { compared: cell.pins.len(), moved: cell.pins.iter().filter(|pin| pin.moved).count() };
        summary.pins.compared += pins.compared;
        summary.pins.moved += pins.moved;
        let entries = summary.entries.get_mut(Kind::Capacitance.name()).expect("every kind is counted");
        let best = largest.get_mut(&Kind::Capacitance).expect("every kind is tracked");
        for pin in &cell.pins {
            for (attribute, value) in [("rise_capacitance", &pin.rise_capacitance), ("fall_capacitance", &pin.fall_capacitance), ("capacitance", &pin.capacitance)] {
                entries.compared += 1;
                entries.moved += usize::from(value.moved);
                keep_larger(best, &cell.cell, || format!("pin {} {}", pin.pin, attribute), None, value);
            }
        }
        summary.cells.push(CellSummary { cell: cell.cell.clone(), arcs, pins });
    }
    summary.largest = largest.into_iter().filter_map(|(kind, best)| best.map(|best| (kind.name().to_string(), best))).collect();
    summary
}

fn key(item: &SigmaItem) -> PointKey {
    PointKey { cell: item.cell.clone(), arc: item.arc.clone(), kind: item.kind.clone(), slew: item.point.0, load: item.point.1 }
}

/// The Monte Carlo items of a folder by cell, arc, kind and point; a point given twice fails.
fn monte_carlo_items(run: &Run) -> Result<Vec<(PointKey, &SigmaItem)>> {
    let mut items: Vec<(PointKey, &SigmaItem)> = Vec::new();
    for checked in &run.check.cells {
        for item in checked.items.iter().filter(|item| item.check == Check::MonteCarlo) {
            let key = key(item);
            if item.cell != checked.cell || items.iter().any(|(other, _)| *other == key) {
                bail!(
                    "{}: the Monte Carlo item of {} {} {} at {} ns, {} pF is given twice or under cell {}",
                    run.folder.join("check.json").display(),
                    item.cell,
                    item.arc,
                    item.kind,
                    key.slew,
                    key.load,
                    checked.cell
                );
            }
            items.push((key, item));
        }
    }
    Ok(items)
}

fn compare_monte_carlo(before: &Run, after: &Run, vdd: f64) -> Result<MonteCarlo> {
    let ours = monte_carlo_items(before)?;
    let theirs = monte_carlo_items(after)?;
    let mut result = MonteCarlo { points: Vec::new(), only_before: Vec::new(), only_after: Vec::new() };
    for (key, item) in &ours {
        match theirs.iter().find(|(other, _)| other == key) {
            Some((_, other)) => result.points.push(MonteCarloPoint {
                cell: key.cell.clone(),
                arc: key.arc.clone(),
                kind: key.kind.clone(),
                slew: key.slew,
                load: key.load,
                state_before: item.state.clone(),
                state_after: other.state.clone(),
                sigma: Compared::new(Kind::Sigma, item.reference_ps, other.reference_ps, vdd),
                liberty_before: item.sigma_ps,
                liberty_after: other.sigma_ps,
            }),
            None => result.only_before.push(key.clone()),
        }
    }
    result.only_after = theirs.iter().filter(|(key, _)| !ours.iter().any(|(other, _)| other == key)).map(|(key, _)| key.clone()).collect();
    Ok(result)
}

/// Compares two run folders. `reaches` is asked, for a loaded file that changed when
/// nothing else moved, whether its edit reached the simulator; the diff stops when it
/// did not.
pub fn compare(before: &Run, after: &Run, reaches: impl Fn(&str) -> Result<bool>) -> Result<Diff> {
    let reasons = refusals(before, after);
    if !reasons.is_empty() {
        bail!("cannot diff {} and {}: {}", before.folder.display(), after.folder.display(), reasons.join("; "));
    }

    // the supply limit takes the before folder's step, as every limit takes the before value
    let vdd = before.record.state.vdd;
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("{}: vdd of {} V gives no supply step", before.folder.join("state.json").display(), vdd);
    }

    let mut cells = Vec::new();
    let mut cells_only_before = Vec::new();
    for (name, written) in &before.written {
        match after.written.get(name) {
            Some(other) => cells.push(compare_cell(name, written, other, (&before.grids[name], &after.grids[name]), vdd)),
            None => cells_only_before.push(OneSided { cell: name.clone(), other: absence(after, name) }),
        }
    }
    let cells_only_after = after.written.keys().filter(|name| !before.written.contains_key(*name)).map(|name| OneSided { cell: name.clone(), other: absence(before, name) }).collect();

    let mut diff = Diff {
        before: Side { folder: before.folder.clone(), state: before.name().to_string() },
        after: Side { folder: after.folder.clone(), state: after.name().to_string() },
        limits: Limits::new(vdd),
        summary: summarise(&cells),
        states: states::compare_states(&before.record, &after.record),
        cells,
        cells_only_before,
        cells_only_after,
        monte_carlo: compare_monte_carlo(before, after, vdd)?,
    };

    // stop rule
    // the .spiceinit and the OSDI binaries are read by every deck, so only model files are probed
    let loaded: Vec<String> = diff
        .states
        .files
        .iter()
        .filter(|file| file.content_changed && file.loaded && file.path.starts_with(crate::kit::tree::MODELS_DIR))
        .map(|file| file.path.clone())
        .collect();
    if !loaded.is_empty() && !diff.anything_moved() {
        let mut missed = Vec::new();
        for file in loaded {
            let reached = reaches(&file).with_context(|| format!("cannot test whether the edit of {} reached the simulator", file))?;
            if !reached {
                missed.push(file.clone());
            }
            diff.states.reach.push(states::ReachTest { file, reached });
        }
        if !missed.is_empty() {
            bail!(
                "{}: {} changed between {} and {} and is loaded by the corner section, no fingerprint figure, table entry or pin capacitance moved, and ngspice does not read the edit in the after state's kit tree",
                STOP,
                missed.join(", "),
                before.name(),
                after.name()
            );
        }
    }
    Ok(diff)
}
