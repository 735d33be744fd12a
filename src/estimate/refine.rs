use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Cell;
use crate::estimate::check::bound_ns;
use crate::estimate::grid::{centre_miss, nominal_bound_ns, Grid, GridCell, NOMINAL_VALUES_LIMIT, SPLIT_SHARE};
use crate::estimate::sigma_grid::{NominalMiss, SigmaGrid, Source};
use crate::estimate::estimators::{edge_sigma, Estimating};
use crate::estimate::{arc_label, default_label, nominal, KINDS};
use crate::simulate::bench::Bench;
use crate::simulate::job::OutputEdge;
use crate::simulate::plan::{Estimator, Point, Store, What};
use crate::units::PS_IN_NS;

/// One centre looked at: where its sigma missed the bilinear value of its piece's
/// corners by the largest share of half the bound, over the arcs of the input and the
/// two kinds of the edge.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CentreRecord {
    pub round: usize,
    pub edge: OutputEdge,
    pub slew: f64,
    pub load: f64,
    pub ratio: f64,
    pub arc: String,
    pub kind: String,
    pub sigma_ps: f64,
    pub bilinear_ps: f64,
}

/// One filled entry at a corner of a piece, checked against the estimator's runs of
/// its edge there: the largest share of half the bound by which its filled sigma
/// missed the direct sigma, over the arcs of the input and the two kinds of the edge.
/// An entry that missed is simulated from then on.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CornerRecord {
    /// sigma rounds of this state run before the check
    pub round: usize,
    pub edge: OutputEdge,
    pub slew: f64,
    pub load: f64,
    pub ratio: f64,
    pub arc: String,
    pub kind: String,
    pub sigma_ps: f64,
    pub filled_ps: f64,
    pub simulated: bool,
}

/// One centre of a cell of the grid that the nominal refinement looked at: where its
/// nominal value missed the bilinear value of the cell's corners by the largest share
/// of half the nominal bound, over the arcs of the input and the four kinds.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct NominalCentre {
    pub round: usize,
    pub slew: f64,
    pub load: f64,
    pub ratio: f64,
    pub arc: String,
    pub kind: String,
    pub nominal_ps: f64,
    pub bilinear_ps: f64,
    /// for a centre that missed, the miss ratios of the midpoints of its slew sides
    /// and of its load sides, each the larger of the two sides
    #[serde(default)]
    pub sides: Option<[f64; 2]>,
}

/// One input's sigma grid and the centres its refinements looked at in this state.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct InputGrid {
    pub sigma: SigmaGrid,
    pub centres: Vec<CentreRecord>,
    /// the filled corners of the last check, and every corner a check simulated
    #[serde(default)]
    pub corners: Vec<CornerRecord>,
    #[serde(default)]
    pub nominal_centres: Vec<NominalCentre>,
}

/// The sigma grids of one cell by input, and the tested points of each simulated arc
/// by its label, in the order of the cell's arcs.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct CellGrids {
    pub inputs: BTreeMap<String, InputGrid>,
    pub tested: Vec<(String, Vec<(f64, f64)>)>,
}

/// grid.json: the sigma grids and tested points of every cell of a run.
pub type GridFile = BTreeMap<String, CellGrids>;

/// Where the sigma grids of a characterisation come from.
pub enum Start {
    /// the nominal grid, refined in this state
    Nominal,
    /// an earlier run's grids and tested points, taken as they are
    Given(GridFile),
    /// an earlier run's grids and tested points, refined further in this state (the
    /// after state of a watch)
    Handed(GridFile),
}

impl Start {
    pub fn tested_given(&self) -> bool {
        !matches!(self, Start::Nominal)
    }
}

pub fn read_grid_file(path: &Path) -> Result<GridFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read sigma grids {}", path.display()))?;
    grid_file_from_text(&text, path)
}

pub fn grid_file_from_text(text: &str, path: &Path) -> Result<GridFile> {
    let file: GridFile = serde_json::from_str(text).with_context(|| format!("{} is not a grid file of lavfwatch", path.display()))?;
    for (cell, grids) in &file {
        for (input, grid) in &grids.inputs {
            grid.sigma.validate().with_context(|| format!("{}: sigma grid of {} input {}", path.display(), cell, input))?;
        }
    }
    Ok(file)
}

/// The grids an earlier run gives for the cells of this one: every input must have
/// one that holds the cell's nominal grid, and every arc its tested points.
pub fn grids_for(file: &GridFile, path: &Path, cells: &BTreeMap<String, Cell>) -> Result<GridFile> {
    let mut taken = GridFile::new();
    for cell in cells.values() {
        let grids = file.get(&cell.name).with_context(|| format!("{} holds no sigma grid for {}", path.display(), cell.name))?;
        let nominal = Grid { slews: cell.slews.clone(), loads: cell.loads.clone() };
        for input in &cell.inputs {
            let grid = grids.inputs.get(input).with_context(|| format!("{} holds no sigma grid for {} input {}", path.display(), cell.name, input))?;
            if !grid.sigma.grid.holds(&nominal) {
                bail!("{}: the grid of {} input {} does not hold the cell's nominal grid", path.display(), cell.name, input);
            }
        }
        if grids.inputs.keys().any(|input| !cell.inputs.contains(input)) {
            bail!("{}: {} has a sigma grid for an input the cell lacks", path.display(), cell.name);
        }
        let labels: Vec<String> = cell.arcs.iter().map(arc_label).collect();
        let given: Vec<&String> = grids.tested.iter().map(|(label, _)| label).collect();
        if given.len() != labels.len() || labels.iter().zip(&given).any(|(a, b)| a != *b) {
            bail!("{}: the tested points of {} are given for arcs {:?}, the cell has {:?}", path.display(), cell.name, given, labels);
        }
        taken.insert(cell.name.clone(), grids.clone());
    }
    Ok(taken)
}

/// Runs at every entry of one input's grid: the probe and the nominal run everywhere,
/// and the estimator's runs of each output edge where the grid simulates its sigma.
pub fn entry_needs(cell: &Cell, input: &str, sigma: &SigmaGrid, estimator: Estimator) -> Result<Vec<(Point, What)>> {
    let mut needs = Vec::new();
    for (slew, load) in sigma.grid.entries() {
        let mut simulated = Vec::new();
        for edge in OutputEdge::BOTH {
            match sigma.source(edge, slew, load) {
                Some(Source::Simulated) => simulated.push(edge),
                Some(_) => {}
                None => bail!("{} input {}: entry {} ns, {} pF has no source for the output {} edge", cell.name, input, slew, load, edge.name()),
            }
        }
        let what = match simulated[..] {
            [_, _] => What::Sigma(estimator),
            [edge] => What::EdgeSigma(estimator, edge),
            _ => What::Nominal,
        };
        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
            needs.push((Point::new(&cell.name, index, slew, load), what));
        }
    }
    Ok(needs)
}

/// Sigma of every entry of one arc and kind, simulated or filled, slews by loads.
fn kind_table(store: &Store, how: Estimating, cell: &Cell, arc: usize, sigma: &SigmaGrid, edge: OutputEdge, slot: usize) -> Result<Vec<Vec<f64>>> {
    sigma.table(edge, |slew, load| Ok(edge_sigma(store, how, cell, &Point::new(&cell.name, arc, slew, load), edge, false)?[slot]))
}

fn value_at(grid: &Grid, table: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    let i = grid.slews.iter().position(|value| *value == slew).with_context(|| format!("slew {} ns is no grid value", slew))?;
    let j = grid.loads.iter().position(|value| *value == load).with_context(|| format!("load {} pF is no grid value", load))?;
    Ok(table[i][j])
}

/// The miss of one piece's centre for one output edge: the largest over the input's
/// arcs and the edge's two kinds.
fn piece_miss(store: &Store, how: Estimating, cell: &Cell, input: &str, sigma: &SigmaGrid, tables: &BTreeMap<(usize, usize), Vec<Vec<f64>>>, edge: OutputEdge, piece: &GridCell, round: usize) -> Result<CentreRecord> {
    let (slew, load) = piece.centre();
    let mut worst = CentreRecord { round, edge, slew, load, ratio: -1.0, arc: String::new(), kind: String::new(), sigma_ps: 0.0, bilinear_ps: 0.0 };
    for (index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
        let centre = edge_sigma(store, how, cell, &Point::new(&cell.name, index, slew, load), edge, false)?;
        for (slot, k) in edge.kinds().iter().enumerate() {
            let table = &tables[&(index, *k)];
            let at = |s: f64, l: f64| value_at(&sigma.grid, table, s, l);
            let [s0, s1] = piece.slews;
            let [l0, l1] = piece.loads;
            let corners = [[at(s0, l0)?, at(s0, l1)?], [at(s1, l0)?, at(s1, l1)?]];
            let ratio = centre_miss(piece, corners, centre[slot], bound_ns);
            if ratio > worst.ratio {
                worst = CentreRecord {
                    ratio,
                    arc: arc_label(arc),
                    kind: KINDS[*k].to_string(),
                    sigma_ps: centre[slot] / PS_IN_NS,
                    bilinear_ps: piece.bilinear(corners, slew, load) / PS_IN_NS,
                    ..worst
                };
            }
        }
    }
    Ok(worst)
}

/// The tables of every arc of an input and kind, by (arc, kind).
fn input_tables(store: &Store, how: Estimating, cell: &Cell, input: &str, sigma: &SigmaGrid) -> Result<BTreeMap<(usize, usize), Vec<Vec<f64>>>> {
    let mut tables = BTreeMap::new();
    for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
        for edge in OutputEdge::BOTH {
            for (slot, k) in edge.kinds().iter().enumerate() {
                tables.insert((index, *k), kind_table(store, how, cell, index, sigma, edge, slot)?);
            }
        }
    }
    Ok(tables)
}

/// The check of one filled corner: the largest over the input's arcs and the edge's
/// two kinds of |filled - direct| as a share of SPLIT_SHARE times the bound of the
/// direct sigma.
fn corner_miss(store: &Store, how: Estimating, cell: &Cell, input: &str, sigma: &SigmaGrid, tables: &BTreeMap<(usize, usize), Vec<Vec<f64>>>, edge: OutputEdge, slew: f64, load: f64, round: usize) -> Result<CornerRecord> {
    let mut worst = CornerRecord { round, edge, slew, load, ratio: -1.0, arc: String::new(), kind: String::new(), sigma_ps: 0.0, filled_ps: 0.0, simulated: false };
    for (index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
        let direct = edge_sigma(store, how, cell, &Point::new(&cell.name, index, slew, load), edge, false)?;
        for (slot, k) in edge.kinds().iter().enumerate() {
            let filled = value_at(&sigma.grid, &tables[&(index, *k)], slew, load)?;
            let ratio = (filled - direct[slot]).abs() / (SPLIT_SHARE * bound_ns(direct[slot]));
            if !ratio.is_finite() {
                bail!("{} {}: the filled {} sigma at {} ns, {} pF gives a miss ratio of {}", cell.name, arc_label(arc), KINDS[*k], slew, load, ratio);
            }
            if ratio > worst.ratio {
                worst = CornerRecord { ratio, arc: arc_label(arc), kind: KINDS[*k].to_string(), sigma_ps: direct[slot] / PS_IN_NS, filled_ps: filled / PS_IN_NS, ..worst };
            }
        }
    }
    Ok(worst)
}

/// Checks every filled entry at a corner of a piece against the estimator's runs of
/// its edge there, and simulates those whose filled sigma misses by more than half
/// the bound. A simulated entry changes the filled values around it and may make
/// new corners, so the checks repeat until a pass simulates nothing.
pub fn check_filled_corners(bench: &mut Bench, cells: &BTreeMap<String, Cell>, grids: &mut GridFile) -> Result<()> {
    loop {
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                for edge in OutputEdge::BOTH {
                    for (slew, load) in grid.sigma.filled_corners(edge) {
                        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                            needs.push((Point::new(&cell.name, index, slew, load), What::EdgeSigma(bench.planner.estimator, edge)));
                        }
                    }
                }
            }
        }
        if needs.is_empty() {
            // no filled corner is left, so no record of an earlier check stands but the simulated ones
            for grid in grids.values_mut().flat_map(|cell| cell.inputs.values_mut()) {
                grid.corners.retain(|record| record.simulated);
            }
            return Ok(());
        }
        let round = grids.values().flat_map(|cell| cell.inputs.values()).map(|grid| grid.sigma.rounds()).max().unwrap_or(0);
        bench.ensure(&format!("filled corners of round {}", round), &needs)?;

        let how = Estimating::of(&bench.planner);
        let mut turned = 0;
        for cell in cells.values() {
            let entry = grids.get_mut(&cell.name).expect("every cell has grids");
            for (input, grid) in entry.inputs.iter_mut() {
                let tables = input_tables(&bench.store, how, cell, input, &grid.sigma)?;
                grid.corners.retain(|record| record.simulated);
                for edge in OutputEdge::BOTH {
                    let mut misses = Vec::new();
                    for (slew, load) in grid.sigma.filled_corners(edge) {
                        let mut record = corner_miss(&bench.store, how, cell, input, &grid.sigma, &tables, edge, slew, load, grid.sigma.rounds())?;
                        if record.ratio > 1.0 {
                            record.simulated = true;
                            misses.push((slew, load));
                        }
                        grid.corners.push(record);
                    }
                    turned += misses.len();
                    grid.sigma.turn(edge, &misses)?;
                }
            }
        }
        if turned == 0 {
            return Ok(());
        }
    }
}

/// The sigma grids of every input of every cell: started as `start` says, simulated
/// entry by entry, and refined round by round where a piece's centre misses. A grid
/// given as it is goes through no round.
pub fn sigma_grids(bench: &mut Bench, cells: &BTreeMap<String, Cell>, start: &Start) -> Result<GridFile> {
    let mut grids = GridFile::new();
    for cell in cells.values() {
        let given = match start {
            Start::Nominal => None,
            Start::Given(file) | Start::Handed(file) => Some(file.get(&cell.name).with_context(|| format!("no sigma grid given for {}", cell.name))?),
        };
        let mut entry = CellGrids::default();
        for input in &cell.inputs {
            let sigma = match (start, given) {
                (Start::Nominal, _) => SigmaGrid::new(Grid { slews: cell.slews.clone(), loads: cell.loads.clone() })?,
                (Start::Given(_), Some(given)) => given.inputs[input].sigma.clone(),
                (Start::Handed(_), Some(given)) => given.inputs[input].sigma.handed(),
                _ => bail!("no sigma grid given for {} input {}", cell.name, input),
            };
            entry.inputs.insert(input.clone(), InputGrid { sigma, centres: Vec::new(), corners: Vec::new(), nominal_centres: Vec::new() });
        }
        if let Some(given) = given {
            entry.tested = given.tested.clone();
        }
        grids.insert(cell.name.clone(), entry);
    }

    let mut stage = "sigma grid".to_string();
    loop {
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                needs.extend(entry_needs(cell, input, &grid.sigma, bench.planner.estimator)?);
            }
        }
        bench.ensure(&stage, &needs)?;
        if matches!(start, Start::Given(_)) {
            break;
        }
        check_filled_corners(bench, cells, &mut grids)?;

        // a probe and the runs of its edge at the centre of every piece looked at
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                for edge in OutputEdge::BOTH {
                    for piece in grid.sigma.to_look_at(edge) {
                        let (slew, load) = piece.centre();
                        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                            needs.push((Point::new(&cell.name, index, slew, load), What::EdgeSigma(bench.planner.estimator, edge)));
                        }
                    }
                }
            }
        }
        if needs.is_empty() {
            break;
        }
        let round = grids.values().flat_map(|cell| cell.inputs.values()).map(|grid| grid.sigma.rounds()).max().unwrap_or(0) + 1;
        bench.ensure(&format!("centres of round {}", round), &needs)?;

        let how = Estimating::of(&bench.planner);
        for cell in cells.values() {
            let entry = grids.get_mut(&cell.name).expect("every cell has grids");
            for (input, grid) in entry.inputs.iter_mut() {
                let tables = input_tables(&bench.store, how, cell, input, &grid.sigma)?;
                let round = grid.sigma.rounds() + 1;
                let before = grid.sigma.clone();
                let store = &bench.store;
                let looked = &mut grid.centres;
                grid.sigma.round(|edge, piece| {
                    let record = piece_miss(store, how, cell, input, &before, &tables, edge, piece, round)?;
                    let ratio = record.ratio;
                    looked.push(record);
                    Ok(ratio)
                })?;
            }
        }

        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                for dropped in grid.sigma.dropped.iter().filter(|dropped| dropped.round == grid.sigma.rounds()) {
                    eprintln!(
                        "lavfwatch: {} input {}: the {} piece {:?} ns by {:?} pF missed at {:.2} of its threshold and could not split, because both axes hold their {} added values",
                        cell.name, input, dropped.edge.name(), dropped.piece.slews, dropped.piece.loads, dropped.ratio, crate::estimate::grid::VALUES_LIMIT
                    );
                }
            }
        }

        // the next pass simulates the new entries, and the loop ends once a round
        // leaves no piece to look at
        stage = format!("refinement round {}", round);
    }
    for (cell, entry) in &grids {
        for (input, grid) in &entry.inputs {
            let (slews, loads) = grid.sigma.added();
            let simulated: Vec<usize> = OutputEdge::BOTH.iter().map(|edge| grid.sigma.simulated(*edge).len()).collect();
            eprintln!(
                "lavfwatch: {} input {}: sigma grid {} by {}, {} slews and {} loads added in {} rounds, sigma simulated at {} rise and {} fall entries",
                cell,
                input,
                grid.sigma.grid.slews.len(),
                grid.sigma.grid.loads.len(),
                slews,
                loads,
                grid.sigma.rounds(),
                simulated[0],
                simulated[1]
            );
        }
    }
    Ok(grids)
}

/// The written arcs of an input whose nominal tables the refinement judges, each by
/// its label and the simulated arcs it takes the largest of: every simulated arc
/// alone, and every default arc of two or more side states, whose table is the
/// entry-by-entry largest of its states and bends where they cross.
fn judged_arcs(cell: &Cell, input: &str) -> Vec<(String, Vec<usize>)> {
    let mut judged: Vec<(String, Vec<usize>)> = cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input).map(|(index, arc)| (arc_label(arc), vec![index])).collect();
    judged.extend(cell.default_arcs.iter().filter(|arc| arc.input == input && arc.arcs.len() > 1).map(|arc| (default_label(arc), arc.arcs.clone())));
    judged
}

/// Nominal values of a judged arc at a point, ns, in KINDS order: kind by kind the
/// largest of its simulated arcs.
fn judged_nominal(store: &Store, cell: &Cell, members: &[usize], slew: f64, load: f64) -> Result<[f64; 4]> {
    let mut values = [f64::NEG_INFINITY; 4];
    for index in members {
        let at = nominal(store, cell, &Point::new(&cell.name, *index, slew, load))?;
        for k in 0..KINDS.len() {
            values[k] = values[k].max(at[k]);
        }
    }
    Ok(values)
}

/// The miss of one cell's nominal centre: the largest over the judged arcs of the
/// input and the four kinds of |centre - bilinear of the corners| as a share of
/// SPLIT_SHARE times the nominal bound of the centre's value. Every entry and the
/// centre have nominal runs.
pub fn nominal_miss(store: &Store, cell: &Cell, input: &str, cell_of_grid: &GridCell, round: usize) -> Result<NominalCentre> {
    let (slew, load) = cell_of_grid.centre();
    let mut worst = NominalCentre { round, slew, load, ratio: -1.0, arc: String::new(), kind: String::new(), nominal_ps: 0.0, bilinear_ps: 0.0, sides: None };
    for (label, members) in judged_arcs(cell, input) {
        let at = |s: f64, l: f64| judged_nominal(store, cell, &members, s, l);
        let [s0, s1] = cell_of_grid.slews;
        let [l0, l1] = cell_of_grid.loads;
        let (a, b, c, d, centre) = (at(s0, l0)?, at(s0, l1)?, at(s1, l0)?, at(s1, l1)?, at(slew, load)?);
        for k in 0..KINDS.len() {
            let bilinear = cell_of_grid.bilinear([[a[k], b[k]], [c[k], d[k]]], slew, load);
            let ratio = (centre[k] - bilinear).abs() / (SPLIT_SHARE * nominal_bound_ns(centre[k]));
            if !ratio.is_finite() {
                bail!("{} {}: the nominal {} centre of {:?} ns by {:?} pF gives a miss ratio of {}", cell.name, label, KINDS[k], cell_of_grid.slews, cell_of_grid.loads, ratio);
            }
            if ratio > worst.ratio {
                worst = NominalCentre { ratio, arc: label.clone(), kind: KINDS[k].to_string(), nominal_ps: centre[k] / PS_IN_NS, bilinear_ps: bilinear / PS_IN_NS, ..worst };
            }
        }
    }
    Ok(worst)
}

/// The points between which the sides of a cell are split: the midpoints of its two
/// slew sides, at the centre slew on each load, then of its two load sides.
pub fn side_midpoints(cell_of_grid: &GridCell) -> [(f64, f64); 4] {
    let (slew, load) = cell_of_grid.centre();
    let [s0, s1] = cell_of_grid.slews;
    let [l0, l1] = cell_of_grid.loads;
    [(slew, l0), (slew, l1), (s0, load), (s1, load)]
}

/// The miss ratios of a cell's side midpoints: the largest over the input's judged
/// arcs, the four kinds and the two sides of each axis of |midpoint - linear value of the side's
/// two corners| as a share of SPLIT_SHARE times the nominal bound, for the slew sides
/// and for the load sides. The larger one tells along which axis the cell bends most.
pub fn nominal_side_misses(store: &Store, cell: &Cell, input: &str, cell_of_grid: &GridCell) -> Result<[f64; 2]> {
    let mut worst = [0.0f64; 2];
    let [s0, s1] = cell_of_grid.slews;
    let [l0, l1] = cell_of_grid.loads;
    let midpoints = side_midpoints(cell_of_grid);
    for (_, members) in judged_arcs(cell, input) {
        let at = |s: f64, l: f64| judged_nominal(store, cell, &members, s, l);
        let corners = [[at(s0, l0)?, at(s0, l1)?], [at(s1, l0)?, at(s1, l1)?]];
        for (m, (slew, load)) in midpoints.iter().enumerate() {
            let value = at(*slew, *load)?;
            // each side runs from one corner to the other along one axis
            let (a, b, x) = match m {
                0 => (corners[0][0], corners[1][0], (slew - s0) / (s1 - s0)),
                1 => (corners[0][1], corners[1][1], (slew - s0) / (s1 - s0)),
                2 => (corners[0][0], corners[0][1], (load - l0) / (l1 - l0)),
                _ => (corners[1][0], corners[1][1], (load - l0) / (l1 - l0)),
            };
            for k in 0..KINDS.len() {
                let linear = a[k] + (b[k] - a[k]) * x;
                let ratio = (value[k] - linear).abs() / (SPLIT_SHARE * nominal_bound_ns(value[k]));
                if !ratio.is_finite() {
                    bail!("{}: the nominal {} at the side midpoint {} ns, {} pF gives a miss ratio of {}", cell.name, KINDS[k], slew, load, ratio);
                }
                worst[m / 2] = worst[m / 2].max(ratio);
            }
        }
    }
    Ok(worst)
}

/// The axes a missed centre splits: the axis whose sides miss more, and each axis
/// whose sides miss on their own.
pub fn split_axes(sides: [f64; 2]) -> (bool, bool) {
    let [slew, load] = sides;
    (slew > 1.0 || slew >= load, load > 1.0 || load > slew)
}

/// The nominal refinement of every input's grid, after its sigma rounds: the centre
/// of every cell of the grid gets a probe and a nominal run, and a cell whose centre
/// misses its corners' bilinear value by more than half the nominal bound for any arc
/// and kind gets the same runs at the midpoints of its four sides and adds the centre
/// value of the axis whose sides miss more, and of each axis whose sides miss on their
/// own. The sigma of the new entries is filled, and each new entry gets its nominal run. The next round looks at the cells that the
/// split made, until no centre misses. A miss that can add no value, because its
/// values are at the limit or its cell is too narrow to hold a centre, fails the run.
pub fn nominal_grids(bench: &mut Bench, cells: &BTreeMap<String, Cell>, grids: &mut GridFile) -> Result<()> {
    let mut looking: BTreeMap<(String, String), Vec<GridCell>> = BTreeMap::new();
    for cell in cells.values() {
        for (input, grid) in &grids[&cell.name].inputs {
            looking.insert((cell.name.clone(), input.clone()), grid.sigma.grid.cells());
        }
    }
    let mut round = 0;
    while looking.values().any(|cells| !cells.is_empty()) {
        round += 1;
        let mut needs = Vec::new();
        for ((name, input), pieces) in &looking {
            let cell = &cells[name];
            for piece in pieces {
                let (slew, load) = piece.centre();
                for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                    needs.push((Point::new(name, index, slew, load), What::Nominal));
                }
            }
        }
        bench.ensure(&format!("nominal centres of round {}", round), &needs)?;

        // the side midpoints of every cell that missed, to choose the axes of its split
        let mut missed: BTreeMap<(String, String), Vec<(usize, GridCell)>> = BTreeMap::new();
        let mut needs = Vec::new();
        for ((name, input), pieces) in &looking {
            let cell = &cells[name];
            let grid = grids.get_mut(name).expect("every cell has grids").inputs.get_mut(input).expect("every input has a grid");
            let mut ours = Vec::new();
            for piece in pieces {
                let record = nominal_miss(&bench.store, cell, input, piece, round)?;
                if record.ratio > 1.0 {
                    ours.push((grid.nominal_centres.len(), *piece));
                    for (slew, load) in side_midpoints(piece) {
                        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                            needs.push((Point::new(name, index, slew, load), What::Nominal));
                        }
                    }
                }
                grid.nominal_centres.push(record);
            }
            missed.insert((name.clone(), input.clone()), ours);
        }
        bench.ensure(&format!("nominal sides of round {}", round), &needs)?;

        let mut next = BTreeMap::new();
        for ((name, input), records) in &missed {
            let cell = &cells[name];
            let grid = grids.get_mut(name).expect("every cell has grids").inputs.get_mut(input).expect("every input has a grid");
            let mut misses = Vec::new();
            for (index, piece) in records {
                let record = &mut grid.nominal_centres[*index];
                let sides = nominal_side_misses(&bench.store, cell, input, piece)?;
                record.sides = Some(sides);
                let (slew, load) = split_axes(sides);
                misses.push(NominalMiss { ratio: record.ratio, cell: *piece, slew, load });
            }
            let (new, stuck) = if misses.is_empty() { (Vec::new(), Vec::new()) } else { grid.sigma.nominal_round(&misses)? };
            if let Some(piece) = stuck.first() {
                bail!(
                    "{} input {}: the nominal centre of {:?} ns by {:?} pF missed in round {} and could not split, because its cell holds no centre value apart from its corners or both axes hold their {} values added by nominal rounds",
                    name, input, piece.slews, piece.loads, round, NOMINAL_VALUES_LIMIT
                );
            }
            next.insert((name.clone(), input.clone()), new);
        }

        // nominal runs at the new entries, whose sigma is filled
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                needs.extend(entry_needs(cell, input, &grid.sigma, bench.planner.estimator)?);
            }
        }
        bench.ensure(&format!("nominal round {}", round), &needs)?;
        looking = next;
    }
    for (cell, entry) in grids.iter() {
        for (input, grid) in &entry.inputs {
            let (slews, loads) = grid.sigma.nominal_added();
            let worst = grid.nominal_centres.iter().map(|record| record.ratio).fold(0.0, f64::max);
            eprintln!(
                "lavfwatch: {} input {}: nominal tables {} by {}, {} slews and {} loads added in {} nominal rounds, {} centres looked at, worst centre {:.2} of half the bound",
                cell,
                input,
                grid.sigma.grid.slews.len(),
                grid.sigma.grid.loads.len(),
                slews,
                loads,
                grid.sigma.own_nominal_rounds(),
                grid.nominal_centres.len(),
                worst
            );
        }
    }
    Ok(())
}

/// The after state of a watch must hold every entry of the before state's grids with
/// the same source, or simulated where the before state filled it, and every tested
/// point of the before state.
pub fn holds_handed(before: &GridFile, after: &GridFile) -> Result<()> {
    for (cell, grids) in before {
        let theirs = after.get(cell).with_context(|| format!("the after state holds no sigma grid for {}", cell))?;
        for (input, grid) in &grids.inputs {
            let other = theirs.inputs.get(input).with_context(|| format!("the after state holds no sigma grid for {} input {}", cell, input))?;
            if !other.sigma.grid.holds(&grid.sigma.grid) {
                bail!("the after state's sigma grid of {} input {} lacks values of the before state's", cell, input);
            }
            for (slew, load) in grid.sigma.grid.entries() {
                for edge in OutputEdge::BOTH {
                    let (ours, theirs) = (grid.sigma.source(edge, slew, load), other.sigma.source(edge, slew, load));
                    // a split of the after state may simulate an entry that the before state filled
                    let kept = ours == theirs || (matches!(ours, Some(Source::Filled { .. })) && theirs == Some(&Source::Simulated));
                    if !kept {
                        bail!("{} input {}: the {} sigma at {} ns, {} pF is {:?} in the before state and {:?} in the after state", cell, input, edge.name(), slew, load, ours, theirs);
                    }
                }
            }
        }
        // the after state may add the point of its own last interval
        let kept = grids.tested.len() == theirs.tested.len()
            && grids.tested.iter().zip(&theirs.tested).all(|((arc, points), (other, more))| arc == other && points.iter().all(|point| more.contains(point)));
        if !kept {
            bail!("the after state's tested points of {} do not hold the before state's", cell);
        }
    }
    if let Some(cell) = after.keys().find(|cell| !before.contains_key(*cell)) {
        bail!("the before state holds no sigma grid for {}", cell);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::job::OutputEdge::Rise;

    fn nominal() -> Grid {
        Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.04] }
    }

    fn file(sigma: SigmaGrid, tested: Vec<(String, Vec<(f64, f64)>)>) -> GridFile {
        let inputs = BTreeMap::from([("A".to_string(), InputGrid { sigma, centres: Vec::new(), corners: Vec::new(), nominal_centres: Vec::new() })]);
        GridFile::from([("unit_inv".to_string(), CellGrids { inputs, tested })])
    }

    fn tested(point: (f64, f64)) -> Vec<(String, Vec<(f64, f64)>)> {
        vec![("A->Y".to_string(), vec![point])]
    }

    /// The nominal grid split once at its centre for the rise edge.
    fn split() -> SigmaGrid {
        let mut grid = SigmaGrid::new(nominal()).unwrap();
        assert!(grid.round(|edge, _| Ok(if edge == Rise { 2.0 } else { 0.5 })).unwrap());
        grid
    }

    #[test]
    fn the_after_state_holds_the_before_entries_and_tested_points() {
        let before = file(SigmaGrid::new(nominal()).unwrap(), tested((0.2, 0.02)));

        // the after state refined further: every before entry kept
        let after = file(split(), tested((0.2, 0.02)));
        holds_handed(&before, &after).unwrap();

        // but not the other way round: the before state's new entries are missing
        assert!(format!("{:#}", holds_handed(&after, &before).unwrap_err()).contains("lacks values"));

        // a tested point more, as where the after state split its last interval
        let more = file(split(), vec![("A->Y".to_string(), vec![(0.2, 0.02), (0.3, 0.03)])]);
        holds_handed(&before, &more).unwrap();

        // another tested point
        let moved = file(split(), tested((0.2, 0.03)));
        assert!(format!("{:#}", holds_handed(&before, &moved).unwrap_err()).contains("tested points"));

        // an entry that the before state simulated and the after state filled
        let refined = file(split(), tested((0.2, 0.02)));
        let mut further = split().handed();
        further.round(|edge, _| Ok(if edge == Rise { 2.0 } else { 0.5 })).unwrap();
        holds_handed(&refined, &file(further, tested((0.2, 0.02)))).unwrap();
        assert!(matches!(refined["unit_inv"].inputs["A"].sigma.source(OutputEdge::Fall, 0.2, 0.02), Some(Source::Filled { .. })));
        let simulated_fall = {
            let mut grid = SigmaGrid::new(nominal()).unwrap();
            grid.round(|_, _| Ok(2.0)).unwrap();
            grid
        };
        // the before state simulated the fall sigma at the centre, the after state filled it
        let error = format!("{:#}", holds_handed(&file(simulated_fall, tested((0.2, 0.02))), &refined).unwrap_err());
        // the first entry in grid order of the five that the rise split added
        assert!(error.contains("fall sigma at 0.1 ns, 0.02 pF is Some(Simulated) in the before state"), "{}", error);

        // a cell of one side alone
        let mut more = refined.clone();
        more.insert("unit_nor".to_string(), CellGrids::default());
        assert!(holds_handed(&refined, &more).is_err());
        assert!(holds_handed(&more, &refined).is_err());
    }

    #[test]
    fn a_grid_file_must_hold_every_input_the_nominal_grid_and_the_tested_arcs() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-grid-file-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
        let label = arc_label(&cell.arcs[0]);
        let write = |file: &GridFile| {
            let path = dir.join("grid.json");
            std::fs::write(&path, serde_json::to_string(file).unwrap()).unwrap();
            path
        };
        let good = file(split(), vec![(label.clone(), vec![(0.2, 0.02)])]);
        let path = write(&good);
        let taken = grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap();
        assert_eq!(taken["unit_inv"].inputs["A"].sigma, good["unit_inv"].inputs["A"].sigma);

        // a grid that lacks a nominal value
        let coarse = file(SigmaGrid::new(Grid { slews: vec![0.1, 0.8], loads: vec![0.01, 0.04] }).unwrap(), vec![(label.clone(), vec![])]);
        let path = write(&coarse);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("nominal grid"));

        // tested points of another arc, and of no arc
        for tested in [vec![("B->Y".to_string(), vec![])], vec![]] {
            let path = write(&file(split(), tested));
            assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("tested points"));
        }

        // another cell, another input, a garbled and a missing file
        let mut other = good.clone();
        let grids = other.remove("unit_inv").unwrap();
        other.insert("unit_nor".to_string(), grids);
        let path = write(&other);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("no sigma grid for unit_inv"));
        let mut renamed = good.clone();
        let input = renamed.get_mut("unit_inv").unwrap().inputs.remove("A").unwrap();
        renamed.get_mut("unit_inv").unwrap().inputs.insert("B".to_string(), input);
        let path = write(&renamed);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("input A"));
        std::fs::write(dir.join("garbled.json"), "{\"unit_inv\": ").unwrap();
        assert!(format!("{:#}", read_grid_file(&dir.join("garbled.json")).unwrap_err()).contains("not a grid file"));
        assert!(read_grid_file(&dir.join("missing.json")).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    /// A store with the nominal runs of one cell of the grid: the corners of every
    /// kind read [[a, b], [c, d]] ps, all different, and the centre reads `centre` ps
    /// for `kind` and the bilinear value for the other kinds.
    fn nominal_store(cell: &Cell, arcs: &[usize], piece: &GridCell, corners: [[f64; 2]; 2], centres: &[(usize, usize, f64)]) -> Store {
        use crate::simulate::job::Purpose;
        let mut store = Store::default();
        let (slew, load) = piece.centre();
        for arc in arcs {
            for (i, s) in piece.slews.iter().enumerate() {
                for (j, l) in piece.loads.iter().enumerate() {
                    let values = KINDS.iter().map(|kind| (kind.to_string(), corners[i][j] * 1e-12)).collect();
                    store.insert(&Point::new(&cell.name, *arc, *s, *l), Purpose::Nominal { half_step: false }, values);
                }
            }
            let bilinear = piece.bilinear(corners, slew, load);
            let values = KINDS
                .iter()
                .enumerate()
                .map(|(k, kind)| {
                    let value = centres.iter().find(|(a, kk, _)| a == arc && *kk == k).map_or(bilinear, |(_, _, v)| *v);
                    (kind.to_string(), value * 1e-12)
                })
                .collect();
            store.insert(&Point::new(&cell.name, *arc, slew, load), Purpose::Nominal { half_step: false }, values);
        }
        store
    }

    /// Corners 10, 12, 16 and 20 ps give 12.8889 ps at the centre, a third of the way
    /// on both axes, where the bound is the 2 ps floor and half of it 1 ps; corners ten
    /// times as large give 128.889 ps, where half the bound is 2.5% of the centre's
    /// value, so the ratio is 1 at 128.889 / 1.025 = 125.745 ps and 128.889 / 0.975 =
    /// 132.194 ps.
    #[test]
    fn a_nominal_centre_just_past_half_the_bound_splits_and_just_inside_does_not() {
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let piece = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        assert_eq!(piece.centre(), (0.2, 0.02));
        let ratio = |corners: [[f64; 2]; 2], centre: f64| {
            let store = nominal_store(&cell, &[0], &piece, corners, &[(0, 1, centre)]);
            let record = nominal_miss(&store, &cell, "A", &piece, 1).unwrap();
            assert_eq!((record.kind.as_str(), record.arc.as_str()), ("cell_fall", "A->Y"));
            record.ratio
        };
        let small = [[10.0, 12.0], [16.0, 20.0]];
        assert!(ratio(small, 12.8889 - 1.001) > 1.0);
        assert!(ratio(small, 12.8889 - 0.999) < 1.0);
        assert!(ratio(small, 12.8889 + 1.001) > 1.0);
        assert!(ratio(small, 12.8889 + 0.999) < 1.0);
        let large = [[100.0, 120.0], [160.0, 200.0]];
        assert!(ratio(large, 125.70) > 1.0);
        assert!(ratio(large, 125.80) < 1.0);
        assert!(ratio(large, 132.25) > 1.0);
        assert!(ratio(large, 132.15) < 1.0);
    }

    #[test]
    fn the_worst_nominal_miss_over_arcs_and_kinds_in_either_order() {
        let mut cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        cell.arcs.push(cell.arcs[0].clone());
        let piece = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        let corners = [[10.0, 12.0], [16.0, 20.0]];
        let worst = |centres: &[(usize, usize, f64)]| {
            let store = nominal_store(&cell, &[0, 1], &piece, corners, centres);
            nominal_miss(&store, &cell, "A", &piece, 2).unwrap()
        };
        // kinds: cell_rise 1.2 and fall_transition 1.5 of half the bound, then swapped
        let record = worst(&[(0, 0, 12.8889 + 1.2), (0, 3, 12.8889 - 1.5)]);
        assert_eq!((record.kind.as_str(), record.round), ("fall_transition", 2));
        assert!((record.ratio - 1.5).abs() < 1e-3 && (record.nominal_ps - 11.3889).abs() < 1e-9 && (record.bilinear_ps - 12.8889).abs() < 1e-4);
        assert_eq!(worst(&[(0, 0, 12.8889 + 1.5), (0, 3, 12.8889 - 1.2)]).kind, "cell_rise");
        // arcs: the second arc's miss is the larger, then the first's
        let label = |arc: &crate::cells::Arc| arc_label(arc);
        let record = worst(&[(0, 1, 12.8889 + 1.2), (1, 2, 12.8889 + 1.5)]);
        assert_eq!((record.arc.clone(), record.kind.as_str()), (label(&cell.arcs[1]), "rise_transition"));
        let record = worst(&[(0, 1, 12.8889 + 1.5), (1, 2, 12.8889 + 1.2)]);
        assert_eq!((record.arc.clone(), record.kind.as_str()), (label(&cell.arcs[0]), "cell_fall"));
    }

    #[test]
    fn a_nominal_centre_without_its_runs_fails() {
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let piece = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        let mut store = nominal_store(&cell, &[0], &piece, [[10.0, 12.0], [16.0, 20.0]], &[]);
        assert!(nominal_miss(&store, &cell, "A", &piece, 1).unwrap().ratio < 1e-6);
        // a corner without its run
        let other = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.08] };
        assert!(nominal_miss(&store, &cell, "A", &other, 1).is_err());
        // a centre that is not a number
        let values = KINDS.iter().map(|kind| (kind.to_string(), f64::NAN)).collect();
        store.insert(&Point::new(&cell.name, 0, 0.2, 0.02), crate::simulate::job::Purpose::Nominal { half_step: false }, values);
        assert!(nominal_miss(&store, &cell, "A", &piece, 1).is_err());
    }

    /// Side midpoints on the corners 10, 12, 16 and 20 ps at a third of each side: the
    /// slew sides read 12 and 14.667 ps, the load sides 10.667 and 17.333 ps.
    fn side_store(cell: &Cell, piece: &GridCell, sides: [f64; 4]) -> Store {
        use crate::simulate::job::Purpose;
        let mut store = nominal_store(cell, &[0], piece, [[10.0, 12.0], [16.0, 20.0]], &[]);
        for ((slew, load), value) in side_midpoints(piece).into_iter().zip(sides) {
            let values = KINDS.iter().map(|kind| (kind.to_string(), value * 1e-12)).collect();
            store.insert(&Point::new(&cell.name, 0, slew, load), Purpose::Nominal { half_step: false }, values);
        }
        store
    }

    #[test]
    fn side_misses_by_hand_and_the_axes_they_choose() {
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let piece = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        assert_eq!(side_midpoints(&piece), [(0.2, 0.01), (0.2, 0.04), (0.1, 0.02), (0.4, 0.02)]);
        let linear = [12.0, 14.0 + 2.0 / 3.0, 10.0 + 2.0 / 3.0, 16.0 + 4.0 / 3.0];
        // half the bound is the 1 ps floor: the first slew side 1.5 ps off, a load side 0.5 ps
        let store = side_store(&cell, &piece, [linear[0] - 1.5, linear[1], linear[2] + 0.5, linear[3]]);
        let [slew, load] = nominal_side_misses(&store, &cell, "A", &piece).unwrap();
        assert!((slew - 1.5).abs() < 1e-9 && (load - 0.5).abs() < 1e-9, "{} {}", slew, load);
        assert_eq!(split_axes([slew, load]), (true, false));
        // the other way round, on the second side of each axis
        let store = side_store(&cell, &piece, [linear[0], linear[1] + 0.5, linear[2], linear[3] - 1.5]);
        let [slew, load] = nominal_side_misses(&store, &cell, "A", &piece).unwrap();
        assert!((slew - 0.5).abs() < 1e-9 && (load - 1.5).abs() < 1e-9, "{} {}", slew, load);
        assert_eq!(split_axes([slew, load]), (false, true));

        // both axes past 1, just past and just inside, and equal sides
        assert_eq!(split_axes([1.001, 1.5]), (true, true));
        assert_eq!(split_axes([0.999, 1.5]), (false, true));
        assert_eq!(split_axes([1.5, 1.001]), (true, true));
        assert_eq!(split_axes([1.5, 0.999]), (true, false));
        assert_eq!(split_axes([0.3, 0.3]), (true, false));

        // a side midpoint without its run
        let store = nominal_store(&cell, &[0], &piece, [[10.0, 12.0], [16.0, 20.0]], &[]);
        assert!(nominal_side_misses(&store, &cell, "A", &piece).is_err());
    }

    /// A store of sensitivity runs whose sigma is `sigma(kind, slew, load)` ps at every
    /// point: device 0 moves each kind by 0.6 sigma and device 1 by 0.8 sigma.
    fn sigma_store(cell: &Cell, points: &[(f64, f64)], sigma: impl Fn(usize, f64, f64) -> f64) -> Store {
        use crate::simulate::job::Purpose;
        let mut store = Store::default();
        for (slew, load) in points {
            let point = Point::new(&cell.name, 0, *slew, *load);
            let at = |share: f64| KINDS.iter().enumerate().map(|(k, kind)| (kind.to_string(), (30.0 + k as f64 + share * sigma(k, *slew, *load)) * 1e-12)).collect();
            store.insert(&point, Purpose::Nominal { half_step: false }, at(0.0));
            store.insert(&point, Purpose::Sensitivity { device: 0, half_step: false }, at(0.6));
            store.insert(&point, Purpose::Sensitivity { device: 1, half_step: false }, at(0.8));
        }
        store
    }

    /// A rise split of the first of two cells leaves the far corner of the second's
    /// half, 1.6 ns and 0.02 pF, filled on the line between 1.6 ns, 0.01 and 0.04 pF.
    /// The sigma is linear in load there, so the filled value is the formula's, 2.8 ps
    /// for cell_rise; half the bound of a direct sigma d is 0.075 d, so the ratio is 1
    /// at d = 2.8 / 1.075 = 2.6047 ps and d = 2.8 / 0.925 = 3.0270 ps.
    #[test]
    fn a_filled_corner_just_past_half_the_bound_misses_and_just_inside_does_not() {
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4, 1.6], vec![0.01, 0.04]);
        let mut sigma = SigmaGrid::new(Grid { slews: vec![0.1, 0.4, 1.6], loads: vec![0.01, 0.04] }).unwrap();
        sigma.round(|edge, piece| Ok(if edge == Rise && piece.slews == [0.1, 0.4] { 2.0 } else { 0.5 })).unwrap();
        assert_eq!(sigma.filled_corners(Rise), [(1.6, 0.02)]);
        let formula = |k: usize, slew: f64, load: f64| (1.0 + k as f64) * (1.0 + slew + 10.0 * load);
        let how = |populations| Estimating { estimator: Estimator::Sensitivity, populations };
        let populations = BTreeMap::new();
        let check = |cell_rise: f64, rise_transition: f64| {
            let store = sigma_store(&cell, &sigma.grid.entries(), |k, slew, load| match (k, slew == 1.6 && load == 0.02) {
                (0, true) => cell_rise,
                (2, true) => rise_transition,
                _ => formula(k, slew, load),
            });
            let tables = input_tables(&store, how(&populations), &cell, "A", &sigma).unwrap();
            corner_miss(&store, how(&populations), &cell, "A", &sigma, &tables, Rise, 1.6, 0.02, 1).unwrap()
        };
        assert!(check(2.6047, 8.4).ratio < 1.0 && check(2.6046, 8.4).ratio > 1.0);
        assert!(check(3.0270, 8.4).ratio < 1.0 && check(3.0271, 8.4).ratio > 1.0);
        let record = check(2.6, 8.4);
        assert_eq!((record.kind.as_str(), record.arc.as_str()), ("cell_rise", "A->Y"));
        assert!((record.filled_ps - 2.8).abs() < 1e-9 && (record.sigma_ps - 2.6).abs() < 1e-9);
        // the worst kind in either order: rise_transition reads 8.4 ps filled
        assert_eq!(check(2.7, 7.0).kind, "rise_transition");
        assert_eq!(check(2.2, 8.2).kind, "cell_rise");

        // a corner without its runs
        let entries: Vec<(f64, f64)> = sigma.grid.entries().into_iter().filter(|point| *point != (1.6, 0.02)).collect();
        let store = sigma_store(&cell, &entries, formula);
        let tables = input_tables(&store, how(&populations), &cell, "A", &sigma).unwrap();
        assert!(corner_miss(&store, how(&populations), &cell, "A", &sigma, &tables, Rise, 1.6, 0.02, 1).is_err());
    }

    /// Two side states of one input, each exactly bilinear on the cell, crossing
    /// inside it: corners [[10, 12], [16, 20]] and [[20, 12], [16, 10]] ps. Neither
    /// misses at the centre, a third of the way on both axes, but their largest there
    /// is 16.222 ps (the first) while the default table's corners, [[20, 12], [16,
    /// 20]], give 17.333 ps: 1.111 ps off, 1.11 of half the 2 ps bound.
    #[test]
    fn the_default_arc_of_crossing_side_states_misses_at_the_centre() {
        use crate::simulate::job::Purpose;
        let mut cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        cell.arcs.push(cell.arcs[0].clone());
        cell.default_arcs[0].arcs = vec![0, 1];
        let piece = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        let (slew, load) = piece.centre();
        let mut store = Store::default();
        for (arc, corners) in [[[10.0, 12.0], [16.0, 20.0]], [[20.0, 12.0], [16.0, 10.0]]].into_iter().enumerate() {
            let mut put = |s: f64, l: f64, ps: f64| {
                let values = KINDS.iter().map(|kind| (kind.to_string(), ps * 1e-12)).collect();
                store.insert(&Point::new(&cell.name, arc, s, l), Purpose::Nominal { half_step: false }, values);
            };
            for (i, s) in piece.slews.iter().enumerate() {
                for (j, l) in piece.loads.iter().enumerate() {
                    put(*s, *l, corners[i][j]);
                }
            }
            put(slew, load, piece.bilinear(corners, slew, load));
        }
        let record = nominal_miss(&store, &cell, "A", &piece, 1).unwrap();
        assert_eq!(record.arc, "A->Y");
        assert!((record.ratio - 1.111).abs() < 1e-3, "{}", record.ratio);
        assert!((record.nominal_ps - 16.2222).abs() < 1e-3 && (record.bilinear_ps - 17.3333).abs() < 1e-3);

        // the default arc alone of one side state adds nothing
        cell.default_arcs[0].arcs = vec![0];
        assert!(nominal_miss(&store, &cell, "A", &piece, 1).unwrap().ratio < 1e-6);
    }
}
